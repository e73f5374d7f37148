* headroom: the design review's operating-point figures (RV1, RV2), normal mode, NIC on, on the
* schematic (device probes: an extracted core renumbers its devices, so this bench runs from
* records/records.toml with every cell from its schematic). Prints each stacked device's
* Vds - Vdsat (PMOS sources M5a/M5b, M1, sink cascode Mc1, sink Ms1; budget +50 mV), the sink's
* small-signal output resistance ro(Ms1) (1 + gm ro(Mc1)) (RV2 asks >= 50 kOhm), M1's current, and
* how far the NIC gates sit from VDD (their bias: no replica to leave its compliance), and each
* stacked device's Vds and Vdsat for the headroom table.
.include $ROOT/benches/harness.inc
xdut inp inn iref nic_en osc_en test_sel clk vdd 0 vescel
.control
set num_threads=1
op
let v_sp = v(xdut.xtop.xcore.sp)
let v_trp = v(xdut.xtop.trp)
let hd_m1  = v(inp) - v_sp - @n.xdut.xtop.xcore.xnic.xm1.nsg13_lv_nmos[vdss]
let hd_mc1 = v_sp - v_trp - @n.xdut.xtop.xcore.xnic.xmc1.nsg13_lv_nmos[vdss]
let hd_ms1 = v_trp - @n.xdut.xtop.xcore.xnic.xms1.nsg13_lv_nmos[vdss]
* M5a and M5b are entered as units (xm5a_1_ to _18_, xm5b_1_ to _5_), alike without mismatch: the first stands for each
let hd_m5a = v(vdd) - v(inp) - @n.xdut.xtop.xcore.xcmfb.xm5a_1_.nsg13_lv_pmos[vdss]
let hd_m5b = v(vdd) - v(inp) - @n.xdut.xtop.xcore.xcmfb.xm5b_1_.nsg13_lv_pmos[vdss]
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
let gmc = @n.xdut.xtop.xcore.xnic.xmc1.nsg13_lv_nmos[gm]
let gdc = @n.xdut.xtop.xcore.xnic.xmc1.nsg13_lv_nmos[gds]
let gds = @n.xdut.xtop.xcore.xnic.xms1.nsg13_lv_nmos[gds]
let rs_k = (1 + gmc/gdc)/gds/1000
echo "rsink_kohm = $&rs_k"
* each stacked device's Vds and PSP's Vdsat (vdss) in mV, for the headroom table (docs/review.md)
let vds_m5a = (v(vdd) - v(inp))*1000
let vdsat_m5a = @n.xdut.xtop.xcore.xcmfb.xm5a_1_.nsg13_lv_pmos[vdss]*1000
let vds_m1 = (v(inp) - v_sp)*1000
let vdsat_m1 = @n.xdut.xtop.xcore.xnic.xm1.nsg13_lv_nmos[vdss]*1000
let vds_mc1 = (v_sp - v_trp)*1000
let vdsat_mc1 = @n.xdut.xtop.xcore.xnic.xmc1.nsg13_lv_nmos[vdss]*1000
let vds_ms1 = v_trp*1000
let vdsat_ms1 = @n.xdut.xtop.xcore.xnic.xms1.nsg13_lv_nmos[vdss]*1000
echo "vds_m5a_mv = $&vds_m5a"
echo "vdsat_m5a_mv = $&vdsat_m5a"
echo "vds_m1_mv = $&vds_m1"
echo "vdsat_m1_mv = $&vdsat_m1"
echo "vds_mc1_mv = $&vds_mc1"
echo "vdsat_mc1_mv = $&vdsat_mc1"
echo "vds_ms1_mv = $&vds_ms1"
echo "vdsat_ms1_mv = $&vdsat_ms1"

let id1 = @n.xdut.xtop.xcore.xnic.xm1.nsg13_lv_nmos[ids]*1000
echo "id_m1_ma = $&id1"
let dgv = (v(vdd) - v(xdut.xtop.xcore.g1))*1000
echo "gate_below_vdd_mv = $&dgv"
.endc
.end
