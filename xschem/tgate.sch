v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tgate: one CMOS transmission gate, a unit cell; the level above sets m=.
Ports: a b en enb vdd vss. en high (enb low) joins a and b.
Uses: osc outp/outn to the port at CM 0.7 V (PMOS carries it: 3.8 kOhm/unit tt, 6.4 kOhm ss_cold);
C_test far-plate switch near vss (NMOS carries it: 0.70 kOhm/unit tt, 0.86 kOhm ss_cold at 0 V).
Off capacitance of one terminal, other terminal held: 2.4 fF/unit at 0.7 V (junction + overlap).} -200 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN: L min for R_on; w=1u: 0.70 kOhm at 0 V (tt),
the unit for the C_test switch near vss (m=7..8 there
for <= 150 Ohm at ss_cold); ~1.2 fF off per terminal} -180 60 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=en}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP: L min; w=2u = 2 x MN for hole mobility, so that
the gate still conducts at the port CM 0.7 V, where MN
has only 0.5 V of gate drive (3.8 kOhm/unit at 0.7 V, tt)} 180 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 320 -30 0 0 {name=l6 lab=a}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=b}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -100 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=en}
C {ipin.sym} -200 -60 0 0 {name=p4 lab=enb}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -20 0 0 {name=p6 lab=vss}
