v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nic: cross-coupled NMOS negative impedance converter (Vescel core). Per half: C_neg ~ -beta (CL + Cs/2 + Cgs/2) + alpha Cgs/2, beta = (alpha gm - gds)/(gm + gmb + gds) ~ 0.75; roll-off x = w (2|C_neg| + alpha Cgs)/(alpha gm - gds).} -400 -700 0 0 0.2 0.2 {}
T {Gates cross-coupled through Cc (DR1) and held at VDD through Rb from vgt (VDD with the NIC on, 0 off): sp = VDD - VGS1 sets itself, with no vg replica to leave its compliance (RV1). Below the Rb-Cc corner each side is a current source: no DC latch.} -400 -670 0 0 0.2 0.2 {}
T {trp/trn are the sink cascodes' sources: the servo steers its trim current there, behind the cascodes, so that its large devices add nothing to the source nodes sp/sn (their capacitance made C_neg fall with frequency).} -400 -640 0 0 0.2 0.2 {}
C {iopin.sym} -400 -560 0 0 {name=pinp lab=inp}
C {iopin.sym} -400 -530 0 0 {name=pinn lab=inn}
C {iopin.sym} -400 -500 0 0 {name=pvgt lab=vgt}
C {iopin.sym} -400 -470 0 0 {name=pvbn lab=vbn}
C {iopin.sym} -400 -440 0 0 {name=pvbc lab=vbc}
C {iopin.sym} -400 -410 0 0 {name=ptrp lab=trp}
C {iopin.sym} -400 -380 0 0 {name=ptrn lab=trn}
C {iopin.sym} -400 -350 0 0 {name=pvss lab=vss}
C {iopin.sym} -400 -320 0 0 {name=ppreb lab=preb}
C {iopin.sym} -400 -290 0 0 {name=pvdd lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=psp lab=sp}
C {iopin.sym} -400 -230 0 0 {name=psn lab=sn}
C {iopin.sym} -400 -200 0 0 {name=pg1 lab=g1}
C {iopin.sym} -400 -170 0 0 {name=pg2 lab=g2}
T {sp, sn, g1, g2 are brought out so that they are nets of the drawn cell core, where a bench can probe them on the extracted layout too} -380 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=32u ng=4 m=4 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {the kit's RF NMOS (rfmode = 1: its gate resistance and RF charge geometry are simulated, RV14): 4 devices of 4 fingers x 8u (128u), 2.4 mA, gm ~ 25 mS at tt, L minimum for fT. The model puts rgo = 40 Ohm on each device, so 4 in parallel (10 Ohm); 2 fingers a device carry an extra RF charge length and cost ~2.5 % of flatness. 128u against 144u: ~0.9 fF/um of C_off (its Cgd sits across the port, RV9); narrower raises VGS1 and starves the sinks at ss_hot (96u: cascode +20 mV)} 40 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 0 0 0 {name=M2 l=0.13u w=32u ng=4 m=4 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 sig_type=std_logic lab=inn}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=g2}
C {lab_pin.sym} 620 30 0 0 {name=l7 sig_type=std_logic lab=sn}
C {lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {matched to M1 (common-centroid in layout)} 640 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -250 0 0 {name=Cc1 model=cap_cmim w=48u l=48u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -280 0 0 {name=l9 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 -220 0 0 {name=l10 sig_type=std_logic lab=g1}
T {Cc ~3.5 pF >= 10 x Cgg of M1 (~200 fF at 128u): gate divider alpha ~ 0.94; top plate on the port, bottom plate on the gate} 20 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -250 0 0 {name=Cc2 model=cap_cmim w=48u l=48u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -280 0 0 {name=l11 sig_type=std_logic lab=inp}
C {lab_pin.sym} 600 -220 0 0 {name=l12 sig_type=std_logic lab=g2}
T {as Cc1} 620 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -200 -250 0 0 {name=Rb1 w=0.5e-6 l=600e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -280 0 0 {name=l13 sig_type=std_logic lab=g1}
C {lab_pin.sym} -200 -220 0 0 {name=l14 sig_type=std_logic lab=vgt}
T {Rb ~ 1.8 MOhm (600u of rhigh): Rb (Cc + Cgg) ~ 6.5 us. Its substrate capacitance reaches the port through Cc (1000u: 22 fF of C_off, RV9); shorter than ~500u the sinks' conductance, turned by the Rb-Cc corner into C ~ -G_n / (w^2 tau), takes the node's capacitance below zero at 1 MHz (150u: -1.1 pF; 600u: +0.1 to +0.3 pF margin, schematic); the precharge switches set the gates at power-up, so tau costs no settling (RV5)} -180 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 -250 0 0 {name=Rb2 w=0.5e-6 l=600e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -280 0 0 {name=l15 sig_type=std_logic lab=g2}
C {lab_pin.sym} 400 -220 0 0 {name=l16 sig_type=std_logic lab=vgt}
T {as Rb1} 420 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=CL model=cap_cmim w=2.4u l=2.4u m=1 spiceprefix=X}
C {lab_pin.sym} 300 70 0 0 {name=l17 sig_type=std_logic lab=sp}
C {lab_pin.sym} 300 130 0 0 {name=l18 sig_type=std_logic lab=sn}
T {CL ~9 fF (2.4u square: the smallest whose TopMetal1 plate meets the 1.64 um width rule), drawn beside the pair so that the source path stays ~1 Ohm: the source nodes' own capacitance (M1 sources, the cascodes' 240u of drain, Mk and the drawn wiring) carries most of C_neg; CL trims it: C_neg -153 fF at tt extracted (-116 fF on the schematic, which has no wiring)} 320 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=Mc1 l=0.13u w=240u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l19 sig_type=std_logic lab=sp}
C {lab_pin.sym} -20 250 0 0 {name=l20 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 20 280 0 0 {name=l21 sig_type=std_logic lab=trp}
C {lab_pin.sym} 20 250 0 0 {name=l22 sig_type=std_logic lab=vss}
T {sink cascode, 2.4 mA at 10 uA/um (32 fingers of 7.5u), L 0.13u: Vdsat 0.16 V at ss_hot, where sp = VDD - VGS1 is lowest (0.44 V), so sink and cascode both keep +50 mV; it hides the sink and the servo's trim devices from the source node (their capacitance there costs C_neg flatness)} 40 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=Ms1 l=0.3u w=720u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l23 sig_type=std_logic lab=trp}
C {lab_pin.sym} -20 450 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 480 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 450 0 0 {name=l26 sig_type=std_logic lab=vss}
T {sink 2.4 mA, 20 x the bias replica (two 18u/0.3u fingers at 120 uA); 720u/0.3u for Vdsat 0.155 V at ss_hot (360u/0.5u had 0.20 V); no wider: its drain capacitance on trp lowers the cascode's impedance at GHz and costs C_neg flatness (1080u: +2 % at ss_hot)} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=Mc2 l=0.13u w=240u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l27 sig_type=std_logic lab=sn}
C {lab_pin.sym} 580 250 0 0 {name=l28 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 620 280 0 0 {name=l29 sig_type=std_logic lab=trn}
C {lab_pin.sym} 620 250 0 0 {name=l30 sig_type=std_logic lab=vss}
T {as Mc1} 640 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=Ms2 l=0.3u w=720u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 0 {name=l31 sig_type=std_logic lab=trn}
C {lab_pin.sym} 580 450 0 0 {name=l32 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 480 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 450 0 0 {name=l34 sig_type=std_logic lab=vss}
T {as Ms1} 640 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -250 0 0 {name=Mp1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -220 0 0 {name=l801 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1280 -250 0 0 {name=l802 sig_type=std_logic lab=preb}
C {lab_pin.sym} 1320 -280 0 0 {name=l803 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -250 0 0 {name=l804 sig_type=std_logic lab=vdd}
T {precharge: gate to VDD (its DC value) while preb is low, ~1 us after the NIC turns on (the bias one-shot, Rd Cd): ~1 kOhm x 2.5 pF, so the gates start at their bias and the long Rb Cc costs no settling (RV5)} 1340 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -250 0 0 {name=Mp2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -220 0 0 {name=l805 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1480 -250 0 0 {name=l806 sig_type=std_logic lab=preb}
C {lab_pin.sym} 1520 -280 0 0 {name=l807 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -250 0 0 {name=l808 sig_type=std_logic lab=vdd}
T {as Mp1} 1540 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 450 0 0 {name=Mk1 l=0.2u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 0 {name=l901 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 450 0 0 {name=l902 sig_type=std_logic lab=sp}
C {lab_pin.sym} 320 480 0 0 {name=l903 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 450 0 0 {name=l904 sig_type=std_logic lab=vss}
T {threshold-tracking capacitor, gate on sp (64u/0.2u, 4u fingers): V(sp) = VDD - VGS1 sits near its threshold, so it is nearly off at ss_cold (high Vth, low sp) and inverted at ff_cold; it moves the opposite way to cap_cmim (+-10%) and the junctions, and a MIM CL in its place cost 3 to 5 % of flatness. 64u: C_neg -135 to -162 fF at five corners and both supply ends, extracted (96u: -188 fF at ss_cold, 1.32 V, outside the window; its supply dependence at ss_cold is this device's). L 0.2u: its channel RC stays above the band} 340 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 450 0 0 {name=Mk2 l=0.2u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 420 0 0 {name=l905 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 450 0 0 {name=l906 sig_type=std_logic lab=sn}
C {lab_pin.sym} 920 480 0 0 {name=l907 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 450 0 0 {name=l908 sig_type=std_logic lab=vss}
T {as Mk1} 940 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=Mq1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l811 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1280 0 0 0 {name=l812 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 30 0 0 {name=l813 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l814 sig_type=std_logic lab=vss}
T {gate clamp: an off NMOS whose drain junction bounds the gate net below (the gate is held only through 1.8 MOhm: the diode protects M1's oxide while the long net is processed, and keeps the operating-point solver off the resistor model's range); ~0.5 fF, leakage of fA} 1340 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=Mq2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l815 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1480 0 0 0 {name=l816 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 30 0 0 {name=l817 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l818 sig_type=std_logic lab=vss}
T {as Mq1} 1540 -40 0 0 0.2 0.2 {}
