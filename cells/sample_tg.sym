v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* sample_tg.sym  transmission gate onto Cs with charge-cancelling dummies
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
L 4 80 -10 80 130 {}
L 4 80 130 -80 130 {}
L 4 -80 130 -80 -10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=in dir=inout}
L 4 -100 10 -80 10 {}
T {in} -76 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=out dir=inout}
L 4 -100 30 -80 30 {}
T {out} -76 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=on dir=in}
L 4 -100 50 -80 50 {}
T {on} -76 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=onb dir=in}
L 4 -100 70 -80 70 {}
T {onb} -76 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vdda dir=inout}
L 4 -100 90 -80 90 {}
T {vdda} -76 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=vss dir=inout}
L 4 -100 110 -80 110 {}
T {vss} -76 104 0 0 0.2 0.2 {}
T {@symname} 0 135 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -30 0 0 0.25 0.25 {hcenter=true}
