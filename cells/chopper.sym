v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* chopper.sym  sign-steered chopper and flash input reset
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
L 4 -80 -10 80 -10 {}
L 4 80 -10 80 210 {}
L 4 80 210 -80 210 {}
L 4 -80 210 -80 -10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=csp dir=inout}
L 4 -100 10 -80 10 {}
T {csp} -76 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=csn dir=inout}
L 4 -100 30 -80 30 {}
T {csn} -76 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=fp dir=inout}
L 4 -100 50 -80 50 {}
T {fp} -76 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=fn dir=inout}
L 4 -100 70 -80 70 {}
T {fn} -76 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=dp dir=in}
L 4 -100 90 -80 90 {}
T {dp} -76 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=dn dir=in}
L 4 -100 110 -80 110 {}
T {dn} -76 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=rst dir=in}
L 4 -100 130 -80 130 {}
T {rst} -76 124 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=rstb dir=in}
L 4 -100 150 -80 150 {}
T {rstb} -76 144 0 0 0.2 0.2 {}
B 5 -102.5 167.5 -97.5 172.5 {name=vdda dir=inout}
L 4 -100 170 -80 170 {}
T {vdda} -76 164 0 0 0.2 0.2 {}
B 5 -102.5 187.5 -97.5 192.5 {name=vss dir=inout}
L 4 -100 190 -80 190 {}
T {vss} -76 184 0 0 0.2 0.2 {}
T {@symname} 0 215 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -30 0 0 0.25 0.25 {hcenter=true}
