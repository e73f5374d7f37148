v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: cascoded-mirror bias tree from the bench reference iref (50 uA into the pin). Unit: 10 uA in sg13_lv_nmos 2u/1u (vbosc, vbsv, vbota) or sg13_lv_pmos 4u/1u.} -400 -900 0 0 0.2 0.2 {}
T {en low turns off the NIC and CMFB biases (vbn, vbc, vgt, vbota to vss; vbp to vdd); vcm and vbosc stay on whenever VDD is. en rising fires the precharge one-shot (preb low ~0.3 us).} -400 -870 0 0 0.2 0.2 {}
C {iopin.sym} -400 -800 0 0 {name=piref lab=iref}
C {iopin.sym} -400 -770 0 0 {name=pen lab=en}
C {iopin.sym} -400 -740 0 0 {name=pvbn lab=vbn}
C {iopin.sym} -400 -710 0 0 {name=pvbc lab=vbc}
C {iopin.sym} -400 -680 0 0 {name=pvgt lab=vgt}
C {iopin.sym} -400 -650 0 0 {name=pvbp lab=vbp}
C {iopin.sym} -400 -620 0 0 {name=pvbota lab=vbota}
C {iopin.sym} -400 -590 0 0 {name=pvbosc lab=vbosc}
C {iopin.sym} -400 -560 0 0 {name=pvbsv lab=vbsv}
C {iopin.sym} -400 -530 0 0 {name=pvcm lab=vcm}
C {iopin.sym} -400 -500 0 0 {name=pvdd lab=vdd}
C {iopin.sym} -400 -470 0 0 {name=pvss lab=vss}
C {iopin.sym} -400 -440 0 0 {name=ppreb lab=preb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mr l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {master diode: 50 uA, 5 units of 2u/1u (gm/ID ~ 14)} 40 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Mn1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {10 uA into the PMOS master} 340 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=Mpr l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 0 {name=l9 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 280 -300 0 0 {name=l10 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 320 -330 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -300 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {PMOS master diode, 10 uA unit 4u/1u} 340 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=Minvp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l13 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 -300 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -330 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -300 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {en inverter} 40 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=Minvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l17 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 -150 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -120 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -150 0 0 {name=l20 sig_type=std_logic lab=vss}
T {en inverter} 40 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=Mpa l=1u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -470 0 0 {name=l21 sig_type=std_logic lab=pa}
C {lab_pin.sym} 580 -500 0 0 {name=l22 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 620 -530 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -500 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {120 uA (12 units) to the sink reference: the sinks at 2.4 mA (2.6 mA left the sink and its cascode +47 and +50 mV at ss_hot with the 128u pair; at 2.4 mA every stacked device keeps +50 mV at five corners, schematic)} 640 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=Msa l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 -300 0 0 {name=l26 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 -330 0 0 {name=l27 sig_type=std_logic lab=pa}
C {lab_pin.sym} 620 -300 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {switch: off with en low; wide, so that it drops ~10 mV at 100 uA} 640 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=Mcr2 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l29 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 -100 0 0 {name=l30 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 620 -70 0 0 {name=l31 sig_type=std_logic lab=xr2}
C {lab_pin.sym} 620 -100 0 0 {name=l32 sig_type=std_logic lab=vss}
T {sink reference cascode: 12u/0.13u at 120 uA, the cascode's own current density (Mc1: 240u at 2.4 mA)} 640 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=Msr2 l=0.3u w=36u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l33 sig_type=std_logic lab=xr2}
C {lab_pin.sym} 580 100 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 130 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l36 sig_type=std_logic lab=vss}
T {sink reference: two 18u/0.3u fingers of Ms1 (40 fingers): 120 uA x 20 = 2.4 mA a side; low-voltage cascode mirror gives vbn} 640 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=Mda l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l37 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 780 100 0 0 {name=l38 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 130 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l40 sig_type=std_logic lab=vss}
T {pulls vbn to vss with en low: sinks off} 840 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -500 0 0 {name=Mpc l=1u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -470 0 0 {name=l65 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1580 -500 0 0 {name=l66 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1620 -530 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -500 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {50 uA (5 units) for the cascode bias} 1640 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=Msc l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -270 0 0 {name=l69 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1580 -300 0 0 {name=l70 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1620 -330 0 0 {name=l71 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1620 -300 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {switch} 1640 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=Mbc l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l73 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1580 -100 0 0 {name=l74 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1620 -70 0 0 {name=l75 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1620 -100 0 0 {name=l76 sig_type=std_logic lab=vss}
T {vbc = VGS of a cascode-like diode (2u/0.2u at 50 uA) + 50 uA x Rx: the sink's VDS ~0.21 V, its Vdsat + 52 mV at ss_hot} 1640 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=Mdc l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l77 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1780 -100 0 0 {name=l78 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 -70 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -100 0 0 {name=l80 sig_type=std_logic lab=vss}
T {pulls vbc to vss with en low} 1840 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -500 0 0 {name=Mpd l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -470 0 0 {name=l81 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2080 -500 0 0 {name=l82 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 2120 -530 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -500 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {10 uA for the CMFB OTA tail bias} 2140 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=Msd l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -270 0 0 {name=l85 sig_type=std_logic lab=vbota}
C {lab_pin.sym} 2080 -300 0 0 {name=l86 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2120 -330 0 0 {name=l87 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2120 -300 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {switch} 2140 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -100 0 0 {name=Mota l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 0 {name=l89 sig_type=std_logic lab=vbota}
C {lab_pin.sym} 2080 -100 0 0 {name=l90 sig_type=std_logic lab=vbota}
C {lab_pin.sym} 2120 -70 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -100 0 0 {name=l92 sig_type=std_logic lab=vss}
T {vbota unit diode 2u/1u at 10 uA} 2140 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -100 0 0 {name=Mdd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -130 0 0 {name=l93 sig_type=std_logic lab=vbota}
C {lab_pin.sym} 2280 -100 0 0 {name=l94 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2320 -70 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 -100 0 0 {name=l96 sig_type=std_logic lab=vss}
T {pulls vbota to vss with en low: OTA off} 2340 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 100 0 0 {name=Mne l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 70 0 0 {name=l97 sig_type=std_logic lab=ne}
C {lab_pin.sym} 2580 100 0 0 {name=l98 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2620 130 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 100 0 0 {name=l100 sig_type=std_logic lab=vss}
T {50 uA (5 units) into the PMOS diode that sets M5a/M6a} 2640 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -100 0 0 {name=Mse l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 0 {name=l101 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2580 -100 0 0 {name=l102 sig_type=std_logic lab=en}
C {lab_pin.sym} 2620 -70 0 0 {name=l103 sig_type=std_logic lab=ne}
C {lab_pin.sym} 2620 -100 0 0 {name=l104 sig_type=std_logic lab=vss}
T {switch: off with en low} 2640 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -300 0 0 {name=Mbp l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -270 0 0 {name=l105 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2580 -300 0 0 {name=l106 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2620 -330 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 -300 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {vbp diode: M5a/M6a (148u/0.13u) are 46 x; the CMFB's M5b/M6b add the rest of the 2.4 mA a side} 2640 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -300 0 0 {name=Mue l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -270 0 0 {name=l109 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2880 -300 0 0 {name=l110 sig_type=std_logic lab=en}
C {lab_pin.sym} 2920 -330 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 -300 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {pulls vbp to vdd with en low: sources off} 2940 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -500 0 0 {name=Mpf l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -470 0 0 {name=l113 sig_type=std_logic lab=vbosc}
C {lab_pin.sym} 3180 -500 0 0 {name=l114 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 3220 -530 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 -500 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {10 uA for the oscillator, always on} 3240 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -100 0 0 {name=Mosc l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -130 0 0 {name=l117 sig_type=std_logic lab=vbosc}
C {lab_pin.sym} 3180 -100 0 0 {name=l118 sig_type=std_logic lab=vbosc}
C {lab_pin.sym} 3220 -70 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 -100 0 0 {name=l120 sig_type=std_logic lab=vss}
T {vbosc unit diode 2u/1u at 10 uA} 3240 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -500 0 0 {name=Mpg l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -470 0 0 {name=l121 sig_type=std_logic lab=pgs}
C {lab_pin.sym} 3480 -500 0 0 {name=l122 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 3520 -530 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 -500 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {10 uA for the servo, off with en low (the servo is used only with the NIC on)} 3540 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -100 0 0 {name=Msv l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -130 0 0 {name=l125 sig_type=std_logic lab=vbsv}
C {lab_pin.sym} 3480 -100 0 0 {name=l126 sig_type=std_logic lab=vbsv}
C {lab_pin.sym} 3520 -70 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 -100 0 0 {name=l128 sig_type=std_logic lab=vss}
T {vbsv unit diode 2u/1u at 10 uA} 3540 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 -250 0 0 {name=Cvcm model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 -280 0 0 {name=l133 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 4000 -220 0 0 {name=l134 sig_type=std_logic lab=vss}
T {600 fF: holds vcm against the keepers' CM current steps} 4020 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4200 -250 0 0 {name=Cw1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4200 -280 0 0 {name=l135 sig_type=std_logic lab=vgt}
C {lab_pin.sym} 4200 -220 0 0 {name=l136 sig_type=std_logic lab=vss}
T {wire-load estimate (vgt)} 4220 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4300 -250 0 0 {name=Cw2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4300 -280 0 0 {name=l137 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4300 -220 0 0 {name=l138 sig_type=std_logic lab=vss}
T {wire-load estimate} 4320 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -300 0 0 {name=Mss l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -270 0 0 {name=l910 sig_type=std_logic lab=vbsv}
C {lab_pin.sym} 3480 -300 0 0 {name=l911 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3520 -330 0 0 {name=l912 sig_type=std_logic lab=pgs}
C {lab_pin.sym} 3520 -300 0 0 {name=l913 sig_type=std_logic lab=vdd}
T {switch: servo bias off with en low, so its trim sources stop in power-down} 3540 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -100 0 0 {name=Mds l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -130 0 0 {name=l914 sig_type=std_logic lab=vbsv}
C {lab_pin.sym} 3680 -100 0 0 {name=l915 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3720 -70 0 0 {name=l916 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720 -100 0 0 {name=l917 sig_type=std_logic lab=vss}
T {pulls vbsv to vss with en low} 3740 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 100 0 0 {name=Rx w=1e-6 l=13.15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 70 0 0 {name=l920 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1600 130 0 0 {name=l921 sig_type=std_logic lab=vss}
T {Rx ~3.9 kOhm: ~0.2 V at 50 uA, splitting the room between the cascode at ss_hot and the sink at ff_hot (+50.3 and +50.2 mV over Vdsat, schematic, 1.08 V)} 1620 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -100 0 0 {name=Mcm l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -130 0 0 {name=l2001 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3780 -100 0 0 {name=l2002 sig_type=std_logic lab=iref}
C {lab_pin.sym} 3820 -70 0 0 {name=l2003 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 -100 0 0 {name=l2004 sig_type=std_logic lab=vss}
T {50 uA (5 units) from the master, always on} 3840 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3800 -400 0 0 {name=Rc w=1e-6 l=20.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 -430 0 0 {name=l2005 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3800 -370 0 0 {name=l2006 sig_type=std_logic lab=vcm}
T {vcm = VDD - 50 uA x Rc (~6.5 kOhm): ~0.33 V below VDD at every supply: with the gates at VDD the whole NIC stack hangs from VDD, the port sitting VSD(M5) below it and VGS1 above sp, so PMOS source and M1 share VGS1, least at ff_hot (ff, 85 C, 1.08 V): there they keep +53 and +54 mV (schematic, 0.36 V gave +68 and +34)} 3820 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=Mgp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -270 0 0 {name=l2010 sig_type=std_logic lab=vgt}
C {lab_pin.sym} 1080 -300 0 0 {name=l2011 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1120 -330 0 0 {name=l2012 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -300 0 0 {name=l2013 sig_type=std_logic lab=vdd}
T {vgt driver: VDD with en high (the NIC gates' DC level through Rb), vss with en low (M1, M2 off, so CL is not across the port); it carries only the gates' leakage} 1140 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=Mgn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 0 {name=l2014 sig_type=std_logic lab=vgt}
C {lab_pin.sym} 1080 -100 0 0 {name=l2015 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1120 -70 0 0 {name=l2016 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -100 0 0 {name=l2017 sig_type=std_logic lab=vss}
T {vgt driver, pull-down} 1140 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 4600 -500 0 0 {name=Rd w=0.5e-6 l=300e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4600 -530 0 0 {name=l2020 sig_type=std_logic lab=en}
C {lab_pin.sym} 4600 -470 0 0 {name=l2021 sig_type=std_logic lab=dl}
T {one-shot delay: Rd ~0.9 MOhm x Cd ~1.2 pF: preb stays low ~1 us, until the CMFB has brought the port CM to vcm (the gates then float at exactly VDD; their RC through the precharge switches is ~3 ns)} 4620 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4600 -300 0 0 {name=Cd model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 4600 -330 0 0 {name=l2022 sig_type=std_logic lab=dl}
C {lab_pin.sym} 4600 -270 0 0 {name=l2023 sig_type=std_logic lab=vss}
T {delay capacitor} 4620 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -400 0 0 {name=Mdlp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -370 0 0 {name=l2024 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 4880 -400 0 0 {name=l2025 sig_type=std_logic lab=dl}
C {lab_pin.sym} 4920 -430 0 0 {name=l2026 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4920 -400 0 0 {name=l2027 sig_type=std_logic lab=vdd}
T {delayed-en inverter} 4940 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 -200 0 0 {name=Mdln l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 -230 0 0 {name=l2028 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 4880 -200 0 0 {name=l2029 sig_type=std_logic lab=dl}
C {lab_pin.sym} 4920 -170 0 0 {name=l2030 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4920 -200 0 0 {name=l2031 sig_type=std_logic lab=vss}
T {delayed-en inverter} 4940 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -400 0 0 {name=Mnap l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -370 0 0 {name=l2032 sig_type=std_logic lab=preb}
C {lab_pin.sym} 5180 -400 0 0 {name=l2033 sig_type=std_logic lab=en}
C {lab_pin.sym} 5220 -430 0 0 {name=l2034 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5220 -400 0 0 {name=l2035 sig_type=std_logic lab=vdd}
T {preb = nand(en, not delayed en): low from en's rise until the delay runs out} 5240 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -400 0 0 {name=Mnbp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -370 0 0 {name=l2036 sig_type=std_logic lab=preb}
C {lab_pin.sym} 5380 -400 0 0 {name=l2037 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 5420 -430 0 0 {name=l2038 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5420 -400 0 0 {name=l2039 sig_type=std_logic lab=vdd}
T {nand} 5440 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 -200 0 0 {name=Mnan l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 -230 0 0 {name=l2040 sig_type=std_logic lab=preb}
C {lab_pin.sym} 5180 -200 0 0 {name=l2041 sig_type=std_logic lab=en}
C {lab_pin.sym} 5220 -170 0 0 {name=l2042 sig_type=std_logic lab=nax}
C {lab_pin.sym} 5220 -200 0 0 {name=l2043 sig_type=std_logic lab=vss}
T {nand} 5240 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -200 0 0 {name=Mnbn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 -230 0 0 {name=l2044 sig_type=std_logic lab=nax}
C {lab_pin.sym} 5380 -200 0 0 {name=l2045 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 5420 -170 0 0 {name=l2046 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5420 -200 0 0 {name=l2047 sig_type=std_logic lab=vss}
T {nand} 5440 -240 0 0 0.2 0.2 {}
