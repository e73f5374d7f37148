v {xschem version=3.4.4 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inn dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=sp dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=sn dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=en dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=hold dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=vbsv dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vc dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=vci dir=inout}
T {@symname} -30 -10 0 0 0.25 0.25 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
T {inp} -75 -67 0 0 0.15 0.15 {}
T {inn} -75 -47 0 0 0.15 0.15 {}
T {sp} 55 -67 0 0 0.15 0.15 {}
T {sn} 55 -47 0 0 0.15 0.15 {}
T {en} -75 13 0 0 0.15 0.15 {}
T {hold} -75 33 0 0 0.15 0.15 {}
T {vbsv} -75 53 0 0 0.15 0.15 {}
T {vdd} 5 -77 0 0 0.15 0.15 {}
T {vss} 5 65 0 0 0.15 0.15 {}
