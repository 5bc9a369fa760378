v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* sign_comp.sym  StrongARM sign comparator with raw outputs
* ==============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 60 -10 60 230 {}
L 4 60 230 -60 230 {}
L 4 -60 230 -60 -10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=inp dir=in}
L 4 -80 10 -60 10 {}
T {inp} -56 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=inn dir=in}
L 4 -80 30 -60 30 {}
T {inn} -56 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=mid dir=in}
L 4 -80 50 -60 50 {}
T {mid} -56 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=phi dir=in}
L 4 -80 70 -60 70 {}
T {phi} -56 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=x dir=inout}
L 4 -80 90 -60 90 {}
T {x} -56 84 0 0 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=y dir=inout}
L 4 -80 110 -60 110 {}
T {y} -56 104 0 0 0.2 0.2 {}
B 5 77.5 127.5 82.5 132.5 {name=dp dir=out}
L 4 60 130 80 130 {}
T {dp} 56 124 0 1 0.2 0.2 {}
B 5 77.5 147.5 82.5 152.5 {name=dn dir=out}
L 4 60 150 80 150 {}
T {dn} 56 144 0 1 0.2 0.2 {}
B 5 77.5 167.5 82.5 172.5 {name=q dir=out}
L 4 60 170 80 170 {}
T {q} 56 164 0 1 0.2 0.2 {}
B 5 -82.5 187.5 -77.5 192.5 {name=vdda dir=inout}
L 4 -80 190 -60 190 {}
T {vdda} -56 184 0 0 0.2 0.2 {}
B 5 -82.5 207.5 -77.5 212.5 {name=vss dir=inout}
L 4 -80 210 -60 210 {}
T {vss} -56 204 0 0 0.2 0.2 {}
T {@symname} 0 235 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -30 0 0 0.25 0.25 {hcenter=true}
