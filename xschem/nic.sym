v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=inp dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inn dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vgt dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vbn dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbc dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=trp dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=trn dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=vss dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=preb dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=vdd dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=sp dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=sn dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=g1 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=g2 dir=inout}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
T {sp} 55 -47 0 0 0.15 0.15 {}
T {sn} 55 -27 0 0 0.15 0.15 {}
T {g1} 55 -7 0 0 0.15 0.15 {}
T {g2} 55 13 0 0 0.15 0.15 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
T {@symname} -40 -120 0 0 0.3 0.3 {}
T {@name} -40 105 0 0 0.2 0.2 {}
T {inp} -75 -87 0 0 0.15 0.15 {}
T {inn} -75 -67 0 0 0.15 0.15 {}
T {vgt} -75 -47 0 0 0.15 0.15 {}
T {vbn} -75 -27 0 0 0.15 0.15 {}
T {vbc} -75 -7 0 0 0.15 0.15 {}
T {trp} -75 13 0 0 0.15 0.15 {}
T {trn} -75 33 0 0 0.15 0.15 {}
T {vss} -75 53 0 0 0.15 0.15 {}
