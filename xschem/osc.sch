v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {osc: differential comparator-based relaxation oscillator (test mode).
Ports: outp outn vbosc en clk vdd vss senp senn vcm. outp/outn carry the current (through the top level's joins to the port);
senp/senn are the port pins themselves: Cosc hangs on them, and the comparator reads them through its own current-free switches.  I = 25 uA flows into each of outp/outn from PMOS sources and 2I is steered out of one of them
(net +-I) and reverses when the hysteretic comparator sees the port voltage senp - senn cross +-Vh.
Cosc = 2 x 1.0 pF cap_cmim from the port pins (senp/senn) to far plates joined near vss while en is high: 500 fF differential.
CM of outp/outn: sources 2 x I and sink 2I balance by construction but are a few uA apart in fact, which with the NIC off (keepers alone,
14 kOhm to vcm) moved the port CM of N0 and N1 35 mV above N2's (held at vcm by the CMFB); the period moves ~0.06 %/mV of CM and r_count
~0.7 %/mV (RV6). A CM loop (MCA/MCB/MCT, sense RCA/RCB, reference vcm: a gate only) steers part of MPB's current so that the PMOS sources bring the
port CM to vcm in every state: N0/N1 within 12 to 16 mV of N2 (loop gain ~4); in N2 it works beside the CMFB and moves a few uA.
Sized for the real port (N2: G up to 165 uS differential): I/G >= 150 mV against Vh ~30 mV, so the triangle stays linear;
Cosc (500 fF) against C_port for the same reason (error ~ G^2 / (f^2 C)) and to hold 100-400 MHz; CML stages at 2 kOhm / 200 uA for a short delay.
Current mirrors in units of the vbosc diode (NMOS w=2u l=1u) and of MPB (w=5u l=1u).
en low: mirror gate vbg grounded, PMOS gate vbp at vdd, comparator and output nodes parked: no current, clk low.} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=vbosc}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=en}
C {opin.sym} -400 -120 0 0 {name=p5 lab=clk}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=vss}
C {ipin.sym} -400 -60 0 0 {name=p8 lab=senp}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=senn}
C {ipin.sym} -400 -20 0 0 {name=p10 lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {enable inverter: enb for the parking switches} -60 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 520 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vdd}
T {enable inverter, PMOS 2x NMOS} 440 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MGN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=vbg}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=vbosc}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vss}
T {pass vbosc to the mirror gates when en is high, no DC current} 940 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MGP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l13 lab=vbg}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 1520 -30 0 0 {name=l15 lab=vbosc}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=vdd}
T {PMOS half of the vbosc pass gate} 1440 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MGD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=vbg}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=vss}
T {en low: mirror gates to vss, every NMOS source off} 1940 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=MPU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 30 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=en}
C {lab_pin.sym} 2520 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2520 0 0 0 {name=l24 lab=vdd}
T {en low: PMOS source gate to vdd, source off} 2440 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNS l=1u w=2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=ns}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=vbg}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
T {steered sink 2I = 50 uA: 5 units of the vbosc diode (same w, l: no narrow-width error)} -60 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MNB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} 480 300 0 0 {name=l30 lab=vbg}
C {lab_pin.sym} 520 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 520 300 0 0 {name=l32 lab=vss}
T {10 uA into the PMOS diode MPB} 440 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MPB l=1u w=5u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 0 {name=l33 lab=vbp}
C {lab_pin.sym} 980 300 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 1020 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1020 300 0 0 {name=l36 lab=vdd}
T {PMOS diode, 25 uA in 5 units (10 uA from MNB, ~15 uA from MCA): Vsg about 0.5 V, Vdsat ~0.12 V} 940 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MPSP l=1u w=5u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 1480 300 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 1520 270 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1520 300 0 0 {name=l40 lab=vdd}
T {source I = 25 uA into outp: 5 units, mirrored 1:1 from MPB; 0.3 V room at ss_cold} 1440 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MPSN l=1u w=5u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l41 lab=outn}
C {lab_pin.sym} 1980 300 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 2020 270 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2020 300 0 0 {name=l44 lab=vdd}
T {fixed source I = 25 uA into outn, 5 units; with MNS the CM current balances} 1940 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 300 0 0 {name=MSNP l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 270 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 2480 300 0 0 {name=l46 lab=sa}
C {lab_pin.sym} 2520 330 0 0 {name=l47 lab=ns}
C {lab_pin.sym} 2520 300 0 0 {name=l48 lab=vss}
T {sinks 2I from outp while outp falls (sa high): outp gets -I} 2440 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MSNN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=outn}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=sb}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=ns}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
T {sinks 2I from outn while outp rises (sb high): outn gets -I} -60 645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 600 0 0 {name=COP model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l53 lab=senp}
C {lab_pin.sym} 500 630 0 0 {name=l54 lab=fa}
T {Cosc half, ~1.0 pF from the port pin inp itself to the far plate fa: Cosc = 500 fF differential with CON (RV6)} 440 645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=CON model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l55 lab=senn}
C {lab_pin.sym} 1000 630 0 0 {name=l56 lab=fb}
T {Cosc half from inn to fb. Cosc sits on the port side of every resistance, switched at its far plates near vss (DR5):
behind the current joins (~320 ohm, PMOS-carried at the port CM) it made the period depend on the join resistance,
~0.14 %/mV of port CM, and read C_port wrongly by up to 4 % (RV6)} 940 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MT l=1u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l57 lab=tail}
C {lab_pin.sym} 1480 600 0 0 {name=l58 lab=vbg}
C {lab_pin.sym} 1520 630 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l60 lab=vss}
T {preamp tail 200 uA = 20 x the vbosc diode: gm/C for a short delay} 1440 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l61 lab=pa}
C {lab_pin.sym} 1980 600 0 0 {name=l62 lab=cinp}
C {lab_pin.sym} 2020 630 0 0 {name=l63 lab=tail}
C {lab_pin.sym} 2020 600 0 0 {name=l64 lab=vss}
T {preamp input, 100 uA: moderate inversion, leaves the tail ~0.2 V; gate cinp = the port itself (Kelvin sense)} 1940 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 600 0 0 {name=M2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 570 0 0 {name=l65 lab=pb}
C {lab_pin.sym} 2480 600 0 0 {name=l66 lab=cinn}
C {lab_pin.sym} 2520 630 0 0 {name=l67 lab=tail}
C {lab_pin.sym} 2520 600 0 0 {name=l68 lab=vss}
T {preamp input, matched to M1} 2440 645 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RA model=rppd w=0.5e-6 l=3.75e-6 body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 0 930 0 0 {name=l70 lab=pa}
T {load 2 kOhm: gain gm R ~2, pole R C ~15 ps, bounded swing} -60 945 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 500 900 0 0 {name=RB model=rppd w=0.5e-6 l=3.75e-6 body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 500 870 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 500 930 0 0 {name=l72 lab=pb}
T {load 2 kOhm at 200 uA tails} 440 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MTH l=1u w=8.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l73 lab=th}
C {lab_pin.sym} 980 900 0 0 {name=l74 lab=vbg}
C {lab_pin.sym} 1020 930 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1020 900 0 0 {name=l76 lab=vss}
T {hysteresis current I_h ~45 uA: Vh = I_h / gm(M1) ~30 mV} 940 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MH1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l77 lab=pb}
C {lab_pin.sym} 1480 900 0 0 {name=l78 lab=sb}
C {lab_pin.sym} 1520 930 0 0 {name=l79 lab=th}
C {lab_pin.sym} 1520 900 0 0 {name=l80 lab=vss}
T {while outp rises (sb high) I_h sinks from pb: trip at +Vh; loop through stages 1-3 regenerates} 1440 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MH2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l81 lab=pa}
C {lab_pin.sym} 1980 900 0 0 {name=l82 lab=sa}
C {lab_pin.sym} 2020 930 0 0 {name=l83 lab=th}
C {lab_pin.sym} 2020 900 0 0 {name=l84 lab=vss}
T {while outp falls (sa high) I_h sinks from pa: trip at -Vh} 1940 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 900 0 0 {name=MT3 l=1u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 870 0 0 {name=l85 lab=tail3}
C {lab_pin.sym} 2480 900 0 0 {name=l86 lab=vbg}
C {lab_pin.sym} 2520 930 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2520 900 0 0 {name=l88 lab=vss}
T {stage 2 tail 200 uA} 2440 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M1C l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l89 lab=ra}
C {lab_pin.sym} -20 1200 0 0 {name=l90 lab=pa}
C {lab_pin.sym} 20 1230 0 0 {name=l91 lab=tail3}
C {lab_pin.sym} 20 1200 0 0 {name=l92 lab=vss}
T {stage 2 input, CM ~0.93 V} -60 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=M2C l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l93 lab=rb}
C {lab_pin.sym} 480 1200 0 0 {name=l94 lab=pb}
C {lab_pin.sym} 520 1230 0 0 {name=l95 lab=tail3}
C {lab_pin.sym} 520 1200 0 0 {name=l96 lab=vss}
T {stage 2 input} 440 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 1200 0 0 {name=RC model=rppd w=0.5e-6 l=3.75e-6 body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1000 1230 0 0 {name=l98 lab=ra}
T {load 2 kOhm at 200 uA tails} 940 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 1200 0 0 {name=RD model=rppd w=0.5e-6 l=3.75e-6 body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1500 1230 0 0 {name=l100 lab=rb}
T {load 2 kOhm at 200 uA tails} 1440 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MT4 l=1u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l101 lab=tail4}
C {lab_pin.sym} 1980 1200 0 0 {name=l102 lab=vbg}
C {lab_pin.sym} 2020 1230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=l104 lab=vss}
T {stage 3 tail 200 uA} 1940 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1200 0 0 {name=M1D l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 0 {name=l105 lab=sa}
C {lab_pin.sym} 2480 1200 0 0 {name=l106 lab=rb}
C {lab_pin.sym} 2520 1230 0 0 {name=l107 lab=tail4}
C {lab_pin.sym} 2520 1200 0 0 {name=l108 lab=vss}
T {stage 3 input, CM ~0.97 V} 2440 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M2D l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l109 lab=sb}
C {lab_pin.sym} -20 1500 0 0 {name=l110 lab=ra}
C {lab_pin.sym} 20 1530 0 0 {name=l111 lab=tail4}
C {lab_pin.sym} 20 1500 0 0 {name=l112 lab=vss}
T {stage 3 input} -60 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 500 1500 0 0 {name=RE model=rppd w=0.5e-6 l=3.75e-6 body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1470 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 500 1530 0 0 {name=l114 lab=sa}
T {load 2 kOhm at 200 uA tails} 440 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 1500 0 0 {name=RF model=rppd w=0.5e-6 l=3.75e-6 body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1470 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1000 1530 0 0 {name=l116 lab=sb}
T {load 2 kOhm at 200 uA tails} 940 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=MT2 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l117 lab=tail2}
C {lab_pin.sym} 1480 1500 0 0 {name=l118 lab=vbg}
C {lab_pin.sym} 1520 1530 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1520 1500 0 0 {name=l120 lab=vss}
T {stage 3 tail 80 uA: slews cd fast} 1440 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=M1B l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l121 lab=qa}
C {lab_pin.sym} 1980 1500 0 0 {name=l122 lab=sb}
C {lab_pin.sym} 2020 1530 0 0 {name=l123 lab=tail2}
C {lab_pin.sym} 2020 1500 0 0 {name=l124 lab=vss}
T {stage 4 input, CM ~1 V} 1940 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1500 0 0 {name=M2B l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1470 0 0 {name=l125 lab=cd}
C {lab_pin.sym} 2480 1500 0 0 {name=l126 lab=sa}
C {lab_pin.sym} 2520 1530 0 0 {name=l127 lab=tail2}
C {lab_pin.sym} 2520 1500 0 0 {name=l128 lab=vss}
T {stage 4 input} 2440 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l129 lab=qa}
C {lab_pin.sym} -20 1800 0 0 {name=l130 lab=qa}
C {lab_pin.sym} 20 1770 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l132 lab=vdd}
T {mirror diode} -60 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1800 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1830 0 0 {name=l133 lab=cd}
C {lab_pin.sym} 480 1800 0 0 {name=l134 lab=qa}
C {lab_pin.sym} 520 1770 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 520 1800 0 0 {name=l136 lab=vdd}
T {mirror output} 440 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1800 0 0 {name=MPA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1830 0 0 {name=l137 lab=qa}
C {lab_pin.sym} 980 1800 0 0 {name=l138 lab=en}
C {lab_pin.sym} 1020 1770 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1020 1800 0 0 {name=l140 lab=vdd}
T {en low: park qa at vdd, M6 off} 940 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1800 0 0 {name=MPD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1830 0 0 {name=l141 lab=cd}
C {lab_pin.sym} 1480 1800 0 0 {name=l142 lab=en}
C {lab_pin.sym} 1520 1770 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1520 1800 0 0 {name=l144 lab=vdd}
T {en low: park cd high (M6 is off), the NAND then holds ub high} 1440 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=MI1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l145 lab=ub}
C {lab_pin.sym} 1980 1800 0 0 {name=l146 lab=cd}
C {lab_pin.sym} 2020 1830 0 0 {name=l147 lab=x1}
C {lab_pin.sym} 2020 1800 0 0 {name=l148 lab=vss}
T {NAND(cd, en): restores cd to full swing; 2 x for the series stack} 1940 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1800 0 0 {name=MI1M l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1770 0 0 {name=l149 lab=x1}
C {lab_pin.sym} 2480 1800 0 0 {name=l150 lab=en}
C {lab_pin.sym} 2520 1830 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 2520 1800 0 0 {name=l152 lab=vss}
T {NAND: en low forces ub high, u and clk low} 2440 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MI1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l153 lab=ub}
C {lab_pin.sym} -20 2100 0 0 {name=l154 lab=cd}
C {lab_pin.sym} 20 2070 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 20 2100 0 0 {name=l156 lab=vdd}
T {NAND PMOS} -60 2145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2100 0 0 {name=MI1Q l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2130 0 0 {name=l157 lab=ub}
C {lab_pin.sym} 480 2100 0 0 {name=l158 lab=en}
C {lab_pin.sym} 520 2070 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 520 2100 0 0 {name=l160 lab=vdd}
T {NAND PMOS on en, static} 440 2145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2100 0 0 {name=MI2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2070 0 0 {name=l161 lab=u}
C {lab_pin.sym} 980 2100 0 0 {name=l162 lab=ub}
C {lab_pin.sym} 1020 2130 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1020 2100 0 0 {name=l164 lab=vss}
T {u drives two bridge gates and the clk buffer} 940 2145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2100 0 0 {name=MI2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2130 0 0 {name=l165 lab=u}
C {lab_pin.sym} 1480 2100 0 0 {name=l166 lab=ub}
C {lab_pin.sym} 1520 2070 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1520 2100 0 0 {name=l168 lab=vdd}
T {inverter PMOS} 1440 2145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2100 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 0 {name=l169 lab=clkb}
C {lab_pin.sym} 1980 2100 0 0 {name=l170 lab=u}
C {lab_pin.sym} 2020 2130 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 2020 2100 0 0 {name=l172 lab=vss}
T {clk buffer stage 1} 1940 2145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 2100 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 2130 0 0 {name=l173 lab=clkb}
C {lab_pin.sym} 2480 2100 0 0 {name=l174 lab=u}
C {lab_pin.sym} 2520 2070 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 2520 2100 0 0 {name=l176 lab=vdd}
T {clk buffer stage 1} 2440 2145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MI4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l177 lab=clk}
C {lab_pin.sym} -20 2400 0 0 {name=l178 lab=clkb}
C {lab_pin.sym} 20 2430 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l180 lab=vss}
T {clk driver: ~20 fF of counter input and wire} -60 2445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2400 0 0 {name=MI4P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2430 0 0 {name=l181 lab=clk}
C {lab_pin.sym} 480 2400 0 0 {name=l182 lab=clkb}
C {lab_pin.sym} 520 2370 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 520 2400 0 0 {name=l184 lab=vdd}
T {clk driver} 440 2445 0 0 0.15 0.15 {}
T {Kelvin sense (RV6): the comparator reads the port itself through current-free switches, not outp/outn behind the
current-carrying joins (xtgp/xtgn, ~320 ohm): sensing behind them read the port capacitance in N1 4 % low against N0 1 %,
so that r_count came out 11 % over-cancelled at tt. Behind a current-free switch the error is a common scale factor.} -400 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=MKNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l1001 lab=senp}
C {lab_pin.sym} -20 2700 0 0 {name=l1002 lab=en}
C {lab_pin.sym} 20 2730 0 0 {name=l1003 lab=cinp}
C {lab_pin.sym} 20 2700 0 0 {name=l1004 lab=vss}
T {sense join, NMOS (carries only the preamp gate current)} -60 2745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2700 0 0 {name=MKPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2730 0 0 {name=l1005 lab=cinp}
C {lab_pin.sym} 480 2700 0 0 {name=l1006 lab=enb}
C {lab_pin.sym} 520 2670 0 0 {name=l1007 lab=senp}
C {lab_pin.sym} 520 2700 0 0 {name=l1008 lab=vdd}
T {sense join, PMOS: one tgate unit, ~2.4 fF off on the port pin} 440 2745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2700 0 0 {name=MKNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2670 0 0 {name=l1009 lab=senn}
C {lab_pin.sym} 980 2700 0 0 {name=l1010 lab=en}
C {lab_pin.sym} 1020 2730 0 0 {name=l1011 lab=cinn}
C {lab_pin.sym} 1020 2700 0 0 {name=l1012 lab=vss}
T {sense join, NMOS} 940 2745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2700 0 0 {name=MKPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2730 0 0 {name=l1013 lab=cinn}
C {lab_pin.sym} 1480 2700 0 0 {name=l1014 lab=enb}
C {lab_pin.sym} 1520 2670 0 0 {name=l1015 lab=senn}
C {lab_pin.sym} 1520 2700 0 0 {name=l1016 lab=vdd}
T {sense join, PMOS} 1440 2745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=MFS l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 0 {name=l1201 lab=fa}
C {lab_pin.sym} -20 3900 0 0 {name=l1202 lab=en}
C {lab_pin.sym} 20 3930 0 0 {name=l1203 lab=fb}
C {lab_pin.sym} 20 3900 0 0 {name=l1204 lab=vss}
T {Cosc far-plate switch at ~0 V: full gate drive, ~90 ohm at tt, not moved by the port CM} -60 3945 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 500 3900 0 0 {name=RFA w=0.5e-6 l=67.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 3870 0 0 {name=l1205 lab=fa}
C {lab_pin.sym} 500 3930 0 0 {name=l1206 lab=vss}
T {far plate pull-down, ~180 kOhm (as the test capacitor)} 440 3945 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1000 3900 0 0 {name=RFB w=0.5e-6 l=67.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 3870 0 0 {name=l1207 lab=fb}
C {lab_pin.sym} 1000 3930 0 0 {name=l1208 lab=vss}
T {far plate pull-down} 940 3945 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 4200 0 0 {name=RCA w=0.5e-6 l=18.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4170 0 0 {name=l1301 lab=senp}
C {lab_pin.sym} 0 4230 0 0 {name=l1302 lab=cmo}
T {port CM sense, ~50 kOhm a side: 10 uS differential across the port in every test state alike} -60 4245 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 500 4200 0 0 {name=RCB w=0.5e-6 l=18.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 4170 0 0 {name=l1303 lab=senn}
C {lab_pin.sym} 500 4230 0 0 {name=l1304 lab=cmo}
T {CM sense, second half} 440 4245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4200 0 0 {name=MCA l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 4170 0 0 {name=l1305 lab=vbp}
C {lab_pin.sym} 980 4200 0 0 {name=l1306 lab=vcm}
C {lab_pin.sym} 1020 4230 0 0 {name=l1307 lab=tcm}
C {lab_pin.sym} 1020 4200 0 0 {name=l1308 lab=vss}
T {CM loop (RV6): draws ~15 uA from the MPB diode at balance, less when the port CM rises above vcm,
so the PMOS sources follow: the port CM sits at vcm in N0 and N1 as the CMFB holds it in N2. Loop gain gm x 14 kOhm ~ 4} 940 4245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4200 0 0 {name=MCB l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4170 0 0 {name=l1309 lab=cmd}
C {lab_pin.sym} 1480 4200 0 0 {name=l1310 lab=cmo}
C {lab_pin.sym} 1520 4230 0 0 {name=l1311 lab=tcm}
C {lab_pin.sym} 1520 4200 0 0 {name=l1312 lab=vss}
T {CM loop, sense side: L = 0.5 um for matching (its offset is the N0/N1 CM error); drain on MCD so that its Vds is MCA's (DIBL: 20 mV of offset with the drain at vdd)} 1440 4245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4200 0 0 {name=MCT l=1u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 4170 0 0 {name=l1313 lab=tcm}
C {lab_pin.sym} 1980 4200 0 0 {name=l1314 lab=vbg}
C {lab_pin.sym} 2020 4230 0 0 {name=l1315 lab=vss}
C {lab_pin.sym} 2020 4200 0 0 {name=l1316 lab=vss}
T {CM loop tail 30 uA: 3 units of the vbosc diode; off with en (vbg grounded)} 1940 4245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 4200 0 0 {name=MCD l=1u w=5u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 4230 0 0 {name=l1317 lab=cmd}
C {lab_pin.sym} 2480 4200 0 0 {name=l1318 lab=cmd}
C {lab_pin.sym} 2520 4170 0 0 {name=l1319 lab=vdd}
C {lab_pin.sym} 2520 4200 0 0 {name=l1320 lab=vdd}
T {MCB's load: a PMOS diode at MPB's density (15 uA in 3 units), so MCB's drain sits at vbp as MCA's does} 2440 4245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1400 600 0 0 {name=Cwa model=cparasitic C=9f spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=l901 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1400 630 0 0 {name=l902 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 600 0 0 {name=Cwb model=cparasitic C=9f spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l903 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1500 630 0 0 {name=l904 sig_type=std_logic lab=vss}
T {bottom-plate load of COP and CON on their far plates fa, fb: Metal5 plate 676 um^2 x 7.1 aF/um^2 (the kit's Magic extraction tech, metal5 to substrate) = 4.8 fF, with its fringe and the switch wiring ~9 fF each; with MFS open the port sees it through Cosc (RV9)} 1380 540 0 0 0.15 0.15 {}
