* testg: the smallest real part of the port's differential admittance in the NIC-on test state
* (1,0,1) with the servo held (RV7; architecture section 9), from 1 kHz to 10 GHz, .ac with no
* bench node. The servo is held as ctrl holds it once it has settled: the loop is closed at DC
* through llk (1 MH from the hold capacitor's node vc to the trim source's gate vci), so the
* operating point is the settled servo, and open from 1 kHz up, where cvh (1 F) makes vci an AC
* ground: the hold capacitor is referred to vref, which carries no port signal. Y = 1/V(inp, inn)
* for the harness's 1 A AC Norton source. Prints g_min_101_us (uS), g_1k_101_us and the settled port
* offset.
* (1,1,1) is not in this bench: with the oscillator on, the circuit has no operating point that
* holds still (ngspice finds none at tt), and a relaxation oscillator linearised at its switching
* point is a negative resistance by design.
.include $ROOT/benches/harness.inc
xdut inp inn iref nic_en osc_en test_sel clk vdd 0 pg pg vc vci vescel_open
llk vc vci 1e6
cvh vci 0 1
* the deck's own settings, after the harness so that they override its defaults
.param p_nic=1 p_osc=0 p_tsel=1 p_bench=0 a_in=1
.nodeset v(vc)=0.6 v(vci)=0.6
.control
set num_threads=1
op
if length(v(vci)) < 1
  echo "error: no operating point in (1,0,1)"
  quit 1
end
let vh = v(vci)
let vdm = (v(inp)-v(inn))*1000
echo "port_vdiff_mv_101 = $&vdm"
echo "v_hold = $&vh"
ac dec 20 1e3 1e10
let g = real(1/(v(inp)-v(inn)))*1e6
let gmin = 1e9
meas ac gmin min g
meas ac g1k find g at=1e3
echo "g_min_101_us = $&gmin"
echo "g_1k_101_us = $&g1k"
wrdata testg_101.dat g
.endc
.end
