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
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -100 -60 -80 -60 {}
T {nic_en} -75 -67 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
T {osc_en} -75 -27 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {test_sel} -75 13 0 0 0.15 0.15 {}
L 4 80 -80 100 -80 {}
T {nic_on} 75 -87 0 1 0.15 0.15 {}
L 4 80 -55 100 -55 {}
T {osc_on} 75 -62 0 1 0.15 0.15 {}
L 4 80 -30 100 -30 {}
T {osc_onb} 75 -37 0 1 0.15 0.15 {}
L 4 80 -5 100 -5 {}
T {tsw} 75 -12 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
T {tswb} 75 13 0 1 0.15 0.15 {}
L 4 80 45 100 45 {}
T {sv_en} 75 38 0 1 0.15 0.15 {}
L 4 80 70 100 70 {}
T {sv_hold} 75 63 0 1 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=nic_en dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=osc_en dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=test_sel dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=nic_on dir=out}
B 5 97.5 -57.5 102.5 -52.5 {name=osc_on dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=osc_onb dir=out}
B 5 97.5 -7.5 102.5 -2.5 {name=tsw dir=out}
B 5 97.5 17.5 102.5 22.5 {name=tswb dir=out}
B 5 97.5 42.5 102.5 47.5 {name=sv_en dir=out}
B 5 97.5 67.5 102.5 72.5 {name=sv_hold dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {@symname} -30 -10 0 0 0.25 0.25 {}
T {@name} 85 -115 0 0 0.2 0.2 {}
T {vdd} 5 -97 0 0 0.15 0.15 {}
T {vss} 5 85 0 0 0.15 0.15 {}
