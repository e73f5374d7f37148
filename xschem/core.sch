v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core: the drawn unit, nic + cmfb, listed to sign-off as one leaf cell (layout/core.tcl). No wire-load estimates: the sign-off simulates the extracted layout.} -400 -500 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=pinp lab=inp}
C {iopin.sym} -400 -370 0 0 {name=pinn lab=inn}
C {iopin.sym} -400 -340 0 0 {name=pvgt lab=vgt}
C {iopin.sym} -400 -310 0 0 {name=pvbn lab=vbn}
C {iopin.sym} -400 -280 0 0 {name=pvbc lab=vbc}
C {iopin.sym} -400 -250 0 0 {name=pvcm lab=vcm}
C {iopin.sym} -400 -220 0 0 {name=pvbp lab=vbp}
C {iopin.sym} -400 -190 0 0 {name=pvbota lab=vbota}
C {iopin.sym} -400 -160 0 0 {name=ptrp lab=trp}
C {iopin.sym} -400 -130 0 0 {name=ptrn lab=trn}
C {iopin.sym} -400 -100 0 0 {name=pen lab=en}
C {iopin.sym} -400 -70 0 0 {name=pvdd lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=pvss lab=vss}
C {iopin.sym} -400 -10 0 0 {name=ppgo lab=pgo}
C {iopin.sym} -400 20 0 0 {name=ppgi lab=pgi}
C {iopin.sym} -400 50 0 0 {name=ppreb lab=preb}
C {nic.sym} 200 0 0 0 {name=xnic}
C {lab_pin.sym} 300 -80 0 0 {name=l980 sig_type=std_logic lab=preb}
C {lab_pin.sym} 300 -60 0 0 {name=l981 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -40 0 0 {name=l982 sig_type=std_logic lab=sp}
C {lab_pin.sym} 300 -20 0 0 {name=l983 sig_type=std_logic lab=sn}
C {lab_pin.sym} 300 0 0 0 {name=l984 sig_type=std_logic lab=g1}
C {lab_pin.sym} 300 20 0 0 {name=l985 sig_type=std_logic lab=g2}
C {lab_pin.sym} 100 -80 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 100 -60 0 0 {name=l2 sig_type=std_logic lab=inn}
C {lab_pin.sym} 100 -40 0 0 {name=l3 sig_type=std_logic lab=vgt}
C {lab_pin.sym} 100 -20 0 0 {name=l4 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 100 0 0 0 {name=l5 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 100 20 0 0 {name=l6 sig_type=std_logic lab=trp}
C {lab_pin.sym} 100 40 0 0 {name=l7 sig_type=std_logic lab=trn}
C {lab_pin.sym} 100 60 0 0 {name=l8 sig_type=std_logic lab=vss}
C {cmfb.sym} 600 0 0 0 {name=xcmfb}
C {lab_pin.sym} 700 -80 0 0 {name=l990 sig_type=std_logic lab=pgo}
C {lab_pin.sym} 700 -60 0 0 {name=l991 sig_type=std_logic lab=pgi}
C {lab_pin.sym} 500 -80 0 0 {name=l9 sig_type=std_logic lab=inp}
C {lab_pin.sym} 500 -60 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 500 -40 0 0 {name=l11 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 500 -20 0 0 {name=l12 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 500 0 0 0 {name=l13 sig_type=std_logic lab=vbota}
C {lab_pin.sym} 500 20 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 500 40 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 60 0 0 {name=l16 sig_type=std_logic lab=vss}
