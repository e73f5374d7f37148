* servo: the test-mode offset servo's loop gain in the state with pins (1,0,1) (no bench node, test
* capacitor on), by double injection (Tian) in the wire from the hold capacitor (vc) to the gate of
* the trim source (vci); phase margin at the unity-gain frequency.
.include $ROOT/benches/harness.inc
xdut inp inn iref nic_en osc_en test_sel clk vdd 0 pg pg vc vci vescel_open
vinj vci vc dc 0 ac {vac}
iinj 0 vci dc 0 ac {iac}
* the deck's own settings, after the harness so that they override its defaults
.param vac=1 iac=0 p_nic=1 p_osc=0 p_tsel=1 p_bench=0 a_in=0
.control
set num_threads=1
alterparam vac=1
alterparam iac=0
reset
op
let vdm = (v(inp)-v(inn))*1000
echo "port_vdiff_mv = $&vdm"
ac dec 40 10 1e10
let vx1 = v(vci)
let ix1 = i(vinj)
alterparam vac=0
alterparam iac=1
reset
ac dec 40 10 1e10
let vx2 = v(vci)
let ix2 = i(vinj)
let d = 2*(ac1.ix1*vx2 - ac1.vx1*ix2) + ac1.vx1 + ix2
let tl = -1/(1-1/d)
let mag = db(tl)
let ph = 180*cph(tl)/pi
meas ac gain_dc_db find mag at=10
meas ac ph_dc find ph at=10
meas ac ugf_hz when mag=0 fall=1
meas ac ph_u find ph at=ugf_hz
let pm = 180 - abs(ph_dc - ph_u)
echo "pm_deg = $&pm"
.endc
.end
