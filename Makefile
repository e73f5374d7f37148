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

.PHONY: all netlist setup test signoff tt clean
all: netlist rtl model

# A fresh machine: the packages and checks in .ci/install.
setup:
	bash .ci/install

include mk/rtl.mk
include mk/flow.mk
include mk/model.mk
include mk/layout.mk
include mk/eye.mk

# The tests: Python known-answer tests and the counter's Icarus bench.
test: pytest rtl-check

# The whole sign-off, as CI runs it (every configuration in signoff/).
signoff: all
	@rc=0; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  signoff run $$c || rc=1; done; exit $$rc

# The main job: the whole circuit at the typical corner: from power-up (the rise-time ratio,
# powered down over NIC enabled), and the bench node's bandwidth ratio from .ac.
tt: all
	signoff sim signoff/vescel.toml system --corner tt
	signoff sim signoff/vescel.toml node --corner tt

# Long records that CI does not run; their results are written down in docs/records.md.
#  testmode-mc: the testmode bench over 30 fixed-seed mismatch samples at tt (DR3, issue 5)
#  headroom:    the design review's operating-point figures on the schematic at every corner (RV1,
#               RV2; .ci/run prints them too)
#  pinseq:      the pin sequence alone at every corner (DR9, RV7; CI runs it within the sign-off)
#  testmode:    the three counts and the ratio at every corner on the schematic (the sign-off runs
#               them on the extracted core)
#  eye:         the port model's 10 Gb/s PRBS eyes against the powered-down node at every corner,
#               and against the whole circuit at tt (mk/eye.mk, issue 8); eye-tr15 is the long one
#  power-blocks: the supply power by block at every corner (schematic operating point; .ci/run
#               prints it too, for the datasheet)
#  offset-extracted: the offset deck with the core extracted (records/extracted.toml), 30 fixed-seed
#               samples at every corner, beside the sign-off's offset row on the schematic
.PHONY: records testmode-mc headroom pinseq testmode power-blocks offset-extracted
records: testmode headroom testmode-mc power-blocks eye offset-extracted
testmode: all
	@mkdir -p build/records
	signoff sim records/records.toml testmode --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/records/testmode 2>&1 | tee build/records/testmode.log
testmode-mc: all
	@mkdir -p build/records
	signoff sim records/records.toml testmode --corner tt --samples 30 --out build/records/testmode_mc 2>&1 | tee build/records/testmode_mc.log
pinseq: all
	@mkdir -p build/records
	signoff sim signoff/vescel.toml pinseq --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/records/pinseq 2>&1 | tee build/records/pinseq.log
power-blocks: all
	@mkdir -p build/records
	signoff sim records/records.toml power_blocks --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/records/power_blocks 2>&1 | tee build/records/power_blocks.log
offset-extracted: all
	@mkdir -p build/records
	set -o pipefail; signoff sim records/extracted.toml offset --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 30 --out build/records/offset_extracted 2>&1 | tee build/records/offset_extracted.log
headroom: all
	@mkdir -p build/records
	signoff sim records/records.toml headroom --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/records/headroom 2>&1 | tee build/records/headroom.log

# The datasheet's plots (docs/img): C_neg(f), the node's response, the model against the
# transistors and the test-mode counts from a sign-off run's spec folder (PLOT_SPEC, default the last
# `signoff run signoff/vescel.toml` here; PLOT_RUN names that run in the footnotes), the eye from
# `make eye`'s records (eye-plot) and the core's layout.
PLOT_SPEC ?= build/signoff/vescel/spec
PLOT_RUN  ?= signoff run signoff/vescel.toml, $(shell date -u -r $(PLOT_SPEC) '+%d %b %Y %H:%M UTC' 2>/dev/null)
.PHONY: plots
plots: docs/img/core_layout.png eye-plot
	$(PYTHON) scripts/plots.py $(PLOT_SPEC) "$(PLOT_RUN)"

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p build/netlist $(XHOME)/.xschem
	$(XSCHEM) -l build/netlist/$*.log -o build/netlist $<
	@! grep -qi "error" build/netlist/$*.log || { grep -i error build/netlist/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@! grep -q '^\*\*\.subckt' $@ || { echo "$@: top level is not a subcircuit"; exit 1; }

clean:
	rm -rf build spec
