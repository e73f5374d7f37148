* testmode, .ac part (run by python/vescel/testmode.py beside testmode_tran.sp): the port admittance
* with the bench node in place, NIC on (1,0,0) and off (0,0,0): C_neg at 100 MHz; (0,0,1) against
* (0,0,0): C_test through its switches.
.include $ROOT/benches/harness.inc
xdut inp inn iref nic_en osc_en test_sel clk vdd 0 vescel
.control
set num_threads=1
alterparam p_nic=1
alterparam p_tsel=0
reset
ac dec 40 1e7 1e9
let y = 1/(v(inp)-v(inn))
wrdata tm_yon.dat y
alterparam p_nic=0
reset
ac dec 40 1e7 1e9
let y = 1/(v(inp)-v(inn))
wrdata tm_yoff.dat y
wrdata tm_ytest_off.dat y
alterparam p_tsel=1
reset
ac dec 40 1e7 1e9
let y = 1/(v(inp)-v(inn))
wrdata tm_ytest_on.dat y
.endc
.end
