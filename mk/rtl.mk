# rtl.mk: the counter's Icarus image for ngspice's d_cosim, its Icarus checks, and the Python
# known-answer tests. Included by the project Makefile; run from the project root.
#
#   make rtl        build/rtl/vescel_counter (vvp image, default SETTLE = 20 and WINDOW = 100 ref cycles)
#                   and build/rtl/ivlng.vpi (copied from ngspice's code-model folder, which
#                   benches/counter.inc loads by absolute path: no IVERILOG_VPI_MODULE_PATH needed)
#   make rtl-check  self-checking bench and reset test in Icarus (prints failures, unknown_outputs)
#   make pytest     the Python package's known-answer tests

IVERILOG    ?= iverilog
VVP         ?= vvp
NGSPICE     ?= ngspice
PYTHON      ?= python3
RTL_SRC     := rtl/vescel_counter.sv
RTL_TB      := rtl/tb_vescel_counter.sv

# ngspice's code-model folder: the folder its spinit loads digital.cm from.
NG_SPINIT   := $(firstword $(wildcard $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts/spinit) \
                 /usr/local/share/ngspice/scripts/spinit /usr/share/ngspice/scripts/spinit)
NG_CMDIR    := $(patsubst %/,%,$(dir $(shell sed -n 's/^[[:space:]]*codemodel[[:space:]]\+\([^[:space:]]*digital\.cm\).*/\1/p' $(NG_SPINIT) 2>/dev/null | head -n1)))

.PHONY: rtl rtl-check pytest

rtl: build/rtl/vescel_counter build/rtl/ivlng.vpi

build/rtl/vescel_counter: $(RTL_SRC)
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -s vescel_counter -o $@ $(RTL_SRC)

build/rtl/ivlng.vpi: $(NG_SPINIT)
	@mkdir -p build/rtl
	@test -n "$(NG_CMDIR)" -a -f "$(NG_CMDIR)/ivlng.vpi" || \
	  { echo "rtl.mk: no ivlng.vpi in ngspice's code-model folder '$(NG_CMDIR)' (from $(NG_SPINIT))"; exit 1; }
	cp "$(NG_CMDIR)/ivlng.vpi" $@

build/rtl/tb_vescel_counter: $(RTL_SRC) $(RTL_TB)
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -s tb_vescel_counter -o $@ $(RTL_TB) $(RTL_SRC)

rtl-check: build/rtl/tb_vescel_counter
	cd build/rtl && $(VVP) -n tb_vescel_counter | tee tb_vescel_counter.log
	@grep -q "^failures = 0$$" build/rtl/tb_vescel_counter.log && \
	 grep -q "^unknown_outputs = 0$$" build/rtl/tb_vescel_counter.log

pytest:
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

# For the sign-off's rtl bench: run the same bench and print its two figures; exit 0 whenever the
# bench ran to its end (the figures judge it), non-zero when it did not.
.PHONY: rtl-figures
rtl-figures: build/rtl/tb_vescel_counter
	@cd build/rtl && $(VVP) -n tb_vescel_counter > tb_vescel_counter.log 2>&1; \
	 grep -E "^(failures|unknown_outputs) = [0-9]+$$" tb_vescel_counter.log; \
	 test $$(grep -cE "^(failures|unknown_outputs) = [0-9]+$$" tb_vescel_counter.log) -eq 2
