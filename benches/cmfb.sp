* cmfb: the common-mode loop gain, normal mode with the bench node, by double injection (Tian) in
* the wire from the CMFB OTA's output (pgo) to the gates that it drives (pgi), so that the loop keeps
* its own loading (DR6); phase margin at the unity-gain frequency. Then a common-mode current step
* in transient (10 uA into each pin, 20 ps edges, 1 MOhm Norton sources) as a check of the same loop.
.include $ROOT/benches/harness.inc
xdut inp inn iref nic_en osc_en test_sel clk vdd 0 pgo pgi vc vc vescel_open
* probe: vinj from the driver side (pgo) to the load side (pgi); iinj into the load side
vinj pgi pgo dc 0 ac {vac}
iinj 0 pgi dc 0 ac {iac}
icmp 0 inp dc 0 pwl(0 0 {t_cm} 0 {t_cm+20p} {i_cm})
icmn 0 inn dc 0 pwl(0 0 {t_cm} 0 {t_cm+20p} {i_cm})
rcmp inp 0 1meg
rcmn inn 0 1meg
* the deck's own settings, after the harness so that they override its defaults
.param vac=1 iac=0 i_cm=10u t_cm=2n a_in=0
.control
set num_threads=1
alterparam vac=1
alterparam iac=0
reset
ac dec 40 1e3 1e11
let vx1 = v(pgi)
let ix1 = i(vinj)
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1e3 1e11
let vx2 = v(pgi)
let ix2 = i(vinj)
let d = 2*(ac1.ix1*vx2 - ac1.vx1*ix2) + ac1.vx1 + ix2
let tl = -1/(1-1/d)
let mag = db(tl)
let ph = 180*cph(tl)/pi
meas ac gain_dc_db find mag at=1e3
meas ac ph_dc find ph at=1e3
meas ac ugf_hz when mag=0 fall=1
meas ac ph_u find ph at=ugf_hz
let pm = 180 - abs(ph_dc - ph_u)
echo "pm_deg = $&pm"
* --- common-mode step
alterparam vac=0
alterparam iac=0
reset
tran 2p 12n 0 10p
let vcmx = (v(inp)+v(inn))/2
meas tran cm0 avg vcmx from=1n to=2n
meas tran cmend avg vcmx from=11n to=12n
let dcm = vcmx - cm0
meas tran cmpk max dcm from=2n to=12n
let fin = cmend - cm0
let os = 100*(cmpk - fin)/abs(fin)
echo "cm_step_overshoot_pct = $&os"
let finmv = fin*1000
echo "cm_step_final_mv = $&finmv"
.endc
.end
