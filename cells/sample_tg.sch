v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* sample_tg.sch  bootstrapped sampling switch onto Cs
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
T {Sampling switch} -160 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M_switch
L=0.15
W=14
nf=4
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_M_switch_D sig_type=std_logic lab=in}
C {lab_pin.sym} -20 0 0 1 {name=l_M_switch_G sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 30 0 0 {name=l_M_switch_S sig_type=std_logic lab=out}
C {lab_pin.sym} 20 0 0 0 {name=l_M_switch_B sig_type=std_logic lab=vss}
T {gate boosted to input + 1.47 V, R_on 82 ohm at ss_cold} 60 40 0 0 0.2 0.2 {}
T {Boost capacitor and its charge} -160 170 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=C_boost
model=cap_mim_m3_1
W=10
L=10
MF=1
spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l_C_boost_c0 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 290 0 0 {name=l_C_boost_c1 sig_type=std_logic lab=bottom}
T {234 fF, about ten times the gate load} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=M_bottom_reset
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l_M_bottom_reset_D sig_type=std_logic lab=bottom}
C {lab_pin.sym} 500 260 0 1 {name=l_M_bottom_reset_G sig_type=std_logic lab=reset_late}
C {lab_pin.sym} 540 290 0 0 {name=l_M_bottom_reset_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 260 0 0 {name=l_M_bottom_reset_B sig_type=std_logic lab=vss}
T {bottom plate to vss while off} 580 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 260 0 0 {name=M_top_charge
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l_M_top_charge_D sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 260 0 1 {name=l_M_top_charge_G sig_type=std_logic lab=gate}
C {lab_pin.sym} 1060 230 0 0 {name=l_M_top_charge_S sig_type=std_logic lab=top}
C {lab_pin.sym} 1060 260 0 0 {name=l_M_top_charge_B sig_type=std_logic lab=top}
T {recharges the top plate in the 3 ns off phase} 1100 300 0 0 0.2 0.2 {}
T {Boost onto the gate} -160 430 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M_bottom_input
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l_M_bottom_input_D sig_type=std_logic lab=in}
C {lab_pin.sym} -20 520 0 1 {name=l_M_bottom_input_G sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 550 0 0 {name=l_M_bottom_input_S sig_type=std_logic lab=bottom}
C {lab_pin.sym} 20 520 0 0 {name=l_M_bottom_input_B sig_type=std_logic lab=vss}
T {lifts the bottom plate to the input within 0.2 ns} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 520 0 0 {name=M_top_gate
L=0.15
W=4
nf=2
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 540 550 0 0 {name=l_M_top_gate_D sig_type=std_logic lab=gate}
C {lab_pin.sym} 500 520 0 1 {name=l_M_top_gate_G sig_type=std_logic lab=steer}
C {lab_pin.sym} 540 490 0 0 {name=l_M_top_gate_S sig_type=std_logic lab=top}
C {lab_pin.sym} 540 520 0 0 {name=l_M_top_gate_B sig_type=std_logic lab=top}
T {top plate onto the gate, body on the top plate} 580 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=M_steer_low
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l_M_steer_low_D sig_type=std_logic lab=steer}
C {lab_pin.sym} 1020 520 0 1 {name=l_M_steer_low_G sig_type=std_logic lab=on}
C {lab_pin.sym} 1060 550 0 0 {name=l_M_steer_low_S sig_type=std_logic lab=bottom}
C {lab_pin.sym} 1060 520 0 0 {name=l_M_steer_low_B sig_type=std_logic lab=vss}
T {steer follows the bottom plate, so no oxide sees more than vdda} 1100 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 520 0 0 {name=M_steer_high
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1580 550 0 0 {name=l_M_steer_high_D sig_type=std_logic lab=steer}
C {lab_pin.sym} 1540 520 0 1 {name=l_M_steer_high_G sig_type=std_logic lab=on}
C {lab_pin.sym} 1580 490 0 0 {name=l_M_steer_high_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1580 520 0 0 {name=l_M_steer_high_B sig_type=std_logic lab=vdda}
T {steer to vdda while off} 1620 560 0 0 0.2 0.2 {}
T {Late bottom reset} -160 690 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=M_late_high
L=1
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l_M_late_high_D sig_type=std_logic lab=reset_late}
C {lab_pin.sym} -20 780 0 1 {name=l_M_late_high_G sig_type=std_logic lab=on}
C {lab_pin.sym} 20 750 0 0 {name=l_M_late_high_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 780 0 0 {name=l_M_late_high_B sig_type=std_logic lab=vdda}
T {slow rise, so the bottom plate lets go of the input only after the gate is off} 60 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 780 0 0 {name=M_late_low
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 540 750 0 0 {name=l_M_late_low_D sig_type=std_logic lab=reset_late}
C {lab_pin.sym} 500 780 0 1 {name=l_M_late_low_G sig_type=std_logic lab=on}
C {lab_pin.sym} 540 810 0 0 {name=l_M_late_low_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 780 0 0 {name=l_M_late_low_B sig_type=std_logic lab=vss}
T {fast fall at the start of track} 580 820 0 0 0.2 0.2 {}
T {Gate discharge} -160 950 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M_gate_cascode
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l_M_gate_cascode_D sig_type=std_logic lab=gate}
C {lab_pin.sym} -20 1040 0 1 {name=l_M_gate_cascode_G sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 1070 0 0 {name=l_M_gate_cascode_S sig_type=std_logic lab=gate_low}
C {lab_pin.sym} 20 1040 0 0 {name=l_M_gate_cascode_B sig_type=std_logic lab=vss}
T {cascode, keeps both drains within vdda} 60 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1040 0 0 {name=M_gate_off
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 540 1010 0 0 {name=l_M_gate_off_D sig_type=std_logic lab=gate_low}
C {lab_pin.sym} 500 1040 0 1 {name=l_M_gate_off_G sig_type=std_logic lab=onb}
C {lab_pin.sym} 540 1070 0 0 {name=l_M_gate_off_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1040 0 0 {name=l_M_gate_off_B sig_type=std_logic lab=vss}
T {gate to vss within 0.1 ns} 580 1080 0 0 0.2 0.2 {}
