# eye.mk: the eye records of the port model (issue 8; Long records, "Eye with the port model").
# Included by the project Makefile; run from the project root. Records: CI does not run them. eye and
# eye_tr simulate the core extracted from its layout (records/extracted.toml), eye-tr15 every cell
# from its schematic (records/records.toml); each bench fits the model at its corner first.
#
#   make eye        bench eye at every corner: PRBS15 at 10 Gb/s through the model node and the
#                   powered-down node (linear parts and the compiled model; under a minute a
#                   corner, EYE_JOBS corners at a time); then bench eye_tr at tt: one PRBS7 period
#                   through the whole circuit, NIC on and powered down, beside the linear nodes
#   make eye-tr15   bench eye_tr15 at tt: the whole PRBS15 through the whole circuit, NIC on,
#                   trapezoidal at reltol 1e-3 (about 70 minutes on one core)
#   make eye-plot   docs/img/eye_model.png from the tt runs of `make eye` (scripts/eye_plot.py),
#                   its footnote naming that run by the date of build/records/eye.log

EYE_JOBS    ?= 2
EYE_CORNERS ?= tt,ss_cold,ss_hot,ff_cold

.PHONY: eye eye-tr15 eye-plot
eye: netlist model layout
	@mkdir -p build/records
	set -o pipefail; signoff sim records/extracted.toml eye --corner $(EYE_CORNERS) -j $(EYE_JOBS) \
	  --out build/records/eye 2>&1 | tee build/records/eye.log
	set -o pipefail; signoff sim records/extracted.toml eye_tr --corner tt -j 1 \
	  --out build/records/eye_tr 2>&1 | tee build/records/eye_tr.log

eye-tr15: netlist model
	@mkdir -p build/records
	set -o pipefail; signoff sim records/records.toml eye_tr15 --corner tt -j 1 \
	  --out build/records/eye_tr15 2>&1 | tee build/records/eye_tr15.log

eye-plot:
	$(PYTHON) scripts/eye_plot.py build/records \
	  "make eye, $$(date -u -r build/records/eye.log '+%d %b %Y %H:%M UTC')" docs/img/eye_model.png
