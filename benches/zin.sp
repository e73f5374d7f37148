* zin: the port's differential admittance with the NIC on and off (.ac, normal mode, bench node in
* place); the post-script turns Y_on and Y_off into C_neg and R_neg as the specification's section 9
* defines them. Also prints the operating point that the design review asks for (RV1, RV2): the
* headroom of every stacked device (Vds - Vdsat: PMOS sources M5a/M5b, M1, sink cascode Mc1, sink
* Ms1), the source node, the port CM, vcm, and each sink's small-signal output resistance.
.include $ROOT/benches/harness.inc
xdut inp inn iref nic_en osc_en test_sel clk vdd 0 vescel
.control
set num_threads=1
* --- NIC on
alterparam p_nic=1
reset
op
let v_sp = v(xdut.xtop.xcore.xnic.sp)
let v_trp = v(xdut.xtop.trp)
let hd_m1  = v(inp) - v_sp - @n.xdut.xtop.xcore.xnic.xm1.nsg13_lv_nmos[vdss]
let hd_mc1 = v_sp - v_trp - @n.xdut.xtop.xcore.xnic.xmc1.nsg13_lv_nmos[vdss]
let hd_ms1 = v_trp - @n.xdut.xtop.xcore.xnic.xms1.nsg13_lv_nmos[vdss]
let hd_m5a = v(vdd) - v(inp) - @n.xdut.xtop.xcore.xcmfb.xm5a.nsg13_lv_pmos[vdss]
let hd_m5b = v(vdd) - v(inp) - @n.xdut.xtop.xcore.xcmfb.xm5b.nsg13_lv_pmos[vdss]
let hd = min(hd_m1, min(hd_mc1, min(hd_ms1, min(hd_m5a, hd_m5b))))
let hd_mv = hd*1000
let hmv_m1 = hd_m1*1000
let hmv_mc1 = hd_mc1*1000
let hmv_ms1 = hd_ms1*1000
let hmv_m5a = hd_m5a*1000
let hmv_m5b = hd_m5b*1000
echo "headroom_min_mv = $&hd_mv"
echo "headroom_m1_mv = $&hmv_m1"
echo "headroom_mc1_mv = $&hmv_mc1"
echo "headroom_ms1_mv = $&hmv_ms1"
echo "headroom_m5a_mv = $&hmv_m5a"
echo "headroom_m5b_mv = $&hmv_m5b"
* sink output resistance: ro(Ms1) (1 + gm ro(Mc1)), kOhm (RV2 asks for >= 50 kOhm)
let gmc = @n.xdut.xtop.xcore.xnic.xmc1.nsg13_lv_nmos[gm]
let gdc = @n.xdut.xtop.xcore.xnic.xmc1.nsg13_lv_nmos[gds]
let gds = @n.xdut.xtop.xcore.xnic.xms1.nsg13_lv_nmos[gds]
let rs_k = (1 + gmc/gdc)/gds/1000
echo "rsink_kohm = $&rs_k"
let id1 = @n.xdut.xtop.xcore.xnic.xm1.nsg13_lv_nmos[ids]*1000
echo "id_m1_ma = $&id1"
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
.end
