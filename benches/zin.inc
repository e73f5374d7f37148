* zin body (benches/zin.sp, benches/zin_core.sp): harness, the circuit, NIC on (op and .ac) and off (.ac);
* writes zin_on.dat and zin_off.dat for python -m vescel.post zin
.include $ROOT/benches/harness.inc
xdut inp inn iref nic_en osc_en test_sel clk vdd 0 vescel
.control
set num_threads=1
* --- NIC on
alterparam p_nic=1
reset
op
let v_sp = v(xdut.xtop.xcore.sp)
let v_trp = v(xdut.xtop.trp)
echo "v_sp = $&v_sp"
echo "v_trp = $&v_trp"
let vcmr = v(xdut.xtop.vcm)
echo "v_vcm = $&vcmr"
let vcm_port = (v(inp)+v(inn))/2
echo "port_cm_v = $&vcm_port"
ac dec 40 1e6 20e9
let yon = 1/(v(inp)-v(inn))
wrdata zin_on.dat yon
* --- NIC off (powered down)
alterparam p_nic=0
reset
ac dec 40 1e6 20e9
let yoff = 1/(v(inp)-v(inn))
wrdata zin_off.dat yoff
.endc
