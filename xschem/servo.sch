v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=sp}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=sn}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=en}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=hold}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=vbsv}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 -300 0 0 {name=RTP model=rhigh w=0.5e-6 l=120e-6 body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=xp}
T {RTP 350k: sets the port load, 1/(2 RTP) = 1.4 uS diff at HF (<= 2 uS)} 20 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 -150 0 0 {name=RBP model=rhigh w=0.5e-6 l=222e-6 body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -180 0 0 {name=l3 lab=xp}
C {lab_pin.sym} 0 -120 0 0 {name=l4 lab=vss}
T {RBP 650k: divides the CM 0.7 V to 0.455 V so the NMOS OTA output reaches vref - 0.1 V at ss_cold; sense pole: RTP||RBP with the M1 gates} 20 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 300 -300 0 0 {name=RTN model=rhigh w=0.5e-6 l=120e-6 body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -330 0 0 {name=l5 lab=inn}
C {lab_pin.sym} 300 -270 0 0 {name=l6 lab=xn}
T {RTN = RTP} 320 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 300 -150 0 0 {name=RBN model=rhigh w=0.5e-6 l=222e-6 body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -180 0 0 {name=l7 lab=xn}
C {lab_pin.sym} 300 -120 0 0 {name=l8 lab=vss}
T {RBN = RBP} 320 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1A w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=da}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=xp}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
T {M1A/B: 4.7 uA a side (tt), gm 50 uS (33 to 65 uS over the corners) sets the UGF with CH: 0.59 (ss_hot) to 1.43 MHz (ff_cold), PM >= 79 deg, a 50 uA mismatch nulled to 10 mV in <= 0.6 us from sv_en; W/L 1 keeps them in moderate inversion; L 4u: 104 to 120 fF of gate puts the sense pole (RTP||RBP, ~230k) near 6 MHz (4u/8u: only 0.38 MHz at ss_hot with 4x the former current, PM 65 at ff_cold with 8x; 8u/4u: PM 59 at ss_cold); r_o (gds 1.2 to 1.8 uS) sets the OTA gain, loop DC gain 18 to 22 dB} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1B w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=vo}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=xn}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
T {M1B = M1A (xn: inverting input)} 360 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=M2A w=4.5u l=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 180 0 0 {name=l17 lab=da}
C {lab_pin.sym} -20 150 0 0 {name=l18 lab=da}
C {lab_pin.sym} 20 120 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 150 0 0 {name=l20 lab=vdd}
T {M2A/B: W/L 1.8, at the current density of MPD (2.6 against 2.5 uA/sq at tt), so da tracks vref (0.61 against 0.59 V) and the 5T OTA has little systematic offset at balance (port -0.7 mV tt, -2.1 mV ss_hot); L 2.5u: 85 to 95 fF a gate puts the mirror pole above 10 MHz (18u/10u at this current: 9 deg less PM at 1 MHz, ff_cold); gds 0.1 to 0.35 uS, below M1 gds} 60 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 150 0 0 {name=M2B w=4.5u l=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 180 0 0 {name=l21 lab=vo}
C {lab_pin.sym} 280 150 0 0 {name=l22 lab=da}
C {lab_pin.sym} 320 120 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 320 150 0 0 {name=l24 lab=vdd}
T {M2B = M2A} 360 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MT w=3u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=vbsv}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vss}
T {MT tail: 3u/2u from the 10 uA vbsv diode (2u/1u) -> 9.4 uA tt (6.5 uA ss_hot, 10.8 uA ff_cold): slew 3.7 V/us on CH, the trim for 50 uA of mismatch (~80 mV on vc) slews in ~20 ns; L 2u keeps its gate on vbsv at 50 fF. V_DS 175 mV at tt (V_DSsat 200 mV), 80 to 105 mV at ss, where the divided CM is 0.48 V (ss_cold): there it works as a resistor and still sets 6.5 to 6.8 uA (the former 4.5u/20u tail had 120 mV at ss_cold)} 660 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MSHN w=0.5u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l29 lab=vo}
C {lab_pin.sym} 880 0 0 0 {name=l30 lab=trk}
C {lab_pin.sym} 920 30 0 0 {name=l31 lab=vc}
C {lab_pin.sym} 920 0 0 0 {name=l32 lab=vss}
T {SH nmos: small, L=0.3u for low off leakage into CH during hold} 960 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MSHP w=0.5u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l33 lab=vc}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=trkb}
C {lab_pin.sym} 1220 -30 0 0 {name=l35 lab=vo}
C {lab_pin.sym} 1220 0 0 0 {name=l36 lab=vdd}
T {SH pmos: conducts where vc is high (ff_cold vref 0.77 V)} 1260 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MSPN w=0.5u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l37 lab=vc}
C {lab_pin.sym} 880 150 0 0 {name=l38 lab=enb}
C {lab_pin.sym} 920 180 0 0 {name=l39 lab=vref}
C {lab_pin.sym} 920 150 0 0 {name=l40 lab=vss}
T {SP nmos: ties vc to vref when en is low (parked balanced)} 960 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 150 0 0 {name=MSPP w=0.5u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 180 0 0 {name=l41 lab=vref}
C {lab_pin.sym} 1180 150 0 0 {name=l42 lab=en}
C {lab_pin.sym} 1220 120 0 0 {name=l43 lab=vc}
C {lab_pin.sym} 1220 150 0 0 {name=l44 lab=vdd}
T {SP pmos: conducts where vref is high (ff_cold)} 1260 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CH model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l45 lab=vref}
C {lab_pin.sym} 1500 30 0 0 {name=l46 lab=vc}
T {CH 2.5 pF (41x41 um): integrator and hold capacitor, referred to vref: V(vc) - V(vref) is the stored trim, so the parked servo (vc = vref, CH shorted) is balanced whatever the bias did while it was off, and a held trim follows vref with the supply; held 5 us: trim drift <= 0.42 uA (the switches leakage: 0.21 uA on the former 5 pF); halved with the OTA current 4x for a UGF of 0.6 MHz at ss_hot} 1520 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=MNB w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 0 {name=l47 lab=vref}
C {lab_pin.sym} -20 350 0 0 {name=l48 lab=vbsv}
C {lab_pin.sym} 20 380 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 20 350 0 0 {name=l50 lab=vss}
T {MNB: copy of the vbsv diode, 10 uA into MPD} 60 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 350 0 0 {name=MPD w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 380 0 0 {name=l51 lab=vref}
C {lab_pin.sym} 280 350 0 0 {name=l52 lab=vref}
C {lab_pin.sym} 320 320 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 320 350 0 0 {name=l54 lab=vdd}
T {MPD: 10 uA reference diode, vref = vdd - 0.59 V (tt)} 360 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 350 0 0 {name=MTN w=32u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 380 0 0 {name=l55 lab=sn}
C {lab_pin.sym} 580 350 0 0 {name=l56 lab=vref}
C {lab_pin.sym} 620 320 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 620 350 0 0 {name=l58 lab=vdd}
T {MTN: 8 x MPD = 80 uA (86 uA tt) into sn, the fixed half of the trim: range down to -80 uA; ~35 fF on sn} 660 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 350 0 0 {name=MTP w=32u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 380 0 0 {name=l59 lab=sp}
C {lab_pin.sym} 880 350 0 0 {name=l60 lab=vci}
C {lab_pin.sym} 920 320 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 920 350 0 0 {name=l62 lab=vdd}
T {MTP: = MTN, gate vc; 0 to > 160 uA into sp (range +-75 uA measured); gm 0.64 mS at balance (noise ~3 pA/rtHz into sp, estimate); ~35 fF on sp} 960 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=MIEN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 0 {name=l63 lab=enb}
C {lab_pin.sym} -20 550 0 0 {name=l64 lab=en}
C {lab_pin.sym} 20 580 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 20 550 0 0 {name=l66 lab=vss}
T {en inverter, minimum} 60 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 550 0 0 {name=MIEP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 580 0 0 {name=l67 lab=enb}
C {lab_pin.sym} 280 550 0 0 {name=l68 lab=en}
C {lab_pin.sym} 320 520 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 320 550 0 0 {name=l70 lab=vdd}
T {en inverter} 360 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 550 0 0 {name=MIHN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 520 0 0 {name=l71 lab=holdb}
C {lab_pin.sym} 580 550 0 0 {name=l72 lab=hold}
C {lab_pin.sym} 620 580 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 620 550 0 0 {name=l74 lab=vss}
T {hold inverter, minimum} 660 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 550 0 0 {name=MIHP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 580 0 0 {name=l75 lab=holdb}
C {lab_pin.sym} 880 550 0 0 {name=l76 lab=hold}
C {lab_pin.sym} 920 520 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 920 550 0 0 {name=l78 lab=vdd}
T {hold inverter} 960 590 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 750 0 0 {name=CWSP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l79 lab=sp}
C {lab_pin.sym} 0 780 0 0 {name=l80 lab=vss}
T {wire to the core source node, estimate} 20 790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 750 0 0 {name=CWSN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 720 0 0 {name=l81 lab=sn}
C {lab_pin.sym} 300 780 0 0 {name=l82 lab=vss}
T {wire to the core source node, estimate} 320 790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 750 0 0 {name=CWIP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 720 0 0 {name=l83 lab=inp}
C {lab_pin.sym} 600 780 0 0 {name=l84 lab=vss}
T {stub from the port to RTP, estimate} 620 790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 750 0 0 {name=CWIN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 720 0 0 {name=l85 lab=inn}
C {lab_pin.sym} 900 780 0 0 {name=l86 lab=vss}
T {stub from the port to RTN, estimate} 920 790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 750 0 0 {name=CWVB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 720 0 0 {name=l87 lab=vbsv}
C {lab_pin.sym} 1200 780 0 0 {name=l88 lab=vss}
T {bias wire from the bias block, estimate} 1220 790 0 0 0.15 0.15 {}
T {servo: test-mode offset servo (Vescel). Ports: inp inn sp sn en hold vbsv vdd vss vc vci. sp/sn join the NIC sinks' cascode sources (trp/trn) at the level above: a current into them is taken from M1/M2.
Senses the DC differential port voltage through a 350k/650k rhigh divider per side (port CM 0.7 V ->
0.455 V at the OTA, port load 1/(2*350k) = 1.4 uS differential at HF, 0.5 uS at DC; the divider and the OTA gates
low-pass it); a 5T NMOS OTA in moderate inversion (4.7 uA a side at tt, gm 50 uS) integrates it on CH (2.5 pF, loop UGF 0.59 to 1.43 MHz: the loop is held while the oscillator runs; vc, referred to vref, the gate of the fixed sn trim, so that the held trim is the gate difference of MTP and MTN and moves with neither the supply nor the bias). vc drives the sp trim
source MTP; the sn trim source MTN sits at vref, the gate of the 10 uA reference diode MPD, so each side
sources 80 uA (86 uA tt) when vc = vref (balanced). The NIC's drain currents are its sinks' less these. Trim range: I_sp from ~0 to > 140 uA against I_sn = 80 uA,
i.e. beyond +-60 uA differential. Sign: inp high -> vc rises -> less current into sp -> the NIC's M1
carries more current -> inp falls (negative feedback).
en high, hold low: loop runs. hold high: SH opens, CH holds vc. en low: SP ties vc to vref (parked
balanced, equal trim currents); with hold low too the OTA output is parked at vref through SH.
Loop break for the double-injection (Tian) loop gain: net vc at the gate of MTP (the single wire from
CH to that gate).} -400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=pvc lab=vc}
C {iopin.sym} -400 -170 0 0 {name=pvci lab=vci}
T {vc (hold capacitor) and vci (gate of MTP) are joined at the level above; the servo bench breaks the loop there (double injection)} -380 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 0 0 0 {name=CR model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l2101 lab=vdd}
C {lab_pin.sym} 1700 30 0 0 {name=l2102 lab=vref}
T {CR ~1 pF: holds vref (the trim sources' shared gate node, 1/gm of MPD ~100 kOhm) still at signal frequencies; without it, with CH referred to vref, the trim devices' Cgd coupled trp to trn through vref and the node's capacitance went negative below 5 MHz (cnode_positive)} 1720 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 300 0 0 {name=MKPA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 330 0 0 {name=l2110 lab=trkb}
C {lab_pin.sym} 1880 300 0 0 {name=l2111 lab=en}
C {lab_pin.sym} 1920 270 0 0 {name=l2112 lab=vdd}
C {lab_pin.sym} 1920 300 0 0 {name=l2113 lab=vdd}
T {trkb = nand(en, holdb): the integrator's output reaches vc only while the servo runs (en high, hold low); parked (en low), vc sits on vref alone, so the amplifier, active whenever the NIC is, cannot trim the NIC in normal mode (it did: the node's capacitance went to -4.5 pF near 1 MHz)} 1940 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MKPB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 330 0 0 {name=l2114 lab=trkb}
C {lab_pin.sym} 2080 300 0 0 {name=l2115 lab=holdb}
C {lab_pin.sym} 2120 270 0 0 {name=l2116 lab=vdd}
C {lab_pin.sym} 2120 300 0 0 {name=l2117 lab=vdd}
T {nand} 2140 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 500 0 0 {name=MKNA w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 470 0 0 {name=l2118 lab=trkb}
C {lab_pin.sym} 1880 500 0 0 {name=l2119 lab=en}
C {lab_pin.sym} 1920 530 0 0 {name=l2120 lab=kx}
C {lab_pin.sym} 1920 500 0 0 {name=l2121 lab=vss}
T {nand} 1940 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 500 0 0 {name=MKNB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 0 {name=l2122 lab=kx}
C {lab_pin.sym} 2080 500 0 0 {name=l2123 lab=holdb}
C {lab_pin.sym} 2120 530 0 0 {name=l2124 lab=vss}
C {lab_pin.sym} 2120 500 0 0 {name=l2125 lab=vss}
T {nand} 2140 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 300 0 0 {name=MKIP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 330 0 0 {name=l2126 lab=trk}
C {lab_pin.sym} 2280 300 0 0 {name=l2127 lab=trkb}
C {lab_pin.sym} 2320 270 0 0 {name=l2128 lab=vdd}
C {lab_pin.sym} 2320 300 0 0 {name=l2129 lab=vdd}
T {trk = not trkb} 2340 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 500 0 0 {name=MKIN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 470 0 0 {name=l2130 lab=trk}
C {lab_pin.sym} 2280 500 0 0 {name=l2131 lab=trkb}
C {lab_pin.sym} 2320 530 0 0 {name=l2132 lab=vss}
C {lab_pin.sym} 2320 500 0 0 {name=l2133 lab=vss}
T {inverter} 2340 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MOA w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l901 lab=da}
C {lab_pin.sym} -20 1000 0 0 {name=l902 lab=en}
C {lab_pin.sym} 20 970 0 0 {name=l903 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l904 lab=vdd}
T {en low: the mirror node da to vdd, so that no node of the amplifier floats while it is off (with the tail off, da and vo left the operating point of (0,0,1) unsolved at ss_cold, extracted core); off while the servo runs: ~1 fF on da} -60 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MOB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1030 0 0 {name=l905 lab=vo}
C {lab_pin.sym} 280 1000 0 0 {name=l906 lab=en}
C {lab_pin.sym} 320 970 0 0 {name=l907 lab=vdd}
C {lab_pin.sym} 320 1000 0 0 {name=l908 lab=vdd}
T {en low: the output vo to vdd (the track switch is open then, trk = en and not hold)} 240 1045 0 0 0.15 0.15 {}
