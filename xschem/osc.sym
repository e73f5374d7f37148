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
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 80 40 100 40 {}
L 4 80 -40 100 -40 {}
L 4 -100 -40 -80 -40 {}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vbosc dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=en dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=clk dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=senp dir=in}
B 5 97.5 37.5 102.5 42.5 {name=senn dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vcm dir=in}
T {@symname} -20 -10 0 0 0.3 0.3 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {outp} 45 -27 0 0 0.15 0.15 {}
T {outn} 45 13 0 0 0.15 0.15 {}
T {vbosc} -75 -27 0 0 0.15 0.15 {}
T {en} -75 13 0 0 0.15 0.15 {}
T {clk} -75 33 0 0 0.15 0.15 {}
T {vdd} 5 -57 0 0 0.15 0.15 {}
T {vss} 5 45 0 0 0.15 0.15 {}
T {senp} 45 -47 0 0 0.15 0.15 {}
T {senn} 45 33 0 0 0.15 0.15 {}
T {vcm} -75 -47 0 0 0.15 0.15 {}
