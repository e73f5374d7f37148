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
B 5 -102.5 -42.5 -97.5 -37.5 {name=vcm dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vbp dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbota dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=en dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=vdd dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=vss dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=pgo dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=pgi dir=inout}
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
T {inp vcm vbp vbota en vdd vss (top to bottom: inp inn vcm vbp vbota en vdd vss)} -75 -90 0 0 0.1 0.1 {}
