v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* clkgen.sym  delay-line clock phase generator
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
L 4 60 -10 60 280 {}
L 4 60 280 -60 280 {}
L 4 -60 280 -60 -10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=clk dir=in}
L 4 -80 10 -60 10 {}
T {clk} -56 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=awake dir=in}
L 4 -80 30 -60 30 {}
T {awake} -56 24 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=strobe_enable dir=in}
L 4 -80 70 -60 70 {}
T {strobe_enable} -56 64 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=cal dir=in}
L 4 -80 50 -60 50 {}
T {cal} -56 44 0 0 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=trk dir=out}
L 4 60 70 80 70 {}
T {trk} 56 64 0 1 0.2 0.2 {}
B 5 77.5 87.5 82.5 92.5 {name=trkb dir=out}
L 4 60 90 80 90 {}
T {trkb} 56 84 0 1 0.2 0.2 {}
B 5 77.5 107.5 82.5 112.5 {name=ctrk dir=out}
L 4 60 110 80 110 {}
T {ctrk} 56 104 0 1 0.2 0.2 {}
B 5 77.5 127.5 82.5 132.5 {name=ctrkb dir=out}
L 4 60 130 80 130 {}
T {ctrkb} 56 124 0 1 0.2 0.2 {}
B 5 77.5 147.5 82.5 152.5 {name=rst dir=out}
L 4 60 150 80 150 {}
T {rst} 56 144 0 1 0.2 0.2 {}
B 5 77.5 167.5 82.5 172.5 {name=rstb dir=out}
L 4 60 170 80 170 {}
T {rstb} 56 164 0 1 0.2 0.2 {}
B 5 77.5 187.5 82.5 192.5 {name=phi_s dir=out}
L 4 60 190 80 190 {}
T {phi_s} 56 184 0 1 0.2 0.2 {}
B 5 77.5 207.5 82.5 212.5 {name=phi_f dir=out}
L 4 60 210 80 210 {}
T {phi_f} 56 204 0 1 0.2 0.2 {}
B 5 -82.5 227.5 -77.5 232.5 {name=vdda dir=inout}
L 4 -80 230 -60 230 {}
T {vdda} -56 224 0 0 0.2 0.2 {}
B 5 -82.5 247.5 -77.5 252.5 {name=vss dir=inout}
L 4 -80 250 -60 250 {}
T {vss} -56 244 0 0 0.2 0.2 {}
T {@symname} 0 285 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -30 0 0 0.25 0.25 {hcenter=true}
