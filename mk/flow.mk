# flow.mk: the counter through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2).
# Included by the project Makefile; run from the project root.
#
#   make flow-figures   flow/run.sh: synthesis to a routed layout in build/flow/ (about 1.5 min on
#                       4 cores), then prints exactly three figures for the sign-off's flow bench:
#                       violations = N, slack_slow_ns = X, slack_fast_ns = Y (worst setup or hold
#                       at each corner's Liberty alone, routed SPEF, 5% derate). Exits non-zero only
#                       when the flow did not finish or a report is missing.

.PHONY: flow-figures
flow-figures:
	@bash flow/run.sh
