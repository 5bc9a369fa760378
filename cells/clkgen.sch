v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* clkgen.sch  delay-line clock phase generator
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p_clk lab=clk}
C {ipin.sym} -400 -280 0 0 {name=p_awake lab=awake}
C {ipin.sym} -400 -260 0 0 {name=p_cal lab=cal}
C {ipin.sym} -400 -40 0 0 {name=p_strobe_enable lab=strobe_enable}
C {opin.sym} -400 -240 0 0 {name=p_trk lab=trk}
C {opin.sym} -400 -220 0 0 {name=p_trkb lab=trkb}
C {opin.sym} -400 -200 0 0 {name=p_ctrk lab=ctrk}
C {opin.sym} -400 -180 0 0 {name=p_ctrkb lab=ctrkb}
C {opin.sym} -400 -160 0 0 {name=p_rst lab=rst}
C {opin.sym} -400 -140 0 0 {name=p_rstb lab=rstb}
C {opin.sym} -400 -120 0 0 {name=p_phi_s lab=phi_s}
C {opin.sym} -400 -100 0 0 {name=p_phi_f lab=phi_f}
C {iopin.sym} -400 -80 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -400 -60 0 0 {name=p_vss lab=vss}
T {Every pfet is 0.18 um long. At ff_hot a 0.15 um pfet leaks about 48 nA/um, which would spend the sleep current budget.} -400 -420 0 0 0.25 0.25 {}
T {Asleep (awake low): track held on, rst high, phi_s low. phi_f is gated by strobe_enable, which the logic raises only on the first gated clock fall after a wake.} -400 -390 0 0 0.25 0.25 {}
T {Input buffer} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M_clock_in_p
L=0.18
W=1.3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l_M_clock_in_p_D sig_type=std_logic lab=clk_b}
C {lab_pin.sym} -20 0 0 0 {name=l_M_clock_in_p_G sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -30 0 1 {name=l_M_clock_in_p_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 0 0 1 {name=l_M_clock_in_p_B sig_type=std_logic lab=vdda}
T {small, light load on the clock gate} 120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M_clock_in_n
L=0.15
W=0.65
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l_M_clock_in_n_D sig_type=std_logic lab=clk_b}
C {lab_pin.sym} -20 100 0 0 {name=l_M_clock_in_n_G sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 130 0 1 {name=l_M_clock_in_n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l_M_clock_in_n_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=M_awake_inv_p
L=0.18
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l_M_awake_inv_p_D sig_type=std_logic lab=awake_b}
C {lab_pin.sym} -20 240 0 0 {name=l_M_awake_inv_p_G sig_type=std_logic lab=awake}
C {lab_pin.sym} 20 210 0 1 {name=l_M_awake_inv_p_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 240 0 1 {name=l_M_awake_inv_p_B sig_type=std_logic lab=vdda}
T {minimum, static input} 120 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=M_awake_inv_n
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l_M_awake_inv_n_D sig_type=std_logic lab=awake_b}
C {lab_pin.sym} -20 340 0 0 {name=l_M_awake_inv_n_G sig_type=std_logic lab=awake}
C {lab_pin.sym} 20 370 0 1 {name=l_M_awake_inv_n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 340 0 1 {name=l_M_awake_inv_n_B sig_type=std_logic lab=vss}
T {Delay cell} 700 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M_delay_a_p
L=0.9
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l_M_delay_a_p_D sig_type=std_logic lab=delay_mid}
C {lab_pin.sym} 680 0 0 0 {name=l_M_delay_a_p_G sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 720 -30 0 1 {name=l_M_delay_a_p_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 720 0 0 1 {name=l_M_delay_a_p_B sig_type=std_logic lab=vdda}
T {L sets T_d and T_tr: 0.9 keeps the track window at ff with cap high} 820 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M_delay_a_n
L=0.9
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l_M_delay_a_n_D sig_type=std_logic lab=delay_mid}
C {lab_pin.sym} 680 100 0 0 {name=l_M_delay_a_n_G sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 720 130 0 1 {name=l_M_delay_a_n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 100 0 1 {name=l_M_delay_a_n_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 240 0 0 {name=M_delay_b_p
L=0.9
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l_M_delay_b_p_D sig_type=std_logic lab=delay_out}
C {lab_pin.sym} 680 240 0 0 {name=l_M_delay_b_p_G sig_type=std_logic lab=delay_mid}
C {lab_pin.sym} 720 210 0 1 {name=l_M_delay_b_p_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 720 240 0 1 {name=l_M_delay_b_p_B sig_type=std_logic lab=vdda}
T {same device, second half of the delay} 820 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 340 0 0 {name=M_delay_b_n
L=0.9
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 720 310 0 1 {name=l_M_delay_b_n_D sig_type=std_logic lab=delay_out}
C {lab_pin.sym} 680 340 0 0 {name=l_M_delay_b_n_G sig_type=std_logic lab=delay_mid}
C {lab_pin.sym} 720 370 0 1 {name=l_M_delay_b_n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 340 0 1 {name=l_M_delay_b_n_B sig_type=std_logic lab=vss}
T {Flash strobe} 1400 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M_strobe_gate_pa
L=0.18
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l_M_strobe_gate_pa_D sig_type=std_logic lab=strobe_n}
C {lab_pin.sym} 1380 0 0 0 {name=l_M_strobe_gate_pa_G sig_type=std_logic lab=delay_out}
C {lab_pin.sym} 1420 -30 0 1 {name=l_M_strobe_gate_pa_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1420 0 0 1 {name=l_M_strobe_gate_pa_B sig_type=std_logic lab=vdda}
T {first of a x3 taper to 200 fF} 1520 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=M_strobe_gate_pb
L=0.18
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1420 130 0 1 {name=l_M_strobe_gate_pb_D sig_type=std_logic lab=strobe_n}
C {lab_pin.sym} 1380 100 0 0 {name=l_M_strobe_gate_pb_G sig_type=std_logic lab=strobe_enable}
C {lab_pin.sym} 1420 70 0 1 {name=l_M_strobe_gate_pb_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1420 100 0 1 {name=l_M_strobe_gate_pb_B sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M_strobe_gate_na
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l_M_strobe_gate_na_D sig_type=std_logic lab=strobe_n}
C {lab_pin.sym} 1380 200 0 0 {name=l_M_strobe_gate_na_G sig_type=std_logic lab=delay_out}
C {lab_pin.sym} 1420 230 0 1 {name=l_M_strobe_gate_na_S sig_type=std_logic lab=strobe_n_stack}
C {lab_pin.sym} 1420 200 0 1 {name=l_M_strobe_gate_na_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M_strobe_gate_nb
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l_M_strobe_gate_nb_D sig_type=std_logic lab=strobe_n_stack}
C {lab_pin.sym} 1380 300 0 0 {name=l_M_strobe_gate_nb_G sig_type=std_logic lab=strobe_enable}
C {lab_pin.sym} 1420 330 0 1 {name=l_M_strobe_gate_nb_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 300 0 1 {name=l_M_strobe_gate_nb_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 440 0 0 {name=M_strobe_d1_p
L=0.4
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l_M_strobe_d1_p_D sig_type=std_logic lab=strobe_1}
C {lab_pin.sym} 1380 440 0 0 {name=l_M_strobe_d1_p_G sig_type=std_logic lab=strobe_n}
C {lab_pin.sym} 1420 410 0 1 {name=l_M_strobe_d1_p_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1420 440 0 1 {name=l_M_strobe_d1_p_B sig_type=std_logic lab=vdda}
T {L 0.4 lengthens T_d by about 0.2 ns at ss_cold: the sign pair then closes 0.4 ns before phi_f there, not 0.2} 1520 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 540 0 0 {name=M_strobe_d1_n
L=0.4
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1420 510 0 1 {name=l_M_strobe_d1_n_D sig_type=std_logic lab=strobe_1}
C {lab_pin.sym} 1380 540 0 0 {name=l_M_strobe_d1_n_G sig_type=std_logic lab=strobe_n}
C {lab_pin.sym} 1420 570 0 1 {name=l_M_strobe_d1_n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 540 0 1 {name=l_M_strobe_d1_n_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 680 0 0 {name=M_strobe_d2_p
L=0.18
W=6
nf=2
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1420 710 0 1 {name=l_M_strobe_d2_p_D sig_type=std_logic lab=strobe_2}
C {lab_pin.sym} 1380 680 0 0 {name=l_M_strobe_d2_p_G sig_type=std_logic lab=strobe_1}
C {lab_pin.sym} 1420 650 0 1 {name=l_M_strobe_d2_p_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1420 680 0 1 {name=l_M_strobe_d2_p_B sig_type=std_logic lab=vdda}
T {x3 taper} 1520 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 780 0 0 {name=M_strobe_d2_n
L=0.15
W=3
nf=2
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1420 750 0 1 {name=l_M_strobe_d2_n_D sig_type=std_logic lab=strobe_2}
C {lab_pin.sym} 1380 780 0 0 {name=l_M_strobe_d2_n_G sig_type=std_logic lab=strobe_1}
C {lab_pin.sym} 1420 810 0 1 {name=l_M_strobe_d2_n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 780 0 1 {name=l_M_strobe_d2_n_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 920 0 0 {name=M_strobe_d3_p
L=0.18
W=16
nf=8
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1420 950 0 1 {name=l_M_strobe_d3_p_D sig_type=std_logic lab=phi_f}
C {lab_pin.sym} 1380 920 0 0 {name=l_M_strobe_d3_p_G sig_type=std_logic lab=strobe_2}
C {lab_pin.sym} 1420 890 0 1 {name=l_M_strobe_d3_p_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1420 920 0 1 {name=l_M_strobe_d3_p_B sig_type=std_logic lab=vdda}
T {200 fF of flash tails and line, 100 ps edge} 1520 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1020 0 0 {name=M_strobe_d3_n
L=0.15
W=8
nf=4
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1420 990 0 1 {name=l_M_strobe_d3_n_D sig_type=std_logic lab=phi_f}
C {lab_pin.sym} 1380 1020 0 0 {name=l_M_strobe_d3_n_G sig_type=std_logic lab=strobe_2}
C {lab_pin.sym} 1420 1050 0 1 {name=l_M_strobe_d3_n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1020 0 1 {name=l_M_strobe_d3_n_B sig_type=std_logic lab=vss}
T {Track pulse} 2100 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M_pulse_d1_p
L=0.18
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l_M_pulse_d1_p_D sig_type=std_logic lab=pulse_d1}
C {lab_pin.sym} 2080 0 0 0 {name=l_M_pulse_d1_p_G sig_type=std_logic lab=delay_out}
C {lab_pin.sym} 2120 -30 0 1 {name=l_M_pulse_d1_p_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2120 0 0 1 {name=l_M_pulse_d1_p_B sig_type=std_logic lab=vdda}
T {minimum, adds T_tr minus T_d} 2220 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=M_pulse_d1_n
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l_M_pulse_d1_n_D sig_type=std_logic lab=pulse_d1}
C {lab_pin.sym} 2080 100 0 0 {name=l_M_pulse_d1_n_G sig_type=std_logic lab=delay_out}
C {lab_pin.sym} 2120 130 0 1 {name=l_M_pulse_d1_n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 100 0 1 {name=l_M_pulse_d1_n_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 240 0 0 {name=M_pulse_d2_p
L=0.18
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l_M_pulse_d2_p_D sig_type=std_logic lab=pulse_end_b}
C {lab_pin.sym} 2080 240 0 0 {name=l_M_pulse_d2_p_G sig_type=std_logic lab=pulse_d1}
C {lab_pin.sym} 2120 210 0 1 {name=l_M_pulse_d2_p_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2120 240 0 1 {name=l_M_pulse_d2_p_B sig_type=std_logic lab=vdda}
T {minimum, adds T_tr minus T_d} 2220 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 340 0 0 {name=M_pulse_d2_n
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2120 310 0 1 {name=l_M_pulse_d2_n_D sig_type=std_logic lab=pulse_end_b}
C {lab_pin.sym} 2080 340 0 0 {name=l_M_pulse_d2_n_G sig_type=std_logic lab=pulse_d1}
C {lab_pin.sym} 2120 370 0 1 {name=l_M_pulse_d2_n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 340 0 1 {name=l_M_pulse_d2_n_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 480 0 0 {name=M_request_gate_pa
L=0.18
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2120 510 0 1 {name=l_M_request_gate_pa_D sig_type=std_logic lab=request_n_series}
C {lab_pin.sym} 2080 480 0 0 {name=l_M_request_gate_pa_G sig_type=std_logic lab=clk}
C {lab_pin.sym} 2120 450 0 1 {name=l_M_request_gate_pa_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2120 480 0 1 {name=l_M_request_gate_pa_B sig_type=std_logic lab=vdda}
T {fast clk to phi_s, series pair doubled} 2220 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 580 0 0 {name=M_request_gate_pb
L=0.18
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2120 610 0 1 {name=l_M_request_gate_pb_D sig_type=std_logic lab=request_n_series}
C {lab_pin.sym} 2080 580 0 0 {name=l_M_request_gate_pb_G sig_type=std_logic lab=pulse_end_b}
C {lab_pin.sym} 2120 550 0 1 {name=l_M_request_gate_pb_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2120 580 0 1 {name=l_M_request_gate_pb_B sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2100 680 0 0 {name=M_request_gate_pc
L=0.18
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2120 710 0 1 {name=l_M_request_gate_pc_D sig_type=std_logic lab=request_n}
C {lab_pin.sym} 2080 680 0 0 {name=l_M_request_gate_pc_G sig_type=std_logic lab=awake_b}
C {lab_pin.sym} 2120 650 0 1 {name=l_M_request_gate_pc_S sig_type=std_logic lab=request_n_series}
C {lab_pin.sym} 2120 680 0 1 {name=l_M_request_gate_pc_B sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2100 780 0 0 {name=M_request_gate_na
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=l_M_request_gate_na_D sig_type=std_logic lab=request_n}
C {lab_pin.sym} 2080 780 0 0 {name=l_M_request_gate_na_G sig_type=std_logic lab=clk}
C {lab_pin.sym} 2120 810 0 1 {name=l_M_request_gate_na_S sig_type=std_logic lab=request_n_stack}
C {lab_pin.sym} 2120 780 0 1 {name=l_M_request_gate_na_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 880 0 0 {name=M_request_gate_nb
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2120 850 0 1 {name=l_M_request_gate_nb_D sig_type=std_logic lab=request_n_stack}
C {lab_pin.sym} 2080 880 0 0 {name=l_M_request_gate_nb_G sig_type=std_logic lab=pulse_end_b}
C {lab_pin.sym} 2120 910 0 1 {name=l_M_request_gate_nb_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 880 0 1 {name=l_M_request_gate_nb_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 980 0 0 {name=M_request_gate_nc
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2120 950 0 1 {name=l_M_request_gate_nc_D sig_type=std_logic lab=request_n}
C {lab_pin.sym} 2080 980 0 0 {name=l_M_request_gate_nc_G sig_type=std_logic lab=awake_b}
C {lab_pin.sym} 2120 1010 0 1 {name=l_M_request_gate_nc_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 980 0 1 {name=l_M_request_gate_nc_B sig_type=std_logic lab=vss}
T {Non-overlap} 2800 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M_track_gate_pa
L=0.18
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l_M_track_gate_pa_D sig_type=std_logic lab=track_on_stack}
C {lab_pin.sym} 2780 0 0 0 {name=l_M_track_gate_pa_G sig_type=std_logic lab=request_n}
C {lab_pin.sym} 2820 -30 0 1 {name=l_M_track_gate_pa_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2820 0 0 1 {name=l_M_track_gate_pa_B sig_type=std_logic lab=vdda}
T {series pmos x4, track start} 2920 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 100 0 0 {name=M_track_gate_pb
L=0.18
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2820 130 0 1 {name=l_M_track_gate_pb_D sig_type=std_logic lab=track_on}
C {lab_pin.sym} 2780 100 0 0 {name=l_M_track_gate_pb_G sig_type=std_logic lab=phi_s}
C {lab_pin.sym} 2820 70 0 1 {name=l_M_track_gate_pb_S sig_type=std_logic lab=track_on_stack}
C {lab_pin.sym} 2820 100 0 1 {name=l_M_track_gate_pb_B sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=M_track_gate_na
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l_M_track_gate_na_D sig_type=std_logic lab=track_on}
C {lab_pin.sym} 2780 200 0 0 {name=l_M_track_gate_na_G sig_type=std_logic lab=request_n}
C {lab_pin.sym} 2820 230 0 1 {name=l_M_track_gate_na_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 200 0 1 {name=l_M_track_gate_na_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=M_track_gate_nb
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l_M_track_gate_nb_D sig_type=std_logic lab=track_on}
C {lab_pin.sym} 2780 300 0 0 {name=l_M_track_gate_nb_G sig_type=std_logic lab=phi_s}
C {lab_pin.sym} 2820 330 0 1 {name=l_M_track_gate_nb_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 300 0 1 {name=l_M_track_gate_nb_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 440 0 0 {name=M_sign_gate_pa
L=0.18
W=2.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2820 470 0 1 {name=l_M_sign_gate_pa_D sig_type=std_logic lab=sign_n}
C {lab_pin.sym} 2780 440 0 0 {name=l_M_sign_gate_pa_G sig_type=std_logic lab=request_n}
C {lab_pin.sym} 2820 410 0 1 {name=l_M_sign_gate_pa_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2820 440 0 1 {name=l_M_sign_gate_pa_B sig_type=std_logic lab=vdda}
T {three in series, drives phi_s driver} 2920 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 540 0 0 {name=M_sign_gate_pb
L=0.18
W=2.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l_M_sign_gate_pb_D sig_type=std_logic lab=sign_n}
C {lab_pin.sym} 2780 540 0 0 {name=l_M_sign_gate_pb_G sig_type=std_logic lab=trkb}
C {lab_pin.sym} 2820 510 0 1 {name=l_M_sign_gate_pb_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2820 540 0 1 {name=l_M_sign_gate_pb_B sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2800 640 0 0 {name=M_sign_gate_pc
L=0.18
W=2.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2820 670 0 1 {name=l_M_sign_gate_pc_D sig_type=std_logic lab=sign_n}
C {lab_pin.sym} 2780 640 0 0 {name=l_M_sign_gate_pc_G sig_type=std_logic lab=ctrkb}
C {lab_pin.sym} 2820 610 0 1 {name=l_M_sign_gate_pc_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2820 640 0 1 {name=l_M_sign_gate_pc_B sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2800 740 0 0 {name=M_sign_gate_na
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2820 710 0 1 {name=l_M_sign_gate_na_D sig_type=std_logic lab=sign_n}
C {lab_pin.sym} 2780 740 0 0 {name=l_M_sign_gate_na_G sig_type=std_logic lab=request_n}
C {lab_pin.sym} 2820 770 0 1 {name=l_M_sign_gate_na_S sig_type=std_logic lab=sign_n_stack}
C {lab_pin.sym} 2820 740 0 1 {name=l_M_sign_gate_na_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 840 0 0 {name=M_sign_gate_nb
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2820 810 0 1 {name=l_M_sign_gate_nb_D sig_type=std_logic lab=sign_n_stack}
C {lab_pin.sym} 2780 840 0 0 {name=l_M_sign_gate_nb_G sig_type=std_logic lab=trkb}
C {lab_pin.sym} 2820 870 0 1 {name=l_M_sign_gate_nb_S sig_type=std_logic lab=sign_n_stack_low}
C {lab_pin.sym} 2820 840 0 1 {name=l_M_sign_gate_nb_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 940 0 0 {name=M_sign_gate_nc
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2820 910 0 1 {name=l_M_sign_gate_nc_D sig_type=std_logic lab=sign_n_stack_low}
C {lab_pin.sym} 2780 940 0 0 {name=l_M_sign_gate_nc_G sig_type=std_logic lab=ctrkb}
C {lab_pin.sym} 2820 970 0 1 {name=l_M_sign_gate_nc_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 940 0 1 {name=l_M_sign_gate_nc_B sig_type=std_logic lab=vss}
T {Sign strobe} 3500 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=M_sign_drv_p
L=0.18
W=6
nf=2
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 3520 30 0 1 {name=l_M_sign_drv_p_D sig_type=std_logic lab=phi_s}
C {lab_pin.sym} 3480 0 0 0 {name=l_M_sign_drv_p_G sig_type=std_logic lab=sign_n}
C {lab_pin.sym} 3520 -30 0 1 {name=l_M_sign_drv_p_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3520 0 0 1 {name=l_M_sign_drv_p_B sig_type=std_logic lab=vdda}
T {about 70 fF: two 10/0.5 um sign comparator tails} 3620 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 100 0 0 {name=M_sign_drv_n
L=0.15
W=3
nf=2
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 3520 70 0 1 {name=l_M_sign_drv_n_D sig_type=std_logic lab=phi_s}
C {lab_pin.sym} 3480 100 0 0 {name=l_M_sign_drv_n_G sig_type=std_logic lab=sign_n}
C {lab_pin.sym} 3520 130 0 1 {name=l_M_sign_drv_n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 100 0 1 {name=l_M_sign_drv_n_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 220 0 0 {name=M_sign_drv_n_second
L=0.15
W=3
nf=2
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 3520 190 0 1 {name=l_M_sign_drv_n_second_D sig_type=std_logic lab=phi_s}
C {lab_pin.sym} 3480 220 0 0 {name=l_M_sign_drv_n_second_G sig_type=std_logic lab=sign_n}
C {lab_pin.sym} 3520 250 0 1 {name=l_M_sign_drv_n_second_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 220 0 1 {name=l_M_sign_drv_n_second_B sig_type=std_logic lab=vss}
T {A second 3 um device, not one of 6 um: a single 6 um nfet falls in a kit bin that fails at ff_cold_rc_high. Together they pull the 70 fF of the sign comparator tails down so that track starts earlier.} 3620 210 0 0 0.2 0.2 {}
T {Track select} 4200 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=M_cal_inv_p
L=0.18
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4220 30 0 1 {name=l_M_cal_inv_p_D sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 4180 0 0 0 {name=l_M_cal_inv_p_G sig_type=std_logic lab=cal}
C {lab_pin.sym} 4220 -30 0 1 {name=l_M_cal_inv_p_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4220 0 0 1 {name=l_M_cal_inv_p_B sig_type=std_logic lab=vdda}
T {minimum, static input} 4320 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 100 0 0 {name=M_cal_inv_n
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4220 70 0 1 {name=l_M_cal_inv_n_D sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 4180 100 0 0 {name=l_M_cal_inv_n_G sig_type=std_logic lab=cal}
C {lab_pin.sym} 4220 130 0 1 {name=l_M_cal_inv_n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 100 0 1 {name=l_M_cal_inv_n_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 240 0 0 {name=M_input_gate_pa
L=0.18
W=6
nf=3
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4220 270 0 1 {name=l_M_input_gate_pa_D sig_type=std_logic lab=input_n}
C {lab_pin.sym} 4180 240 0 0 {name=l_M_input_gate_pa_G sig_type=std_logic lab=track_on}
C {lab_pin.sym} 4220 210 0 1 {name=l_M_input_gate_pa_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4220 240 0 1 {name=l_M_input_gate_pa_B sig_type=std_logic lab=vdda}
T {series pair x2, drives the trk and trkb pre-drivers} 4320 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 340 0 0 {name=M_input_gate_pb
L=0.18
W=6
nf=3
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4220 370 0 1 {name=l_M_input_gate_pb_D sig_type=std_logic lab=input_n}
C {lab_pin.sym} 4180 340 0 0 {name=l_M_input_gate_pb_G sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 4220 310 0 1 {name=l_M_input_gate_pb_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4220 340 0 1 {name=l_M_input_gate_pb_B sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 4200 440 0 0 {name=M_input_gate_na
L=0.15
W=9
nf=5
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4220 410 0 1 {name=l_M_input_gate_na_D sig_type=std_logic lab=input_n}
C {lab_pin.sym} 4180 440 0 0 {name=l_M_input_gate_na_G sig_type=std_logic lab=track_on}
C {lab_pin.sym} 4220 470 0 1 {name=l_M_input_gate_na_S sig_type=std_logic lab=input_n_stack}
C {lab_pin.sym} 4220 440 0 1 {name=l_M_input_gate_na_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4200 540 0 0 {name=M_input_gate_nb
L=0.15
W=9
nf=5
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4220 510 0 1 {name=l_M_input_gate_nb_D sig_type=std_logic lab=input_n_stack}
C {lab_pin.sym} 4180 540 0 0 {name=l_M_input_gate_nb_G sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 4220 570 0 1 {name=l_M_input_gate_nb_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 540 0 1 {name=l_M_input_gate_nb_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 680 0 0 {name=M_cal_gate_pa
L=0.18
W=6
nf=3
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4220 710 0 1 {name=l_M_cal_gate_pa_D sig_type=std_logic lab=cal_n}
C {lab_pin.sym} 4180 680 0 0 {name=l_M_cal_gate_pa_G sig_type=std_logic lab=track_on}
C {lab_pin.sym} 4220 650 0 1 {name=l_M_cal_gate_pa_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4220 680 0 1 {name=l_M_cal_gate_pa_B sig_type=std_logic lab=vdda}
T {series pair x2, drives the ctrk and ctrkb pre-drivers} 4320 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 780 0 0 {name=M_cal_gate_pb
L=0.18
W=6
nf=3
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4220 810 0 1 {name=l_M_cal_gate_pb_D sig_type=std_logic lab=cal_n}
C {lab_pin.sym} 4180 780 0 0 {name=l_M_cal_gate_pb_G sig_type=std_logic lab=cal}
C {lab_pin.sym} 4220 750 0 1 {name=l_M_cal_gate_pb_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4220 780 0 1 {name=l_M_cal_gate_pb_B sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 4200 880 0 0 {name=M_cal_gate_na
L=0.15
W=9
nf=5
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4220 850 0 1 {name=l_M_cal_gate_na_D sig_type=std_logic lab=cal_n}
C {lab_pin.sym} 4180 880 0 0 {name=l_M_cal_gate_na_G sig_type=std_logic lab=track_on}
C {lab_pin.sym} 4220 910 0 1 {name=l_M_cal_gate_na_S sig_type=std_logic lab=cal_n_stack}
C {lab_pin.sym} 4220 880 0 1 {name=l_M_cal_gate_na_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4200 980 0 0 {name=M_cal_gate_nb
L=0.15
W=9
nf=5
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4220 950 0 1 {name=l_M_cal_gate_nb_D sig_type=std_logic lab=cal_n_stack}
C {lab_pin.sym} 4180 980 0 0 {name=l_M_cal_gate_nb_G sig_type=std_logic lab=cal}
C {lab_pin.sym} 4220 1010 0 1 {name=l_M_cal_gate_nb_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 980 0 1 {name=l_M_cal_gate_nb_B sig_type=std_logic lab=vss}
T {Track drivers} 4900 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 0 0 0 {name=M_trk_drv_p
L=0.18
W=48
nf=24
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4920 30 0 1 {name=l_M_trk_drv_p_D sig_type=std_logic lab=trk}
C {lab_pin.sym} 4880 0 0 0 {name=l_M_trk_drv_p_G sig_type=std_logic lab=input_d}
C {lab_pin.sym} 4920 -30 0 1 {name=l_M_trk_drv_p_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4920 0 0 1 {name=l_M_trk_drv_p_B sig_type=std_logic lab=vdda}
T {about 0.45 pF: two pass nfets and two pfet dummies} 5020 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 100 0 0 {name=M_trk_drv_n
L=0.15
W=18
nf=9
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4920 70 0 1 {name=l_M_trk_drv_n_D sig_type=std_logic lab=trk}
C {lab_pin.sym} 4880 100 0 0 {name=l_M_trk_drv_n_G sig_type=std_logic lab=input_d}
C {lab_pin.sym} 4920 130 0 1 {name=l_M_trk_drv_n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 4920 100 0 1 {name=l_M_trk_drv_n_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4900 240 0 0 {name=M_trkb_pre_p
L=0.18
W=12
nf=6
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4920 270 0 1 {name=l_M_trkb_pre_p_D sig_type=std_logic lab=input_p}
C {lab_pin.sym} 4880 240 0 0 {name=l_M_trkb_pre_p_G sig_type=std_logic lab=input_n}
C {lab_pin.sym} 4920 210 0 1 {name=l_M_trkb_pre_p_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4920 240 0 1 {name=l_M_trkb_pre_p_B sig_type=std_logic lab=vdda}
T {drives the trkb driver, delay matched below} 5020 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 340 0 0 {name=M_trkb_pre_n
L=0.15
W=4.5
nf=3
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4920 310 0 1 {name=l_M_trkb_pre_n_D sig_type=std_logic lab=input_p}
C {lab_pin.sym} 4880 340 0 0 {name=l_M_trkb_pre_n_G sig_type=std_logic lab=input_n}
C {lab_pin.sym} 4920 370 0 1 {name=l_M_trkb_pre_n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 4920 340 0 1 {name=l_M_trkb_pre_n_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4900 480 0 0 {name=M_trkb_drv_p
L=0.18
W=48
nf=24
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4920 510 0 1 {name=l_M_trkb_drv_p_D sig_type=std_logic lab=trkb}
C {lab_pin.sym} 4880 480 0 0 {name=l_M_trkb_drv_p_G sig_type=std_logic lab=input_p}
C {lab_pin.sym} 4920 450 0 1 {name=l_M_trkb_drv_p_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4920 480 0 1 {name=l_M_trkb_drv_p_B sig_type=std_logic lab=vdda}
T {about 0.65 pF: two pass pfets and two nfet dummies} 5020 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 580 0 0 {name=M_trkb_drv_n
L=0.15
W=18
nf=9
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4920 550 0 1 {name=l_M_trkb_drv_n_D sig_type=std_logic lab=trkb}
C {lab_pin.sym} 4880 580 0 0 {name=l_M_trkb_drv_n_G sig_type=std_logic lab=input_p}
C {lab_pin.sym} 4920 610 0 1 {name=l_M_trkb_drv_n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 4920 580 0 1 {name=l_M_trkb_drv_n_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4900 720 0 0 {name=M_ctrk_drv_p
L=0.18
W=48
nf=24
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4920 750 0 1 {name=l_M_ctrk_drv_p_D sig_type=std_logic lab=ctrk}
C {lab_pin.sym} 4880 720 0 0 {name=l_M_ctrk_drv_p_G sig_type=std_logic lab=cal_d}
C {lab_pin.sym} 4920 690 0 1 {name=l_M_ctrk_drv_p_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4920 720 0 1 {name=l_M_ctrk_drv_p_B sig_type=std_logic lab=vdda}
T {about 0.45 pF: two pass nfets and two pfet dummies} 5020 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 820 0 0 {name=M_ctrk_drv_n
L=0.15
W=18
nf=9
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4920 790 0 1 {name=l_M_ctrk_drv_n_D sig_type=std_logic lab=ctrk}
C {lab_pin.sym} 4880 820 0 0 {name=l_M_ctrk_drv_n_G sig_type=std_logic lab=cal_d}
C {lab_pin.sym} 4920 850 0 1 {name=l_M_ctrk_drv_n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 4920 820 0 1 {name=l_M_ctrk_drv_n_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4900 960 0 0 {name=M_ctrkb_pre_p
L=0.18
W=12
nf=6
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4920 990 0 1 {name=l_M_ctrkb_pre_p_D sig_type=std_logic lab=cal_p}
C {lab_pin.sym} 4880 960 0 0 {name=l_M_ctrkb_pre_p_G sig_type=std_logic lab=cal_n}
C {lab_pin.sym} 4920 930 0 1 {name=l_M_ctrkb_pre_p_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4920 960 0 1 {name=l_M_ctrkb_pre_p_B sig_type=std_logic lab=vdda}
T {drives the ctrkb driver, delay matched below} 5020 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 1060 0 0 {name=M_ctrkb_pre_n
L=0.15
W=4.5
nf=3
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4920 1030 0 1 {name=l_M_ctrkb_pre_n_D sig_type=std_logic lab=cal_p}
C {lab_pin.sym} 4880 1060 0 0 {name=l_M_ctrkb_pre_n_G sig_type=std_logic lab=cal_n}
C {lab_pin.sym} 4920 1090 0 1 {name=l_M_ctrkb_pre_n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 4920 1060 0 1 {name=l_M_ctrkb_pre_n_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4900 1200 0 0 {name=M_ctrkb_drv_p
L=0.18
W=48
nf=24
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4920 1230 0 1 {name=l_M_ctrkb_drv_p_D sig_type=std_logic lab=ctrkb}
C {lab_pin.sym} 4880 1200 0 0 {name=l_M_ctrkb_drv_p_G sig_type=std_logic lab=cal_p}
C {lab_pin.sym} 4920 1170 0 1 {name=l_M_ctrkb_drv_p_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4920 1200 0 1 {name=l_M_ctrkb_drv_p_B sig_type=std_logic lab=vdda}
T {about 0.65 pF: two pass pfets and two nfet dummies} 5020 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 1300 0 0 {name=M_ctrkb_drv_n
L=0.15
W=18
nf=9
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4920 1270 0 1 {name=l_M_ctrkb_drv_n_D sig_type=std_logic lab=ctrkb}
C {lab_pin.sym} 4880 1300 0 0 {name=l_M_ctrkb_drv_n_G sig_type=std_logic lab=cal_p}
C {lab_pin.sym} 4920 1330 0 1 {name=l_M_ctrkb_drv_n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 4920 1300 0 1 {name=l_M_ctrkb_drv_n_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4900 1440 0 0 {name=M_rst_drv_p
L=0.18
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4920 1470 0 1 {name=l_M_rst_drv_p_D sig_type=std_logic lab=rst}
C {lab_pin.sym} 4880 1440 0 0 {name=l_M_rst_drv_p_G sig_type=std_logic lab=rstb}
C {lab_pin.sym} 4920 1410 0 1 {name=l_M_rst_drv_p_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4920 1440 0 1 {name=l_M_rst_drv_p_B sig_type=std_logic lab=vdda}
T {complement only, the stage leaves rst open} 5020 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 1540 0 0 {name=M_rst_drv_n
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4920 1510 0 1 {name=l_M_rst_drv_n_D sig_type=std_logic lab=rst}
C {lab_pin.sym} 4880 1540 0 0 {name=l_M_rst_drv_n_G sig_type=std_logic lab=rstb}
C {lab_pin.sym} 4920 1570 0 1 {name=l_M_rst_drv_n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 4920 1540 0 1 {name=l_M_rst_drv_n_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4900 1920 0 0 {name=M_rstb_drv_p
L=0.18
W=3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4920 1950 0 1 {name=l_M_rstb_drv_p_D sig_type=std_logic lab=rstb}
C {lab_pin.sym} 4880 1920 0 0 {name=l_M_rstb_drv_p_G sig_type=std_logic lab=sign_n}
C {lab_pin.sym} 4920 1890 0 1 {name=l_M_rstb_drv_p_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4920 1920 0 1 {name=l_M_rstb_drv_p_B sig_type=std_logic lab=vdda}
T {Fed from sign_n beside phi_s, so the chopper pairs open as phi_s falls, before track starts; 3 um for the chopper reset gate and its wiring.} 5020 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 2020 0 0 {name=M_rstb_drv_n
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4920 1990 0 1 {name=l_M_rstb_drv_n_D sig_type=std_logic lab=rstb}
C {lab_pin.sym} 4880 2020 0 0 {name=l_M_rstb_drv_n_G sig_type=std_logic lab=sign_n}
C {lab_pin.sym} 4920 2050 0 1 {name=l_M_rstb_drv_n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 4920 2020 0 1 {name=l_M_rstb_drv_n_B sig_type=std_logic lab=vss}
T {Skew match} 5600 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 0 0 0 {name=M_trk_delay_n
L=0.15
W=4.5
nf=3
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 5620 -30 0 1 {name=l_M_trk_delay_n_D sig_type=std_logic lab=input_n}
C {lab_pin.sym} 5580 0 0 0 {name=l_M_trk_delay_n_G sig_type=std_logic lab=vdda}
C {lab_pin.sym} 5620 30 0 1 {name=l_M_trk_delay_n_S sig_type=std_logic lab=input_d}
C {lab_pin.sym} 5620 0 0 1 {name=l_M_trk_delay_n_B sig_type=std_logic lab=vss}
T {always on: the delay of the trkb pre-inverter, so trk and trkb switch together} 5720 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 100 0 0 {name=M_trk_delay_p
L=0.18
W=12
nf=6
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 5620 130 0 1 {name=l_M_trk_delay_p_D sig_type=std_logic lab=input_d}
C {lab_pin.sym} 5580 100 0 0 {name=l_M_trk_delay_p_G sig_type=std_logic lab=vss}
C {lab_pin.sym} 5620 70 0 1 {name=l_M_trk_delay_p_S sig_type=std_logic lab=input_n}
C {lab_pin.sym} 5620 100 0 1 {name=l_M_trk_delay_p_B sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 5600 240 0 0 {name=M_ctrk_delay_n
L=0.15
W=4.5
nf=3
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 5620 210 0 1 {name=l_M_ctrk_delay_n_D sig_type=std_logic lab=cal_n}
C {lab_pin.sym} 5580 240 0 0 {name=l_M_ctrk_delay_n_G sig_type=std_logic lab=vdda}
C {lab_pin.sym} 5620 270 0 1 {name=l_M_ctrk_delay_n_S sig_type=std_logic lab=cal_d}
C {lab_pin.sym} 5620 240 0 1 {name=l_M_ctrk_delay_n_B sig_type=std_logic lab=vss}
T {always on: the delay of the ctrkb pre-inverter, so ctrk and ctrkb switch together} 5720 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 340 0 0 {name=M_ctrk_delay_p
L=0.18
W=12
nf=6
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 5620 370 0 1 {name=l_M_ctrk_delay_p_D sig_type=std_logic lab=cal_d}
C {lab_pin.sym} 5580 340 0 0 {name=l_M_ctrk_delay_p_G sig_type=std_logic lab=vss}
C {lab_pin.sym} 5620 310 0 1 {name=l_M_ctrk_delay_p_S sig_type=std_logic lab=cal_n}
C {lab_pin.sym} 5620 340 0 1 {name=l_M_ctrk_delay_p_B sig_type=std_logic lab=vdda}
