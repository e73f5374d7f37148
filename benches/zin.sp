* zin: the port's differential admittance with the NIC on and off (.ac, normal mode, bench node in
* place); the post-script turns Y_on and Y_off into C_neg and R_neg as the specification's section 9
* defines them. Also prints the DR1 headroom (smallest Vds - Vdsat of the stacked devices: M1, sink
* cascode and sink, the PMOS sources M5a/M5b and their cascode M5c).
.include $ROOT/benches/harness.inc
xdut inp inn iref nic_en osc_en test_sel clk vdd 0 vescel
.control
set num_threads=1
* --- NIC on
alterparam p_nic=1
reset
op
let hd_m1  = v(inp) - v(xdut.xtop.sp) - @n.xdut.xtop.xcore.xnic.xm1.nsg13_lv_nmos[vdss]
let hd_mc1 = v(xdut.xtop.sp) - v(xdut.xtop.xcore.xnic.xp) - @n.xdut.xtop.xcore.xnic.xmc1.nsg13_lv_nmos[vdss]
let hd_ms1 = v(xdut.xtop.xcore.xnic.xp) - @n.xdut.xtop.xcore.xnic.xms1.nsg13_lv_nmos[vdss]
let hd_m5a = v(vdd) - v(xdut.xtop.xcore.xcmfb.pdp) - @n.xdut.xtop.xcore.xcmfb.xm5a.nsg13_lv_pmos[vdss]
let hd_m5b = v(vdd) - v(xdut.xtop.xcore.xcmfb.pdp) - @n.xdut.xtop.xcore.xcmfb.xm5b.nsg13_lv_pmos[vdss]
let hd_m5c = v(xdut.xtop.xcore.xcmfb.pdp) - v(inp) - @n.xdut.xtop.xcore.xcmfb.xm5c.nsg13_lv_pmos[vdss]
let hd = min(hd_m1, min(hd_mc1, min(hd_ms1, min(hd_m5a, min(hd_m5b, hd_m5c)))))
let hd_mv = hd*1000
echo "headroom_min_mv = $&hd_mv"
let hmv_m1 = hd_m1*1000
let hmv_mc1 = hd_mc1*1000
let hmv_ms1 = hd_ms1*1000
let hmv_m5a = hd_m5a*1000
let hmv_m5b = hd_m5b*1000
let hmv_m5c = hd_m5c*1000
echo "headroom_m1_mv = $&hmv_m1"
echo "headroom_mc1_mv = $&hmv_mc1"
echo "headroom_ms1_mv = $&hmv_ms1"
echo "headroom_m5a_mv = $&hmv_m5a"
echo "headroom_m5b_mv = $&hmv_m5b"
echo "headroom_m5c_mv = $&hmv_m5c"
let vsp = v(xdut.xtop.sp)
let vgg = v(xdut.xtop.vg)
echo "v_sp = $&vsp"
echo "v_vg = $&vgg"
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
.end
