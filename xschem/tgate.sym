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
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=b dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=en dir=in}
B 5 17.5 -62.5 22.5 -57.5 {name=enb dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -30 -10 0 0 0.25 0.25 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {a} -37 -5 0 0 0.15 0.15 {}
T {b} 30 -5 0 0 0.15 0.15 {}
T {en} -30 -37 0 0 0.12 0.12 {}
T {enb} 14 -37 0 0 0.12 0.12 {}
