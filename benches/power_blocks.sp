* power_blocks: the supply power by block, NIC on, normal mode, test mode off, at the operating
* point (DC: the capacitances that extraction adds do not change it, so this record runs on the
* schematic from records/records.toml). The circuit of spice/vescel.spice without its wiring
* capacitors, each block's vdd pin
* fed through its own 0 V source, so that the sum of the blocks is the `power` row's circuit.
* Prints p_BLOCK_mw for ctrl, bias, core (NIC, sinks, CMFB), servo, osc (oscillator and comparator),
* sw (the port's transmission gates and the test-capacitor switch), and p_total_mw.
.include $ROOT/benches/harness.inc
.subckt vescel_split inp inn iref nic_en osc_en test_sel clk vdd vss
vpctrl vdd vd_ctrl 0
vpbias vdd vd_bias 0
vpcore vdd vd_core 0
vpservo vdd vd_servo 0
vposc vdd vd_osc 0
vpsw vdd vd_sw 0
xctrl nic_en osc_en test_sel nic_on osc_on osc_onb tsw tswb sv_en sv_hold vd_ctrl vss ctrl
xbias iref nic_on vbn vbc vgt vbp vbota vbosc vbsv vcm vd_bias vss preb bias
xcore inp inn vgt vbn vbc vcm vbp vbota trp trn nic_on vd_core vss pg pg preb core
xservo inp inn trp trn sv_en sv_hold vbsv vd_servo vss vc vc servo
xosc outp outn vbosc osc_on clk vd_osc vss inp inn vcm osc
xtgp outp inp osc_on osc_onb vd_sw vss tgate m=4
xtgn outn inn osc_on osc_onb vd_sw vss tgate m=4
xct1 inp ta cap_cmim w=16.33u l=16.33u m=1
xct2 inn tb cap_cmim w=16.33u l=16.33u m=1
xrsa ta tas vss rppd w=16e-6 l=0.5e-6 m=1 b=0
xrsb tb tbs vss rppd w=16e-6 l=0.5e-6 m=1 b=0
xts tas tbs tsw tswb vd_sw vss tgate m=12
xrpa ta vss vss rhigh w=0.5e-6 l=67.6e-6 m=1 b=0
xrpb tb vss vss rhigh w=0.5e-6 l=67.6e-6 m=1 b=0
.ends vescel_split
xdut inp inn iref nic_en osc_en test_sel clk vdd 0 vescel_split
.control
set num_threads=1
op
let p_ctrl = v(vdd)*i(v.xdut.vpctrl)*1000
let p_bias = v(vdd)*i(v.xdut.vpbias)*1000
let p_core = v(vdd)*i(v.xdut.vpcore)*1000
let p_servo = v(vdd)*i(v.xdut.vpservo)*1000
let p_osc = v(vdd)*i(v.xdut.vposc)*1000
let p_sw = v(vdd)*i(v.xdut.vpsw)*1000
let p_iref = v(vdd)*50e-6*1000
let p_tot = -v(vdd)*i(vsup)*1000
echo "p_ctrl_mw = $&p_ctrl"
echo "p_bias_mw = $&p_bias"
echo "p_core_mw = $&p_core"
echo "p_servo_mw = $&p_servo"
echo "p_osc_mw = $&p_osc"
echo "p_sw_mw = $&p_sw"
echo "p_iref_mw = $&p_iref"
echo "p_total_mw = $&p_tot"
.endc
.end
