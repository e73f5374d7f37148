v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 80 -140 80 140 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=iref dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=en dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vbn dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vbc dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vgt dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vbp dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbota dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vbosc dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=vbsv dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=vcm dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=vdd dir=inout}
B 5 -102.5 97.5 -97.5 102.5 {name=vss dir=inout}
B 5 -102.5 117.5 -97.5 122.5 {name=preb dir=inout}
T {@symname} -40 -160 0 0 0.3 0.3 {}
T {@name} -40 145 0 0 0.2 0.2 {}
