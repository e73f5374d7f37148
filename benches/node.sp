* node: the bench node's transimpedance Z = V(port)/I(source) with the NIC enabled and powered down
* (.ac, normal mode); the post-script gives the bandwidth ratio, the peaking and the smallest node
* capacitance as the specification's section 9 defines them.
.include $ROOT/benches/harness.inc
xdut inp inn iref nic_en osc_en test_sel clk vdd 0 vescel
.control
set num_threads=1
alterparam p_nic=1
reset
ac dec 40 1e6 20e9
let zon = v(inp)-v(inn)
wrdata node_on.dat zon
alterparam p_nic=0
reset
ac dec 40 1e6 20e9
let zoff = v(inp)-v(inn)
wrdata node_off.dat zoff
.endc
.end
