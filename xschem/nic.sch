v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nic: cross-coupled NMOS negative impedance converter (Vescel core). Zin = -(1/sCL + 2/gm)/alpha, alpha ~ 0.5 (gate divider k ~ 0.9, source follower with body effect ~ 0.75, Cgs).} -400 -700 0 0 0.2 0.2 {}
T {Gates cross-coupled through Cc (DR1): M1's drain needs only VGS - Vth of room, so the sinks get a cascode. Below the Rb-Cc corner each side is a current source: no DC latch.} -400 -670 0 0 0.2 0.2 {}
T {sp/sn are the source nodes: the test-mode servo steers its trim current into them (issue 5, case 1).} -400 -640 0 0 0.2 0.2 {}
C {iopin.sym} -400 -560 0 0 {name=pinp lab=inp}
C {iopin.sym} -400 -530 0 0 {name=pinn lab=inn}
C {iopin.sym} -400 -500 0 0 {name=pvg lab=vg}
C {iopin.sym} -400 -470 0 0 {name=pvbn lab=vbn}
C {iopin.sym} -400 -440 0 0 {name=pvbc lab=vbc}
C {iopin.sym} -400 -410 0 0 {name=psp lab=sp}
C {iopin.sym} -400 -380 0 0 {name=psn lab=sn}
C {iopin.sym} -400 -350 0 0 {name=pvss lab=vss}
C {iopin.sym} -400 -320 0 0 {name=pen lab=en}
C {iopin.sym} -400 -290 0 0 {name=pvdd lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {2.5 mA, gm ~ 22 mS (gm/ID ~ 9) at tt: the 2/gm series term keeps C_neg flat to 3 GHz; L minimum for fT} 40 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2 l=0.13u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 sig_type=std_logic lab=inn}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=g2}
C {lab_pin.sym} 620 30 0 0 {name=l7 sig_type=std_logic lab=sn}
C {lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {matched to M1 (common-centroid in layout)} 640 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -250 0 0 {name=Cc1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -280 0 0 {name=l9 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 -220 0 0 {name=l10 sig_type=std_logic lab=g1}
T {Cc 1.35 pF >= 10 x Cgg of M1 (~100 fF): gate divider k ~ 0.91; top plate on the port, bottom plate on the gate} 20 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -250 0 0 {name=Cc2 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -280 0 0 {name=l11 sig_type=std_logic lab=inp}
C {lab_pin.sym} 600 -220 0 0 {name=l12 sig_type=std_logic lab=g2}
T {as Cc1} 620 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -200 -250 0 0 {name=Rb1 w=0.5e-6 l=203e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -280 0 0 {name=l13 sig_type=std_logic lab=g1}
C {lab_pin.sym} -200 -220 0 0 {name=l14 sig_type=std_logic lab=vg}
T {Rb ~ 600 kOhm: Rb-Cc corner ~ 0.2 MHz (<= 1 MHz budget), far enough below 1 MHz that the sinks' conductance, turned by the corner into a negative susceptance, stays below the node's own; the gates settle in ~4 us from power-up; its noise is filtered by Cc} -180 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 -250 0 0 {name=Rb2 w=0.5e-6 l=203e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -280 0 0 {name=l15 sig_type=std_logic lab=g2}
C {lab_pin.sym} 400 -220 0 0 {name=l16 sig_type=std_logic lab=vg}
T {as Rb1} 420 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=CL model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 300 70 0 0 {name=l17 sig_type=std_logic lab=sp}
C {lab_pin.sym} 300 130 0 0 {name=l18 sig_type=std_logic lab=sn}
T {CL 101 fF: with the cascodes. drain capacitance on the sources, C_neg ~ -145 fF at tt, centred between the corners (cap_cmim +-10%)} 320 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=Mc1 l=0.13u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l19 sig_type=std_logic lab=sp}
C {lab_pin.sym} -20 250 0 0 {name=l20 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 20 280 0 0 {name=l21 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 250 0 0 {name=l22 sig_type=std_logic lab=vss}
T {sink cascode, 2.5 mA at 8 uA/um: kept saturated (vbc tracks its VGS), it hides the sink's large drain capacitance from the source node, where it would add to CL: raises the sink's output resistance so Re Y_nic stays small (DR2, DR3)} 40 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=Ms1 l=0.3u w=500u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l23 sig_type=std_logic lab=xp}
C {lab_pin.sym} -20 450 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 480 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 450 0 0 {name=l26 sig_type=std_logic lab=vss}
T {sink 2.5 mA, 25 x the bias reference (20u/0.3u at 100 uA); wide for a low Vdsat (~0.1 V); wide for a low Vdsat (DR1 headroom)} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=Mc2 l=0.13u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l27 sig_type=std_logic lab=sn}
C {lab_pin.sym} 580 250 0 0 {name=l28 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 620 280 0 0 {name=l29 sig_type=std_logic lab=xn}
C {lab_pin.sym} 620 250 0 0 {name=l30 sig_type=std_logic lab=vss}
T {as Mc1} 640 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=Ms2 l=0.3u w=500u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 0 {name=l31 sig_type=std_logic lab=xn}
C {lab_pin.sym} 580 450 0 0 {name=l32 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 480 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 450 0 0 {name=l34 sig_type=std_logic lab=vss}
T {as Ms1} 640 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -250 0 0 {name=Cw1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 -280 0 0 {name=l35 sig_type=std_logic lab=g1}
C {lab_pin.sym} 900 -220 0 0 {name=l36 sig_type=std_logic lab=vss}
T {wire-load estimate, gate net} 920 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -250 0 0 {name=Cw2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 -280 0 0 {name=l37 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1000 -220 0 0 {name=l38 sig_type=std_logic lab=vss}
T {wire-load estimate, gate net} 1020 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 100 0 0 {name=Cw3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l39 sig_type=std_logic lab=sp}
C {lab_pin.sym} 900 130 0 0 {name=l40 sig_type=std_logic lab=vss}
T {wire-load estimate, source net (CL and trim wiring)} 920 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 100 0 0 {name=Cw4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l41 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1000 130 0 0 {name=l42 sig_type=std_logic lab=vss}
T {wire-load estimate, source net} 1020 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 -250 0 0 {name=Rpd1 w=0.5e-6 l=5.1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -280 0 0 {name=l801 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1300 -220 0 0 {name=l802 sig_type=std_logic lab=gd1}
T {Rpd 15 kOhm: with the NIC off the gate falls with Cc x Rpd ~ 20 ns (not Rb Cc ~ 0.8 us), so M1 stops bridging CL across the port soon after nic_en falls; in series, the switch loads the port with only ~4 fF (Cc seen through 15 kOhm at 100 MHz)} 1320 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=Mpd1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l803 sig_type=std_logic lab=gd1}
C {lab_pin.sym} 1280 0 0 0 {name=l804 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1320 30 0 0 {name=l805 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l806 sig_type=std_logic lab=vss}
T {off with the NIC on (~0.5 fF on the gate through Rpd)} 1340 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 -250 0 0 {name=Rpd2 w=0.5e-6 l=5.1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -280 0 0 {name=l807 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1500 -220 0 0 {name=l808 sig_type=std_logic lab=gd2}
T {as Rpd1} 1520 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=Mpd2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l809 sig_type=std_logic lab=gd2}
C {lab_pin.sym} 1480 0 0 0 {name=l810 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1520 30 0 0 {name=l811 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l812 sig_type=std_logic lab=vss}
T {as Mpd1} 1540 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -250 0 0 {name=Mip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -220 0 0 {name=l813 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1780 -250 0 0 {name=l814 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 -280 0 0 {name=l815 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -250 0 0 {name=l816 sig_type=std_logic lab=vdd}
T {en inverter} 1840 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=Min l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l817 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1780 0 0 0 {name=l818 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 30 0 0 {name=l819 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l820 sig_type=std_logic lab=vss}
T {en inverter} 1840 -40 0 0 0.2 0.2 {}
