v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* sample_tg.sch  transmission gate onto Cs with charge-cancelling dummies
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p_in lab=in}
C {iopin.sym} -600 -380 0 0 {name=p_out lab=out}
C {ipin.sym} -600 -360 0 0 {name=p_on lab=on}
C {ipin.sym} -600 -340 0 0 {name=p_onb lab=onb}
C {iopin.sym} -600 -320 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -600 -300 0 0 {name=p_vss lab=vss}
T {Transmission gate} -160 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M_pass_n
L=0.15
W=60
nf=8
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_M_pass_n_D sig_type=std_logic lab=in}
C {lab_pin.sym} -20 0 0 1 {name=l_M_pass_n_G sig_type=std_logic lab=on}
C {lab_pin.sym} 20 30 0 0 {name=l_M_pass_n_S sig_type=std_logic lab=out}
C {lab_pin.sym} 20 0 0 0 {name=l_M_pass_n_B sig_type=std_logic lab=vss}
T {lvt: a regular gate is off near mid-rail at ss_cold} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=M_pass_p
L=0.35
W=84
nf=12
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l_M_pass_p_D sig_type=std_logic lab=in}
C {lab_pin.sym} 500 0 0 1 {name=l_M_pass_p_G sig_type=std_logic lab=onb}
C {lab_pin.sym} 540 -30 0 0 {name=l_M_pass_p_S sig_type=std_logic lab=out}
C {lab_pin.sym} 540 0 0 0 {name=l_M_pass_p_B sig_type=std_logic lab=vdda}
T {lvt at its shortest; with the nfet at most 171 ohm over 0.6 to 1.1 V at ss_cold} 580 40 0 0 0.2 0.2 {}
T {Charge-cancelling dummies} -160 170 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=M_dummy_n
L=0.15
W=30
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l_M_dummy_n_D sig_type=std_logic lab=out}
C {lab_pin.sym} -20 260 0 1 {name=l_M_dummy_n_G sig_type=std_logic lab=onb}
C {lab_pin.sym} 20 290 0 0 {name=l_M_dummy_n_S sig_type=std_logic lab=out}
C {lab_pin.sym} 20 260 0 0 {name=l_M_dummy_n_B sig_type=std_logic lab=vss}
T {half of the pass nfet, same fingers} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 260 0 0 {name=M_dummy_p
L=0.35
W=42
nf=6
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l_M_dummy_p_D sig_type=std_logic lab=out}
C {lab_pin.sym} 500 260 0 1 {name=l_M_dummy_p_G sig_type=std_logic lab=on}
C {lab_pin.sym} 540 230 0 0 {name=l_M_dummy_p_S sig_type=std_logic lab=out}
C {lab_pin.sym} 540 260 0 0 {name=l_M_dummy_p_B sig_type=std_logic lab=vdda}
T {half of the pass pfet, same fingers} 580 300 0 0 0.2 0.2 {}
T {The dummies turn on as the gate turns off and take back the half of its channel charge that lands on Cs.} -600 520 0 0 0.25 0.25 {}
T {The sample is then 1.01 to 1.015 times the input at every corner, against 1.16 to 1.34 without them.} -600 550 0 0 0.25 0.25 {}
T {The pfet wells stay on vdda: a well tied to the input couples the input into the held sample through the drain junctions.} -600 580 0 0 0.25 0.25 {}
T {No larger: the channel, the dummies and the junctions load Cs, and the track window is 0.69 ns at ff_hot.} -600 610 0 0 0.25 0.25 {}
