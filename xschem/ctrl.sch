v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=nic_en}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=osc_en}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=test_sel}
C {opin.sym} -400 -340 0 0 {name=p4 lab=nic_on}
C {opin.sym} -400 -320 0 0 {name=p5 lab=osc_on}
C {opin.sym} -400 -300 0 0 {name=p6 lab=osc_onb}
C {opin.sym} -400 -280 0 0 {name=p7 lab=tsw}
C {opin.sym} -400 -260 0 0 {name=p8 lab=tswb}
C {opin.sym} -400 -240 0 0 {name=p9 lab=sv_en}
C {opin.sym} -400 -220 0 0 {name=p10 lab=sv_hold}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=I1P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l1 lab=neb}
C {lab_pin.sym} 580 0 0 0 {name=l2 lab=nic_en}
C {lab_pin.sym} 620 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l4 lab=vdd}
T {pin buffers: unit inverters (pins come through a real source)} 660 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 0 0 0 {name=I1N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -30 0 0 {name=l5 lab=neb}
C {lab_pin.sym} 830 0 0 0 {name=l6 lab=nic_en}
C {lab_pin.sym} 870 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 870 0 0 0 {name=l8 lab=vss}
T {} 910 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=I2P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l9 lab=ne}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=neb}
C {lab_pin.sym} 1220 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=vdd}
T {inverter, unit size} 1260 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 0 0 0 {name=I2N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 -30 0 0 {name=l13 lab=ne}
C {lab_pin.sym} 1430 0 0 0 {name=l14 lab=neb}
C {lab_pin.sym} 1470 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1470 0 0 0 {name=l16 lab=vss}
T {} 1510 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=I3P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l17 lab=oeb}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=osc_en}
C {lab_pin.sym} 1820 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l20 lab=vdd}
T {G0: oeb = !(osc_en & w): osc_en gated by the settle (w low holds the oscillator off)} 1860 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 0 0 0 {name=I3N w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 -30 0 0 {name=l21 lab=oeb}
C {lab_pin.sym} 2030 0 0 0 {name=l22 lab=osc_en}
C {lab_pin.sym} 2070 30 0 0 {name=l23 lab=g0_x}
C {lab_pin.sym} 2070 0 0 0 {name=l24 lab=vss}
T {} 2110 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=I4P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l25 lab=of}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=oeb}
C {lab_pin.sym} 2420 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=vdd}
T {inverter, unit size} 2460 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 0 0 0 {name=I4N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2670 -30 0 0 {name=l29 lab=of}
C {lab_pin.sym} 2630 0 0 0 {name=l30 lab=oeb}
C {lab_pin.sym} 2670 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2670 0 0 0 {name=l32 lab=vss}
T {} 2710 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=I5P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l33 lab=teb}
C {lab_pin.sym} 2980 0 0 0 {name=l34 lab=test_sel}
C {lab_pin.sym} 3020 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 3020 0 0 0 {name=l36 lab=vdd}
T {inverter, unit size} 3060 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 0 0 0 {name=I5N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 -30 0 0 {name=l37 lab=teb}
C {lab_pin.sym} 3230 0 0 0 {name=l38 lab=test_sel}
C {lab_pin.sym} 3270 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 3270 0 0 0 {name=l40 lab=vss}
T {} 3310 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=I6P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 0 {name=l41 lab=tf}
C {lab_pin.sym} -20 250 0 0 {name=l42 lab=teb}
C {lab_pin.sym} 20 220 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l44 lab=vdd}
T {inverter, unit size} 60 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 250 0 0 {name=I6N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 220 0 0 {name=l45 lab=tf}
C {lab_pin.sym} 230 250 0 0 {name=l46 lab=teb}
C {lab_pin.sym} 270 280 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 270 250 0 0 {name=l48 lab=vss}
T {} 310 290 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 600 250 0 0 {name=RDT model=rhigh w=0.5e-6 l=68e-6 body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 220 0 0 {name=l49 lab=tf}
C {lab_pin.sym} 600 280 0 0 {name=l50 lab=trc}
T {RDT 200k rhigh (68 um): with CDT tau = 60 ns, ~40 ns to the inverter threshold at tt} 620 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 250 0 0 {name=CDT model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 220 0 0 {name=l51 lab=trc}
C {lab_pin.sym} 900 280 0 0 {name=l52 lab=vss}
T {CDT 300 fF cmim: the delay capacitor} 920 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=I7P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 280 0 0 {name=l53 lab=tdb}
C {lab_pin.sym} 1180 250 0 0 {name=l54 lab=trc}
C {lab_pin.sym} 1220 220 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1220 250 0 0 {name=l56 lab=vdd}
T {squares the RC ramp (slow input: unit size keeps the crowbar current small)} 1260 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 250 0 0 {name=I7N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 220 0 0 {name=l57 lab=tdb}
C {lab_pin.sym} 1430 250 0 0 {name=l58 lab=trc}
C {lab_pin.sym} 1470 280 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1470 250 0 0 {name=l60 lab=vss}
T {} 1510 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 250 0 0 {name=I8P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 280 0 0 {name=l61 lab=td}
C {lab_pin.sym} 1780 250 0 0 {name=l62 lab=tdb}
C {lab_pin.sym} 1820 220 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1820 250 0 0 {name=l64 lab=vdd}
T {inverter, unit size} 1860 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 250 0 0 {name=I8N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 220 0 0 {name=l65 lab=td}
C {lab_pin.sym} 2030 250 0 0 {name=l66 lab=tdb}
C {lab_pin.sym} 2070 280 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2070 250 0 0 {name=l68 lab=vss}
T {} 2110 290 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2400 250 0 0 {name=RDO model=rhigh w=0.5e-6 l=68e-6 body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 220 0 0 {name=l69 lab=of}
C {lab_pin.sym} 2400 280 0 0 {name=l70 lab=orc}
T {RDO = RDT: delay of osc_en} 2420 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2700 250 0 0 {name=CDO model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 220 0 0 {name=l71 lab=orc}
C {lab_pin.sym} 2700 280 0 0 {name=l72 lab=vss}
T {CDO = CDT} 2720 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 250 0 0 {name=I9P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 280 0 0 {name=l73 lab=odb}
C {lab_pin.sym} 2980 250 0 0 {name=l74 lab=orc}
C {lab_pin.sym} 3020 220 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 3020 250 0 0 {name=l76 lab=vdd}
T {inverter, unit size} 3060 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 250 0 0 {name=I9N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 220 0 0 {name=l77 lab=odb}
C {lab_pin.sym} 3230 250 0 0 {name=l78 lab=orc}
C {lab_pin.sym} 3270 280 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 3270 250 0 0 {name=l80 lab=vss}
T {} 3310 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=I10P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l81 lab=od}
C {lab_pin.sym} -20 500 0 0 {name=l82 lab=odb}
C {lab_pin.sym} 20 470 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 20 500 0 0 {name=l84 lab=vdd}
T {inverter, unit size} 60 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 500 0 0 {name=I10N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 470 0 0 {name=l85 lab=od}
C {lab_pin.sym} 230 500 0 0 {name=l86 lab=odb}
C {lab_pin.sym} 270 530 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 270 500 0 0 {name=l88 lab=vss}
T {} 310 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=G1PA w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 0 {name=l89 lab=g1_x}
C {lab_pin.sym} 580 500 0 0 {name=l90 lab=tf}
C {lab_pin.sym} 620 470 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 620 500 0 0 {name=l92 lab=vdd}
T {G1: tsw = tf | td (closes at once, opens late)} 660 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 500 0 0 {name=G1PB w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 530 0 0 {name=l93 lab=tswi_b}
C {lab_pin.sym} 730 500 0 0 {name=l94 lab=td}
C {lab_pin.sym} 770 470 0 0 {name=l95 lab=g1_x}
C {lab_pin.sym} 770 500 0 0 {name=l96 lab=vdd}
T {} 810 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=G1NA w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l97 lab=tswi_b}
C {lab_pin.sym} 880 500 0 0 {name=l98 lab=tf}
C {lab_pin.sym} 920 530 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 920 500 0 0 {name=l100 lab=vss}
T {} 960 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 500 0 0 {name=G1NB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 470 0 0 {name=l101 lab=tswi_b}
C {lab_pin.sym} 1030 500 0 0 {name=l102 lab=td}
C {lab_pin.sym} 1070 530 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1070 500 0 0 {name=l104 lab=vss}
T {} 1110 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=G2PA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 0 {name=l105 lab=tand_b}
C {lab_pin.sym} 1180 500 0 0 {name=l106 lab=tf}
C {lab_pin.sym} 1220 470 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1220 500 0 0 {name=l108 lab=vdd}
T {G2: tf & td (rises late, falls at once), inverted} 1260 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 500 0 0 {name=G2PB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 530 0 0 {name=l109 lab=tand_b}
C {lab_pin.sym} 1330 500 0 0 {name=l110 lab=td}
C {lab_pin.sym} 1370 470 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1370 500 0 0 {name=l112 lab=vdd}
T {} 1410 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=G2NA w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l113 lab=tand_b}
C {lab_pin.sym} 1480 500 0 0 {name=l114 lab=tf}
C {lab_pin.sym} 1520 530 0 0 {name=l115 lab=g2_x}
C {lab_pin.sym} 1520 500 0 0 {name=l116 lab=vss}
T {} 1560 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 500 0 0 {name=G2NB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 470 0 0 {name=l117 lab=g2_x}
C {lab_pin.sym} 1630 500 0 0 {name=l118 lab=td}
C {lab_pin.sym} 1670 530 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1670 500 0 0 {name=l120 lab=vss}
T {} 1710 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=I11P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 530 0 0 {name=l121 lab=tand}
C {lab_pin.sym} 1780 500 0 0 {name=l122 lab=tand_b}
C {lab_pin.sym} 1820 470 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1820 500 0 0 {name=l124 lab=vdd}
T {inverter, unit size} 1860 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 500 0 0 {name=I11N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 470 0 0 {name=l125 lab=tand}
C {lab_pin.sym} 2030 500 0 0 {name=l126 lab=tand_b}
C {lab_pin.sym} 2070 530 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2070 500 0 0 {name=l128 lab=vss}
T {} 2110 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 500 0 0 {name=G3PA w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 530 0 0 {name=l129 lab=g3_x}
C {lab_pin.sym} 2380 500 0 0 {name=l130 lab=of}
C {lab_pin.sym} 2420 470 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 2420 500 0 0 {name=l132 lab=vdd}
T {G3: sv_hold = of | od (rises at once, falls late), inverted} 2460 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 500 0 0 {name=G3PB w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 530 0 0 {name=l133 lab=hold_b}
C {lab_pin.sym} 2530 500 0 0 {name=l134 lab=od}
C {lab_pin.sym} 2570 470 0 0 {name=l135 lab=g3_x}
C {lab_pin.sym} 2570 500 0 0 {name=l136 lab=vdd}
T {} 2610 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 500 0 0 {name=G3NA w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 470 0 0 {name=l137 lab=hold_b}
C {lab_pin.sym} 2680 500 0 0 {name=l138 lab=of}
C {lab_pin.sym} 2720 530 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 2720 500 0 0 {name=l140 lab=vss}
T {} 2760 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 500 0 0 {name=G3NB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 470 0 0 {name=l141 lab=hold_b}
C {lab_pin.sym} 2830 500 0 0 {name=l142 lab=od}
C {lab_pin.sym} 2870 530 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2870 500 0 0 {name=l144 lab=vss}
T {} 2910 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 500 0 0 {name=G4PA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 530 0 0 {name=l145 lab=oon_b}
C {lab_pin.sym} 2980 500 0 0 {name=l146 lab=of}
C {lab_pin.sym} 3020 470 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 3020 500 0 0 {name=l148 lab=vdd}
T {G4: osc_on = of & od (rises late, falls at once), inverted} 3060 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 500 0 0 {name=G4PB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3170 530 0 0 {name=l149 lab=oon_b}
C {lab_pin.sym} 3130 500 0 0 {name=l150 lab=od}
C {lab_pin.sym} 3170 470 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 3170 500 0 0 {name=l152 lab=vdd}
T {} 3210 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 500 0 0 {name=G4NA w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 470 0 0 {name=l153 lab=oon_b}
C {lab_pin.sym} 3280 500 0 0 {name=l154 lab=of}
C {lab_pin.sym} 3320 530 0 0 {name=l155 lab=g4_x}
C {lab_pin.sym} 3320 500 0 0 {name=l156 lab=vss}
T {} 3360 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 500 0 0 {name=G4NB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3470 470 0 0 {name=l157 lab=g4_x}
C {lab_pin.sym} 3430 500 0 0 {name=l158 lab=od}
C {lab_pin.sym} 3470 530 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 3470 500 0 0 {name=l160 lab=vss}
T {} 3510 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=I12P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 780 0 0 {name=l161 lab=oon}
C {lab_pin.sym} -20 750 0 0 {name=l162 lab=oon_b}
C {lab_pin.sym} 20 720 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 20 750 0 0 {name=l164 lab=vdd}
T {inverter, unit size} 60 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 750 0 0 {name=I12N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 720 0 0 {name=l165 lab=oon}
C {lab_pin.sym} 230 750 0 0 {name=l166 lab=oon_b}
C {lab_pin.sym} 270 780 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 270 750 0 0 {name=l168 lab=vss}
T {} 310 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 750 0 0 {name=I13P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 780 0 0 {name=l169 lab=hold_i}
C {lab_pin.sym} 580 750 0 0 {name=l170 lab=hold_b}
C {lab_pin.sym} 620 720 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 620 750 0 0 {name=l172 lab=vdd}
T {inverter, unit size} 660 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 750 0 0 {name=I13N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 720 0 0 {name=l173 lab=hold_i}
C {lab_pin.sym} 830 750 0 0 {name=l174 lab=hold_b}
C {lab_pin.sym} 870 780 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 870 750 0 0 {name=l176 lab=vss}
T {} 910 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=G5PA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 780 0 0 {name=l177 lab=nterm}
C {lab_pin.sym} 1180 750 0 0 {name=l178 lab=tand_b}
C {lab_pin.sym} 1220 720 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1220 750 0 0 {name=l180 lab=vdd}
T {G5: nterm = tand | !(of | od)} 1260 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 750 0 0 {name=G5PB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 780 0 0 {name=l181 lab=nterm}
C {lab_pin.sym} 1330 750 0 0 {name=l182 lab=hold_i}
C {lab_pin.sym} 1370 720 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 1370 750 0 0 {name=l184 lab=vdd}
T {} 1410 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 750 0 0 {name=G5NA w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 720 0 0 {name=l185 lab=nterm}
C {lab_pin.sym} 1480 750 0 0 {name=l186 lab=tand_b}
C {lab_pin.sym} 1520 780 0 0 {name=l187 lab=g5_x}
C {lab_pin.sym} 1520 750 0 0 {name=l188 lab=vss}
T {} 1560 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 750 0 0 {name=G5NB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 720 0 0 {name=l189 lab=g5_x}
C {lab_pin.sym} 1630 750 0 0 {name=l190 lab=hold_i}
C {lab_pin.sym} 1670 780 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1670 750 0 0 {name=l192 lab=vss}
T {} 1710 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 750 0 0 {name=G6PA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 780 0 0 {name=l193 lab=non_b}
C {lab_pin.sym} 1780 750 0 0 {name=l194 lab=ne}
C {lab_pin.sym} 1820 720 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 1820 750 0 0 {name=l196 lab=vdd}
T {G6: nic_on = ne & nterm, inverted} 1860 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 750 0 0 {name=G6PB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 780 0 0 {name=l197 lab=non_b}
C {lab_pin.sym} 1930 750 0 0 {name=l198 lab=nterm}
C {lab_pin.sym} 1970 720 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 1970 750 0 0 {name=l200 lab=vdd}
T {} 2010 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 750 0 0 {name=G6NA w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 720 0 0 {name=l201 lab=non_b}
C {lab_pin.sym} 2080 750 0 0 {name=l202 lab=ne}
C {lab_pin.sym} 2120 780 0 0 {name=l203 lab=g6_x}
C {lab_pin.sym} 2120 750 0 0 {name=l204 lab=vss}
T {} 2160 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 750 0 0 {name=G6NB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 720 0 0 {name=l205 lab=g6_x}
C {lab_pin.sym} 2230 750 0 0 {name=l206 lab=nterm}
C {lab_pin.sym} 2270 780 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 2270 750 0 0 {name=l208 lab=vss}
T {} 2310 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 750 0 0 {name=I14P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 780 0 0 {name=l209 lab=non}
C {lab_pin.sym} 2380 750 0 0 {name=l210 lab=non_b}
C {lab_pin.sym} 2420 720 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 2420 750 0 0 {name=l212 lab=vdd}
T {inverter, unit size} 2460 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 750 0 0 {name=I14N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2670 720 0 0 {name=l213 lab=non}
C {lab_pin.sym} 2630 750 0 0 {name=l214 lab=non_b}
C {lab_pin.sym} 2670 780 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 2670 750 0 0 {name=l216 lab=vss}
T {} 2710 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 750 0 0 {name=G7PA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 780 0 0 {name=l217 lab=sven_b}
C {lab_pin.sym} 2980 750 0 0 {name=l218 lab=non}
C {lab_pin.sym} 3020 720 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 3020 750 0 0 {name=l220 lab=vdd}
T {G7: sv_en = nic_on & (tf & td), inverted} 3060 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 750 0 0 {name=G7PB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3170 780 0 0 {name=l221 lab=sven_b}
C {lab_pin.sym} 3130 750 0 0 {name=l222 lab=tand}
C {lab_pin.sym} 3170 720 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 3170 750 0 0 {name=l224 lab=vdd}
T {} 3210 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 750 0 0 {name=G7NA w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 720 0 0 {name=l225 lab=sven_b}
C {lab_pin.sym} 3280 750 0 0 {name=l226 lab=non}
C {lab_pin.sym} 3320 780 0 0 {name=l227 lab=g7_x}
C {lab_pin.sym} 3320 750 0 0 {name=l228 lab=vss}
T {} 3360 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 750 0 0 {name=G7NB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3470 720 0 0 {name=l229 lab=g7_x}
C {lab_pin.sym} 3430 750 0 0 {name=l230 lab=tand}
C {lab_pin.sym} 3470 780 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 3470 750 0 0 {name=l232 lab=vss}
T {} 3510 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=D1P w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l233 lab=nic_on}
C {lab_pin.sym} -20 1000 0 0 {name=l234 lab=non_b}
C {lab_pin.sym} 20 970 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l236 lab=vdd}
T {drivers: 2u/4u for ~0.3 ns edges into the assumed 300 fF} 60 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1000 0 0 {name=D1N w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 970 0 0 {name=l237 lab=nic_on}
C {lab_pin.sym} 230 1000 0 0 {name=l238 lab=non_b}
C {lab_pin.sym} 270 1030 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 270 1000 0 0 {name=l240 lab=vss}
T {} 310 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=D2P w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=l241 lab=osc_on}
C {lab_pin.sym} 580 1000 0 0 {name=l242 lab=oon_b}
C {lab_pin.sym} 620 970 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 620 1000 0 0 {name=l244 lab=vdd}
T {} 660 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1000 0 0 {name=D2N w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 970 0 0 {name=l245 lab=osc_on}
C {lab_pin.sym} 830 1000 0 0 {name=l246 lab=oon_b}
C {lab_pin.sym} 870 1030 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 870 1000 0 0 {name=l248 lab=vss}
T {} 910 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=D3P w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l249 lab=osc_onb}
C {lab_pin.sym} 1180 1000 0 0 {name=l250 lab=oon}
C {lab_pin.sym} 1220 970 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 1220 1000 0 0 {name=l252 lab=vdd}
T {} 1260 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 1000 0 0 {name=D3N w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 970 0 0 {name=l253 lab=osc_onb}
C {lab_pin.sym} 1430 1000 0 0 {name=l254 lab=oon}
C {lab_pin.sym} 1470 1030 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 1470 1000 0 0 {name=l256 lab=vss}
T {} 1510 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=D4P w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 0 {name=l257 lab=tsw}
C {lab_pin.sym} 1780 1000 0 0 {name=l258 lab=tswi_b}
C {lab_pin.sym} 1820 970 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 1820 1000 0 0 {name=l260 lab=vdd}
T {} 1860 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 1000 0 0 {name=D4N w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 970 0 0 {name=l261 lab=tsw}
C {lab_pin.sym} 2030 1000 0 0 {name=l262 lab=tswi_b}
C {lab_pin.sym} 2070 1030 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 2070 1000 0 0 {name=l264 lab=vss}
T {} 2110 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1000 0 0 {name=I15P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1030 0 0 {name=l265 lab=tswi}
C {lab_pin.sym} 2380 1000 0 0 {name=l266 lab=tswi_b}
C {lab_pin.sym} 2420 970 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 2420 1000 0 0 {name=l268 lab=vdd}
T {inverter, unit size} 2460 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 1000 0 0 {name=I15N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2670 970 0 0 {name=l269 lab=tswi}
C {lab_pin.sym} 2630 1000 0 0 {name=l270 lab=tswi_b}
C {lab_pin.sym} 2670 1030 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 2670 1000 0 0 {name=l272 lab=vss}
T {} 2710 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1000 0 0 {name=D5P w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1030 0 0 {name=l273 lab=tswb}
C {lab_pin.sym} 2980 1000 0 0 {name=l274 lab=tswi}
C {lab_pin.sym} 3020 970 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 3020 1000 0 0 {name=l276 lab=vdd}
T {} 3060 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 1000 0 0 {name=D5N w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 970 0 0 {name=l277 lab=tswb}
C {lab_pin.sym} 3230 1000 0 0 {name=l278 lab=tswi}
C {lab_pin.sym} 3270 1030 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 3270 1000 0 0 {name=l280 lab=vss}
T {} 3310 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=D6P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1280 0 0 {name=l281 lab=sv_en}
C {lab_pin.sym} -20 1250 0 0 {name=l282 lab=sven_b}
C {lab_pin.sym} 20 1220 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 20 1250 0 0 {name=l284 lab=vdd}
T {sv_en, sv_hold drive the servo only (50 fF): unit size} 60 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1250 0 0 {name=D6N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1220 0 0 {name=l285 lab=sv_en}
C {lab_pin.sym} 230 1250 0 0 {name=l286 lab=sven_b}
C {lab_pin.sym} 270 1280 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 270 1250 0 0 {name=l288 lab=vss}
T {} 310 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1250 0 0 {name=D7P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1280 0 0 {name=l289 lab=sv_hold}
C {lab_pin.sym} 580 1250 0 0 {name=l290 lab=hold_b}
C {lab_pin.sym} 620 1220 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 620 1250 0 0 {name=l292 lab=vdd}
T {inverter, unit size} 660 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1250 0 0 {name=D7N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 1220 0 0 {name=l293 lab=sv_hold}
C {lab_pin.sym} 830 1250 0 0 {name=l294 lab=hold_b}
C {lab_pin.sym} 870 1280 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 870 1250 0 0 {name=l296 lab=vss}
T {} 910 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1550 0 0 {name=CW0 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 1520 0 0 {name=l297 lab=nic_on}
C {lab_pin.sym} 1200 1580 0 0 {name=l298 lab=vss}
T {wire estimate} 1220 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1550 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 1520 0 0 {name=l299 lab=osc_on}
C {lab_pin.sym} 1300 1580 0 0 {name=l300 lab=vss}
T {} 1320 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1550 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 1520 0 0 {name=l301 lab=osc_onb}
C {lab_pin.sym} 1400 1580 0 0 {name=l302 lab=vss}
T {} 1420 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1550 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 1520 0 0 {name=l303 lab=tsw}
C {lab_pin.sym} 1500 1580 0 0 {name=l304 lab=vss}
T {} 1520 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1550 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 1520 0 0 {name=l305 lab=tswb}
C {lab_pin.sym} 1600 1580 0 0 {name=l306 lab=vss}
T {} 1620 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2300 0 0 {name=I3PB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2330 0 0 {name=l1001 lab=oeb}
C {lab_pin.sym} 2380 2300 0 0 {name=l1002 lab=w}
C {lab_pin.sym} 2420 2270 0 0 {name=l1003 lab=vdd}
C {lab_pin.sym} 2420 2300 0 0 {name=l1004 lab=vdd}
T {G0, second input} 2460 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 2300 0 0 {name=I3NB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2670 2270 0 0 {name=l1005 lab=g0_x}
C {lab_pin.sym} 2630 2300 0 0 {name=l1006 lab=w}
C {lab_pin.sym} 2670 2330 0 0 {name=l1007 lab=vss}
C {lab_pin.sym} 2670 2300 0 0 {name=l1008 lab=vss}
T {} 2710 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 1800 0 0 {name=RST model=rhigh w=0.5e-6 l=184e-6 body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l1009 lab=sv_en}
C {lab_pin.sym} 0 1830 0 0 {name=l1010 lab=src}
T {RST ~0.54 MOhm (rhigh 0.5 x 184 um, folded, b=0 in the model: b=40 read as 40 bends multiplied R about 80 times) with CST 2.5 pF: rdy_b falls 1.02 us after sv_en rises at tt (0.75 ff_cold, 1.23 ss_hot, 1.59 ss_cold). The servo (UGF 0.59 to 1.43 MHz) brings a 50 uA mismatch difference below 10 mV at the port, NIC start included, in 0.33 us (tt), 0.20 (ff_cold), 0.59 (ss_hot), 0.51 (ss_cold) from parked: at least 2.1x margin (ss_hot); the record make testmode-mc checks the settle with mismatch} 20 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 1800 0 0 {name=CST model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1770 0 0 {name=l1011 lab=src}
C {lab_pin.sym} 300 1830 0 0 {name=l1012 lab=vss}
T {CST 2.5 pF (41x41 um)} 320 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MRS w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l1013 lab=src}
C {lab_pin.sym} 580 1800 0 0 {name=l1014 lab=sven_b}
C {lab_pin.sym} 620 1830 0 0 {name=l1015 lab=vss}
C {lab_pin.sym} 620 1800 0 0 {name=l1016 lab=vss}
T {MRS: empties CST within ns whenever sv_en is low, so every entry into a servo state times a whole settle} 660 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1800 0 0 {name=I16P w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1830 0 0 {name=l1017 lab=rsb}
C {lab_pin.sym} 880 1800 0 0 {name=l1018 lab=src}
C {lab_pin.sym} 920 1770 0 0 {name=l1019 lab=vdd}
C {lab_pin.sym} 920 1800 0 0 {name=l1020 lab=vdd}
T {I16: first inverter after the slow ramp (minimum L: an L 2u inverter here left the operating point unsolved in some runs)} 960 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 1800 0 0 {name=I16N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 1770 0 0 {name=l1021 lab=rsb}
C {lab_pin.sym} 1130 1800 0 0 {name=l1022 lab=src}
C {lab_pin.sym} 1170 1830 0 0 {name=l1023 lab=vss}
C {lab_pin.sym} 1170 1800 0 0 {name=l1024 lab=vss}
T {} 1210 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1800 0 0 {name=I17P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1830 0 0 {name=l1025 lab=rsx}
C {lab_pin.sym} 1380 1800 0 0 {name=l1026 lab=rsb}
C {lab_pin.sym} 1420 1770 0 0 {name=l1027 lab=vdd}
C {lab_pin.sym} 1420 1800 0 0 {name=l1028 lab=vdd}
T {inverter, unit size} 1460 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 1800 0 0 {name=I17N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 1770 0 0 {name=l1029 lab=rsx}
C {lab_pin.sym} 1630 1800 0 0 {name=l1030 lab=rsb}
C {lab_pin.sym} 1670 1830 0 0 {name=l1031 lab=vss}
C {lab_pin.sym} 1670 1800 0 0 {name=l1032 lab=vss}
T {} 1710 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1800 0 0 {name=I18P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1830 0 0 {name=l1033 lab=rdy_b}
C {lab_pin.sym} 1880 1800 0 0 {name=l1034 lab=rsx}
C {lab_pin.sym} 1920 1770 0 0 {name=l1035 lab=vdd}
C {lab_pin.sym} 1920 1800 0 0 {name=l1036 lab=vdd}
T {inverter, unit size: rdy_b low once the servo has run a settle time} 1960 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 1800 0 0 {name=I18N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 1770 0 0 {name=l1037 lab=rdy_b}
C {lab_pin.sym} 2130 1800 0 0 {name=l1038 lab=rsx}
C {lab_pin.sym} 2170 1830 0 0 {name=l1039 lab=vss}
C {lab_pin.sym} 2170 1800 0 0 {name=l1040 lab=vss}
T {} 2210 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2050 0 0 {name=G8PA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2080 0 0 {name=l1041 lab=w}
C {lab_pin.sym} -20 2050 0 0 {name=l1042 lab=ne}
C {lab_pin.sym} 20 2020 0 0 {name=l1043 lab=vdd}
C {lab_pin.sym} 20 2050 0 0 {name=l1044 lab=vdd}
T {G8: w = !(ne & tf & rdy_b): low while the pins ask for the NIC with C_test and the servo has not run a settle time} 60 2090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 2050 0 0 {name=G8PB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 2080 0 0 {name=l1045 lab=w}
C {lab_pin.sym} 230 2050 0 0 {name=l1046 lab=tf}
C {lab_pin.sym} 270 2020 0 0 {name=l1047 lab=vdd}
C {lab_pin.sym} 270 2050 0 0 {name=l1048 lab=vdd}
T {} 310 2090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2050 0 0 {name=G8PC w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2080 0 0 {name=l1049 lab=w}
C {lab_pin.sym} 480 2050 0 0 {name=l1050 lab=rdy_b}
C {lab_pin.sym} 520 2020 0 0 {name=l1051 lab=vdd}
C {lab_pin.sym} 520 2050 0 0 {name=l1052 lab=vdd}
T {} 560 2090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 2050 0 0 {name=G8NA w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 2020 0 0 {name=l1053 lab=w}
C {lab_pin.sym} 730 2050 0 0 {name=l1054 lab=ne}
C {lab_pin.sym} 770 2080 0 0 {name=l1055 lab=g8_x}
C {lab_pin.sym} 770 2050 0 0 {name=l1056 lab=vss}
T {} 810 2090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2050 0 0 {name=G8NB w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2020 0 0 {name=l1057 lab=g8_x}
C {lab_pin.sym} 980 2050 0 0 {name=l1058 lab=tf}
C {lab_pin.sym} 1020 2080 0 0 {name=l1059 lab=g8_y}
C {lab_pin.sym} 1020 2050 0 0 {name=l1060 lab=vss}
T {} 1060 2090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 2050 0 0 {name=G8NC w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 2020 0 0 {name=l1061 lab=g8_y}
C {lab_pin.sym} 1230 2050 0 0 {name=l1062 lab=rdy_b}
C {lab_pin.sym} 1270 2080 0 0 {name=l1063 lab=vss}
C {lab_pin.sym} 1270 2050 0 0 {name=l1064 lab=vss}
T {} 1310 2090 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1700 2050 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1700 2020 0 0 {name=l1065 lab=src}
C {lab_pin.sym} 1700 2080 0 0 {name=l1066 lab=vss}
T {wire estimate} 1720 2090 0 0 0.15 0.15 {}
T {ctrl: static CMOS decode of the test pins (Vescel). Ports: nic_en osc_en test_sel nic_on osc_on osc_onb tsw tswb sv_en sv_hold vdd vss.
nic_on = nic_en & (test_sel | !osc_en); osc_on = osc_en; tsw = test_sel (C_test far-plate switch); sv_en = nic_on & test_sel; sv_hold = osc_en.
Ordering (DR9): each of test_sel and osc_en is split into a fast copy (tf, of) and a copy delayed by a kit RC (rhigh 200k x cmim 300 fF,
~40 ns at tt) and an inverter pair (td, od). tsw = tf | td closes at once and opens late; the test_sel term of nic_on, tf & td, rises late
and falls at once, so nic_on falls before tsw opens and rises after it closes. sv_hold = of | od rises at once and falls late; osc_on =
of & od rises late and falls at once: the servo holds before the oscillator starts and runs again only after it stops; the !osc_en term
of nic_on uses of | od, so in (1,0,0) <-> (1,1,0) nic_on falls before osc_on rises and rises after it falls.
Settle (RV7): the servo must null the port before it is held. A timer (RST 0.54 MOhm, CST 2.5 pF, emptied by MRS while sv_en is low)
makes rdy_b fall about 1 us (tt; 0.75 to 1.6 us over the corners) after sv_en rises. G0/G8 gate the osc_en pin: of = osc_en & !(ne & tf & rdy_b), so while the pins
ask for the NIC with C_test and the servo has not run a whole settle (N2 entered from N1, N0, normal mode, or a short (1,0,1)),
the oscillator stays off and sv_hold low; when rdy_b falls, sv_hold rises at once and osc_on ~40 ns later. N2 entered from a
settled (1,0,1) starts at once, as before. Leaving, tf and ne fall before sv_en (and so rdy_b) moves: no glitch on of.
Loads assumed: tsw, tswb, osc_on, osc_onb, nic_on 300 fF each (switch gates, the bias and CMFB enables, wire); sv_en, sv_hold 50 fF
(the servo's inverters and switches). Output drivers NMOS 2u / PMOS 4u: ~0.3 ns edges into 300 fF at tt.} -400 -700 0 0 0.3 0.3 {}
