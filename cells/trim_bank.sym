v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* trim_bank.sym  MOS-capacitor trim banks of both nodes, with code drivers
* ==============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname unit_w=@unit_w unit_l=@unit_l"
template="name=x1 unit_w=0.42 unit_l=0.15"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 60 -10 60 190 {}
L 4 60 190 -60 190 {}
L 4 -60 190 -60 -10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=x dir=inout}
L 4 -80 10 -60 10 {}
T {x} -56 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=y dir=inout}
L 4 -80 30 -60 30 {}
T {y} -56 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=c0 dir=in}
L 4 -80 50 -60 50 {}
T {c0} -56 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=c1 dir=in}
L 4 -80 70 -60 70 {}
T {c1} -56 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=c2 dir=in}
L 4 -80 90 -60 90 {}
T {c2} -56 84 0 0 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=c3 dir=in}
L 4 -80 110 -60 110 {}
T {c3} -56 104 0 0 0.2 0.2 {}
B 5 -82.5 127.5 -77.5 132.5 {name=c4 dir=in}
L 4 -80 130 -60 130 {}
T {c4} -56 124 0 0 0.2 0.2 {}
B 5 -82.5 147.5 -77.5 152.5 {name=vddd dir=inout}
L 4 -80 150 -60 150 {}
T {vddd} -56 144 0 0 0.2 0.2 {}
B 5 -82.5 167.5 -77.5 172.5 {name=vss dir=inout}
L 4 -80 170 -60 170 {}
T {vss} -56 164 0 0 0.2 0.2 {}
T {@symname} 0 195 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -30 0 0 0.25 0.25 {hcenter=true}
