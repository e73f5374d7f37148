# model.mk: the Verilog-A port model (model/vescel_port.va) compiled by OpenVAF for ngspice's
# OSDI interface. Included by the project Makefile; run from the project root.
#
#   make model      build/model/vescel_port.osdi
#
# The sign-off's model bench (python3 -m vescel.model) loads this file in its deck; when it is
# missing or older than the .va, the bench compiles its own copy in its run folder.

OPENVAF     ?= openvaf
MODEL_VA    := model/vescel_port.va
MODEL_OSDI  := build/model/vescel_port.osdi

.PHONY: model
model: $(MODEL_OSDI)

$(MODEL_OSDI): $(MODEL_VA)
	@mkdir -p build/model
	$(OPENVAF) $(MODEL_VA) -o $@
	@test -s $@ || { echo "openvaf wrote no $@"; exit 1; }
