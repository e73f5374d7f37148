* node: the bench node's transimpedance Z = V(port)/I(source) with the NIC enabled and powered down
* (.ac, normal mode); the post-script gives the bandwidth ratio, the peaking and the smallest node
* capacitance as the specification's section 9 defines them. Beside it, the bare bench node: the
* same 200 ohm || 250 fF and Norton source with no cell on the port (node_bare.dat), against which
* the post-script gives the bandwidth with the NIC on (bw_bare_ratio, architecture section 10).
.include $ROOT/benches/harness.inc
xdut inp inn iref nic_en osc_en test_sel clk vdd 0 vescel
rbare bp bq {r_bench} noisy=0
cbare bp bq {c_bench}
ibare bq bp dc 0 ac {a_in}
rbaredc bq 0 1e9 noisy=0
.control
set num_threads=1
alterparam p_nic=1
reset
ac dec 40 1e6 20e9
let zon = v(inp)-v(inn)
wrdata node_on.dat zon
let zbare = v(bp)-v(bq)
wrdata node_bare.dat zbare
alterparam p_nic=0
reset
ac dec 40 1e6 20e9
let zoff = v(inp)-v(inn)
wrdata node_off.dat zoff
.endc
.end
