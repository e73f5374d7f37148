# ORFS configuration for the Vescel test-mode counter (rtl/vescel_counter.sv) on the kit's stock
# ihp-sg13g2 platform. Read by `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`, which
# flow/run.sh calls with WORK_HOME set under build/flow/, so nothing lands in the source tree.

FLOW_SRC          := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT      := $(abspath $(FLOW_SRC)/..)

export DESIGN_NAME     = vescel_counter
export DESIGN_NICKNAME = vescel_counter
export PLATFORM        = ihp-sg13g2

# SystemVerilog straight into Yosys through its built-in slang frontend.
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/vescel_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SRC)/constraint.sdc
# SDC_FILE is unset by the CTS step: the hook re-reads the SDC from this name.
export VESCEL_FLOW_SDC    = $(FLOW_SRC)/constraint.sdc
# ABC maps for the faster clock: osc_clk at 2.0 ns (see constraint.sdc).
export ABC_CLOCK_PERIOD_IN_PS = 2000

# Both sign-off corners in every repair step (the stock flow repairs only one otherwise).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# A small die: about 120 registers and gates fit in a few hundred um^2, but the platform's
# power ring wants a core of 100 um or more, 20 um inside the die.
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 20.16 20.16 129.84 129.84
export PLACE_DENSITY = 0.60

# Timing repair: margins so that the sign-off reading (5% derate, one corner at a time) stays met.
export SETUP_SLACK_MARGIN = 0.15
export HOLD_SLACK_MARGIN  = 0.10
export TNS_END_PERCENT    = 100

# Clock tree: the Liberty fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
# Ports are budgeted from the built tree: repair after CTS in our own hook, once the SDC is re-read.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SRC)/post_cts.tcl

# Fill cells only: the decap cells break rule M1.b.
export USE_FILL   = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1

# Routing on the cells' grid (the platform's tracks miss it) and a global-route layer adjustment.
export MAKE_TRACKS   = $(FLOW_SRC)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_SRC)/fastroute.tcl
