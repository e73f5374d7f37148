# Vescel build: netlists from the xschem leaf cells, the counter's Icarus image, the Python tests,
# the sign-off run and the long records that CI does not run.
# Every tool comes from PATH; PDK_ROOT names the kit (IHP SG13G2).

SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
export PDK_ROOT
export PDK  := ihp-sg13g2
PYTHON      ?= python3

CELLS       := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS    := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
# xschem wants a writable ~/.xschem: give it one inside build/, so an empty HOME works.
XHOME       := $(CURDIR)/build/xhome
XSCHEM      := HOME=$(XHOME) xschem -q -x -n -s --rcfile xschem/xschemrc

.PHONY: all netlist rtl test signoff clean
all: netlist rtl

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p build/netlist $(XHOME)/.xschem
	$(XSCHEM) -l build/netlist/$*.log -o build/netlist $<
	@! grep -qi "error" build/netlist/$*.log || { grep -i error build/netlist/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@! grep -q '^\*\*\.subckt' $@ || { echo "$@: top level is not a subcircuit"; exit 1; }

clean:
	rm -rf build spec
