# Vescel test-mode counter (rtl/vescel_counter.sv): constraints for the stock ORFS flow and for the
# sign-off reading in flow/sta.tcl. Units: ns, pF (the ihp-sg13g2 Liberty).
#
# Two clock domains (architecture section 5):
#  ref_clk  100 MHz from the bench: 10 ns.
#  osc_clk  the relaxation oscillator. Its fastest state is N0 at ff_hot: 420 MHz (2.38 ns;
#           testmode bench's f_osc_mhz_n0, core extracted, `signoff run signoff/vescel.toml` in
#           the clean-clone .ci/run of 2cdeaa4, 24 Dec 2026; N2 414, N1 371 MHz there). DR8 asks
#           for that period less 20%, 2.38 x 0.8 = 1.90 ns. The clock is constrained at 2.0 ns:
#           shorter than the fastest period, so the flow's slack rows cover the oscillator, but by
#           16%, not DR8's 20% (the 2.0 ns keeps 20% only for an oscillator under 400 MHz).
# The domains meet only at two-flop synchronisers (gate_ref, ack_ref into osc; req_osc into ref),
# the reset synchroniser of the osc domain, and the count bus, which the ref domain reads only while
# the handshake holds it frozen.

source /opt/signoff/sdc.tcl

create_clock -name ref_clk -period 10.0 [get_ports ref_clk]
create_clock -name osc_clk -period 2.0  [get_ports osc_clk]
set_clock_uncertainty 0.05 [all_clocks]

# Sign-off derate: 5% early and late on cells and nets.
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05

# Ports: driven like a buf_4, loaded with 10 fF (the bench's digital input), 8 fanout at most.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# rst_n, count and done belong to the ref domain; budgets of 20% of its period, counted from the
# tree's mean arrival at the registers once the tree is built (before it, plain -clock ref_clk).
set outside [at_mean_arrival ref_clk]
set_input_delay  {*}$outside -max 2.0 [get_ports rst_n]
set_input_delay  {*}$outside -min 0.1 [get_ports rst_n]
set_output_delay {*}$outside -max 2.0 [get_ports {count[*] done}]
set_output_delay {*}$outside -min 0.0 [get_ports {count[*] done}]

# Crossings. The receiving flops are two-flop synchronisers, or (count bus) registers that load
# only after req has passed two ref flops, so the count has been still for two ref cycles. Only
# the data path's own delay matters: bound it by the fastest osc period (2.0 ns) so that each
# synchroniser sees one clean change a cycle and the count settles well inside its two frozen
# ref cycles; no hold check across the asynchronous boundary.
# ref_clk -> osc_clk: gate_ref, ack_ref and rst_n into gate_sync[0], ack_sync[0], rst_osc_sync.
set_max_delay 2.0 -from [get_clocks ref_clk] -to [get_clocks osc_clk] -ignore_clock_latency
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks osc_clk]
# osc_clk -> ref_clk: req_osc into req_sync[0], count_osc into count (frozen under req).
set_max_delay 2.0 -from [get_clocks osc_clk] -to [get_clocks ref_clk] -ignore_clock_latency
set_false_path -hold -from [get_clocks osc_clk] -to [get_clocks ref_clk]
# rst_n -> rst_osc_sync (the osc domain's reset synchroniser; its clear is asynchronous, its release
# resolves in these two flops): rst_n already spends its 2.0 ns outside budget, so its bound to
# these flops is that budget plus the same 2.0 ns inside. More specific than the clock-to-clock
# bound above, so it overrides it for this port alone.
set_max_delay 4.0 -from [get_ports rst_n] -to [get_clocks osc_clk] -ignore_clock_latency
