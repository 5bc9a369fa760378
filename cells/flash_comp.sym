v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* flash_comp.sym  StrongARM flash comparator, aux pair, SR latch
* ==============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname pair_w=@pair_w pair_l=@pair_l"
template="name=x1 pair_w=3 pair_l=0.45"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 60 -10 60 210 {}
L 4 60 210 -60 210 {}
L 4 -60 210 -60 -10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=fp dir=in}
L 4 -80 10 -60 10 {}
T {fp} -56 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=fn dir=in}
L 4 -80 30 -60 30 {}
T {fn} -56 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=taph dir=in}
L 4 -80 50 -60 50 {}
T {taph} -56 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=tapl dir=in}
L 4 -80 70 -60 70 {}
T {tapl} -56 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=phi dir=in}
L 4 -80 90 -60 90 {}
T {phi} -56 84 0 0 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=x dir=inout}
L 4 -80 110 -60 110 {}
T {x} -56 104 0 0 0.2 0.2 {}
B 5 -82.5 127.5 -77.5 132.5 {name=y dir=inout}
L 4 -80 130 -60 130 {}
T {y} -56 124 0 0 0.2 0.2 {}
B 5 77.5 147.5 82.5 152.5 {name=q dir=out}
L 4 60 150 80 150 {}
T {q} 56 144 0 1 0.2 0.2 {}
B 5 -82.5 167.5 -77.5 172.5 {name=vdda dir=inout}
L 4 -80 170 -60 170 {}
T {vdda} -56 164 0 0 0.2 0.2 {}
B 5 -82.5 187.5 -77.5 192.5 {name=vss dir=inout}
L 4 -80 190 -60 190 {}
T {vss} -56 184 0 0 0.2 0.2 {}
T {@symname} 0 215 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -30 0 0 0.25 0.25 {hcenter=true}
