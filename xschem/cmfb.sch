v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: PMOS drain sources of the NIC, port keepers, CM sense and a 5-transistor OTA. M5a/M6a carry a fixed share from vbp; the OTA trims M5b/M6b (about 1/5 of the current), which keeps its output in range and its loop gain modest.} -400 -700 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=pinp lab=inp}
C {iopin.sym} -400 -570 0 0 {name=pinn lab=inn}
C {iopin.sym} -400 -540 0 0 {name=pvcm lab=vcm}
C {iopin.sym} -400 -510 0 0 {name=pvbp lab=vbp}
C {iopin.sym} -400 -480 0 0 {name=pvbota lab=vbota}
C {iopin.sym} -400 -450 0 0 {name=pen lab=en}
C {iopin.sym} -400 -420 0 0 {name=pvdd lab=vdd}
C {iopin.sym} -400 -390 0 0 {name=pvss lab=vss}
C {iopin.sym} -400 -360 0 0 {name=ppgo lab=pgo}
C {iopin.sym} -400 -330 0 0 {name=ppgi lab=pgi}
T {pgo (OTA output) and pgi (M5b/M6b gates) are joined at the level above; the cmfb bench breaks the loop there (double injection, DR6)} -380 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M5a[1:18] l=0.13u w=8.2222u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {fixed source ~2.1 mA from vbp (46 x the 50 uA bias diode, 4u fingers; at its lower VSD it carries less than 50 x), straight onto the port: no cascode, so the stack is four devices at 1.08 V (RV1). L 0.13u: a third of the width that 0.3u needs at the same Vdsat, so ~20 fF less C_off (RV9) and +50 mV at ff_hot with the port CM 0.33 V below VDD; its larger output conductance is real, in Re Y_nic, and the NIC's R_neg is 20 to 40 Ohm smaller with it (schematic). 148u in 36 fingers, entered as 18 instances of two fingers that share a drain strip, as drawn (the same drain area on the port as one 36-finger device): the kit draws the 2 nm gate-length mismatch once an instance, and one draw moving the whole source put 26 mV (3 sigma) of offset on the port at ff_hot; 18 draws give the offset row on the schematic what the drawn fingers give} 40 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M6a[1:18] l=0.13u w=8.2222u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l5 sig_type=std_logic lab=inn}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {as M5a: 18 instances of two fingers} 640 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=M5b[1:5] l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 0 {name=l9 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 250 0 0 {name=l10 sig_type=std_logic lab=pgi}
C {lab_pin.sym} 20 220 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {CMFB-controlled source ~0.3 mA (of the 2.4 mA a side): with the fixed part carrying most, the OTA's output sits near its mirror node and the port CM within 10 to 20 mV of vcm (the test mode's N2 against N1 CM): enough range for the sink's spread over corners; Vsg ~0.7 V keeps pg above the OTA's input pair source. 40u in 10 fingers, entered as 5 instances of two fingers, as M5a} 40 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=M6b[1:5] l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 280 0 0 {name=l13 sig_type=std_logic lab=inn}
C {lab_pin.sym} 580 250 0 0 {name=l14 sig_type=std_logic lab=pgi}
C {lab_pin.sym} 620 220 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 250 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {as M5b: 5 instances of two fingers} 640 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -200 250 0 0 {name=Rs1 w=0.5e-6 l=10.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 220 0 0 {name=l17 sig_type=std_logic lab=inp}
C {lab_pin.sym} -200 280 0 0 {name=l18 sig_type=std_logic lab=cms}
T {CM sense 30 kOhm: 17 uS differential load (keepers and sense together 33 uS, budget 25-40 uS); low enough that the sense node's pole (~300 MHz) stays well above the loop's unity gain} -180 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 250 0 0 {name=Rs2 w=0.5e-6 l=10.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 220 0 0 {name=l19 sig_type=std_logic lab=inn}
C {lab_pin.sym} 400 280 0 0 {name=l20 sig_type=std_logic lab=cms}
T {as Rs1} 420 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -200 500 0 0 {name=Rk1 w=0.5e-6 l=10.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 470 0 0 {name=l21 sig_type=std_logic lab=inp}
C {lab_pin.sym} -200 530 0 0 {name=l22 sig_type=std_logic lab=vcm}
T {keeper 30 kOhm to vcm: 17 uS differential (33 uS with the sense pair, budget 25-40 uS); holds the port CM with the NIC off} -180 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 500 0 0 {name=Rk2 w=0.5e-6 l=10.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 470 0 0 {name=l23 sig_type=std_logic lab=inn}
C {lab_pin.sym} 400 530 0 0 {name=l24 sig_type=std_logic lab=vcm}
T {as Rk1} 420 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=cms}
C {lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {OTA input, 20 uA: gm ~ 0.25 mS; small, so its gate adds little to the sense node; sense side (diode load): output in phase with the CM} 1240 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l29 sig_type=std_logic lab=pgo}
C {lab_pin.sym} 1480 0 0 0 {name=l30 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1520 30 0 0 {name=l31 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1520 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {OTA input, reference vcm} 1540 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 250 0 0 {name=M9 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 220 0 0 {name=l33 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1330 250 0 0 {name=l34 sig_type=std_logic lab=vbota}
C {lab_pin.sym} 1370 280 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1370 250 0 0 {name=l36 sig_type=std_logic lab=vss}
T {tail 10 uA: one vbota unit (2u/1u); a small gm puts the loop.s unity gain near 5 MHz, below the poles of the cascode node and of vcm} 1390 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -250 0 0 {name=M10 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -220 0 0 {name=l37 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1180 -250 0 0 {name=l38 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1220 -280 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -250 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {mirror load, diode} 1240 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -250 0 0 {name=M11 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -220 0 0 {name=l41 sig_type=std_logic lab=pgo}
C {lab_pin.sym} 1480 -250 0 0 {name=l42 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1520 -280 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -250 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {mirror load, output; output resistance ~ 200 kOhm with the gate load of M5b/M6b sets the dominant pole} 1540 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -250 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -220 0 0 {name=l45 sig_type=std_logic lab=pgo}
C {lab_pin.sym} 1780 -250 0 0 {name=l46 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 -280 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -250 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {pulls the M5b/M6b gates to vdd when en is low (sources off)} 1840 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=Cc model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l950 sig_type=std_logic lab=ccz}
C {lab_pin.sym} 1800 30 0 0 {name=l951 sig_type=std_logic lab=pgo}
T {Cc 3.0 pF from the OTA output to vdd (the sources' own reference): the dominant pole, for a phase margin above 55 deg with the port's CM pole} 1820 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -200 0 0 {name=Rz w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -230 0 0 {name=l952 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 -170 0 0 {name=l953 sig_type=std_logic lab=ccz}
T {Rz ~5 kOhm in series with Cc: a zero near the loop's unity gain (~10 MHz) for phase lead against the port's CM pole} 1820 -240 0 0 0.2 0.2 {}
