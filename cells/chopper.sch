v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* chopper.sch  sign-steered chopper and flash input reset
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p_csp lab=csp}
C {iopin.sym} -600 -380 0 0 {name=p_csn lab=csn}
C {iopin.sym} -600 -360 0 0 {name=p_fp lab=fp}
C {iopin.sym} -600 -340 0 0 {name=p_fn lab=fn}
C {ipin.sym} -600 -320 0 0 {name=p_dp lab=dp}
C {ipin.sym} -600 -300 0 0 {name=p_dn lab=dn}
C {ipin.sym} -600 -280 0 0 {name=p_rst lab=rst}
C {ipin.sym} -600 -260 0 0 {name=p_rstb lab=rstb}
C {iopin.sym} -600 -240 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -600 -220 0 0 {name=p_vss lab=vss}
T {Straight pair} -160 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M_straight_positive_n
L=0.15
W=8
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_M_straight_positive_n_D sig_type=std_logic lab=csp}
C {lab_pin.sym} -20 0 0 1 {name=l_M_straight_positive_n_G sig_type=std_logic lab=straight}
C {lab_pin.sym} 20 30 0 0 {name=l_M_straight_positive_n_S sig_type=std_logic lab=fp}
C {lab_pin.sym} 20 0 0 0 {name=l_M_straight_positive_n_B sig_type=std_logic lab=vss}
T {lvt: a regular gate is off near 0.85 V at ss_cold} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=M_straight_positive_p
L=0.35
W=20
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l_M_straight_positive_p_D sig_type=std_logic lab=csp}
C {lab_pin.sym} 500 0 0 1 {name=l_M_straight_positive_p_G sig_type=std_logic lab=straight_bar}
C {lab_pin.sym} 540 -30 0 0 {name=l_M_straight_positive_p_S sig_type=std_logic lab=fp}
C {lab_pin.sym} 540 0 0 0 {name=l_M_straight_positive_p_B sig_type=std_logic lab=vdda}
T {808 ohm worst over 0.6 to 1.1 V at ss_cold, 130 ps on 160 fF} 580 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=M_straight_negative_n
L=0.15
W=8
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l_M_straight_negative_n_D sig_type=std_logic lab=csn}
C {lab_pin.sym} 1020 0 0 1 {name=l_M_straight_negative_n_G sig_type=std_logic lab=straight}
C {lab_pin.sym} 1060 30 0 0 {name=l_M_straight_negative_n_S sig_type=std_logic lab=fn}
C {lab_pin.sym} 1060 0 0 0 {name=l_M_straight_negative_n_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 0 0 0 {name=M_straight_negative_p
L=0.35
W=20
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1580 30 0 0 {name=l_M_straight_negative_p_D sig_type=std_logic lab=csn}
C {lab_pin.sym} 1540 0 0 1 {name=l_M_straight_negative_p_G sig_type=std_logic lab=straight_bar}
C {lab_pin.sym} 1580 -30 0 0 {name=l_M_straight_negative_p_S sig_type=std_logic lab=fn}
C {lab_pin.sym} 1580 0 0 0 {name=l_M_straight_negative_p_B sig_type=std_logic lab=vdda}
T {Crossed pair} -160 170 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=M_crossed_positive_n
L=0.15
W=8
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l_M_crossed_positive_n_D sig_type=std_logic lab=csp}
C {lab_pin.sym} -20 260 0 1 {name=l_M_crossed_positive_n_G sig_type=std_logic lab=crossed}
C {lab_pin.sym} 20 290 0 0 {name=l_M_crossed_positive_n_S sig_type=std_logic lab=fn}
C {lab_pin.sym} 20 260 0 0 {name=l_M_crossed_positive_n_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 260 0 0 {name=M_crossed_positive_p
L=0.35
W=20
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l_M_crossed_positive_p_D sig_type=std_logic lab=csp}
C {lab_pin.sym} 500 260 0 1 {name=l_M_crossed_positive_p_G sig_type=std_logic lab=crossed_bar}
C {lab_pin.sym} 540 230 0 0 {name=l_M_crossed_positive_p_S sig_type=std_logic lab=fn}
C {lab_pin.sym} 540 260 0 0 {name=l_M_crossed_positive_p_B sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 260 0 0 {name=M_crossed_negative_n
L=0.15
W=8
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l_M_crossed_negative_n_D sig_type=std_logic lab=csn}
C {lab_pin.sym} 1020 260 0 1 {name=l_M_crossed_negative_n_G sig_type=std_logic lab=crossed}
C {lab_pin.sym} 1060 290 0 0 {name=l_M_crossed_negative_n_S sig_type=std_logic lab=fp}
C {lab_pin.sym} 1060 260 0 0 {name=l_M_crossed_negative_n_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 260 0 0 {name=M_crossed_negative_p
L=0.35
W=20
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1580 290 0 0 {name=l_M_crossed_negative_p_D sig_type=std_logic lab=csn}
C {lab_pin.sym} 1540 260 0 1 {name=l_M_crossed_negative_p_G sig_type=std_logic lab=crossed_bar}
C {lab_pin.sym} 1580 230 0 0 {name=l_M_crossed_negative_p_S sig_type=std_logic lab=fp}
C {lab_pin.sym} 1580 260 0 0 {name=l_M_crossed_negative_p_B sig_type=std_logic lab=vdda}
T {Flash input reset} -160 430 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=M_reset_n
L=0.15
W=6
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l_M_reset_n_D sig_type=std_logic lab=fp}
C {lab_pin.sym} -20 520 0 1 {name=l_M_reset_n_G sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 550 0 0 {name=l_M_reset_n_S sig_type=std_logic lab=fn}
C {lab_pin.sym} 20 520 0 0 {name=l_M_reset_n_B sig_type=std_logic lab=vss}
T {1 kohm at ss_cold: 0.1 ns, so no memory of full scale} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 520 0 0 {name=M_reset_p
L=0.35
W=16
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 540 550 0 0 {name=l_M_reset_p_D sig_type=std_logic lab=fp}
C {lab_pin.sym} 500 520 0 1 {name=l_M_reset_p_G sig_type=std_logic lab=reset_bar}
C {lab_pin.sym} 540 490 0 0 {name=l_M_reset_p_S sig_type=std_logic lab=fn}
C {lab_pin.sym} 540 520 0 0 {name=l_M_reset_p_B sig_type=std_logic lab=vdda}
T {Reset held until a pair is chosen} -160 690 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=M_pending_a
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l_M_pending_a_D sig_type=std_logic lab=decided}
C {lab_pin.sym} -20 780 0 1 {name=l_M_pending_a_G sig_type=std_logic lab=dp}
C {lab_pin.sym} 20 750 0 0 {name=l_M_pending_a_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 780 0 0 {name=l_M_pending_a_B sig_type=std_logic lab=vdda}
T {decided within 0.2 ns into 14 fF of wiring at ss_cold} 60 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 780 0 0 {name=M_pending_b
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 540 810 0 0 {name=l_M_pending_b_D sig_type=std_logic lab=decided}
C {lab_pin.sym} 500 780 0 1 {name=l_M_pending_b_G sig_type=std_logic lab=dn}
C {lab_pin.sym} 540 750 0 0 {name=l_M_pending_b_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 540 780 0 0 {name=l_M_pending_b_B sig_type=std_logic lab=vdda}
T {as pending_a} 580 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 780 0 0 {name=M_pending_c
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1060 750 0 0 {name=l_M_pending_c_D sig_type=std_logic lab=decided}
C {lab_pin.sym} 1020 780 0 1 {name=l_M_pending_c_G sig_type=std_logic lab=dp}
C {lab_pin.sym} 1060 810 0 0 {name=l_M_pending_c_S sig_type=std_logic lab=pending_stack}
C {lab_pin.sym} 1060 780 0 0 {name=l_M_pending_c_B sig_type=std_logic lab=vss}
T {1 um: light load on dp and dn} 1100 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 780 0 0 {name=M_pending_d
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1580 750 0 0 {name=l_M_pending_d_D sig_type=std_logic lab=pending_stack}
C {lab_pin.sym} 1540 780 0 1 {name=l_M_pending_d_G sig_type=std_logic lab=dn}
C {lab_pin.sym} 1580 810 0 0 {name=l_M_pending_d_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 780 0 0 {name=l_M_pending_d_B sig_type=std_logic lab=vss}
T {as pending_c} 1620 820 0 0 0.2 0.2 {}
T {} -160 950 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=M_reset_nand_a
L=0.15
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l_M_reset_nand_a_D sig_type=std_logic lab=reset}
C {lab_pin.sym} -20 1040 0 1 {name=l_M_reset_nand_a_G sig_type=std_logic lab=rstb}
C {lab_pin.sym} 20 1010 0 0 {name=l_M_reset_nand_a_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 1040 0 0 {name=l_M_reset_nand_a_B sig_type=std_logic lab=vdda}
T {4 um: rstb opens the pairs at the start of track} 60 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1040 0 0 {name=M_reset_nand_b
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 540 1070 0 0 {name=l_M_reset_nand_b_D sig_type=std_logic lab=reset}
C {lab_pin.sym} 500 1040 0 1 {name=l_M_reset_nand_b_G sig_type=std_logic lab=decided}
C {lab_pin.sym} 540 1010 0 0 {name=l_M_reset_nand_b_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 540 1040 0 0 {name=l_M_reset_nand_b_B sig_type=std_logic lab=vdda}
T {1 um: light load on decided} 580 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1040 0 0 {name=M_reset_nand_c
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 0 {name=l_M_reset_nand_c_D sig_type=std_logic lab=reset}
C {lab_pin.sym} 1020 1040 0 1 {name=l_M_reset_nand_c_G sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1060 1070 0 0 {name=l_M_reset_nand_c_S sig_type=std_logic lab=reset_stack}
C {lab_pin.sym} 1060 1040 0 0 {name=l_M_reset_nand_c_B sig_type=std_logic lab=vss}
T {reset falls within 0.1 ns into 22 fF of wiring and the 6 um gate} 1100 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1040 0 0 {name=M_reset_nand_d
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1580 1010 0 0 {name=l_M_reset_nand_d_D sig_type=std_logic lab=reset_stack}
C {lab_pin.sym} 1540 1040 0 1 {name=l_M_reset_nand_d_G sig_type=std_logic lab=decided}
C {lab_pin.sym} 1580 1070 0 0 {name=l_M_reset_nand_d_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1040 0 0 {name=l_M_reset_nand_d_B sig_type=std_logic lab=vss}
T {as reset_nand_c} 1620 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1040 0 0 {name=M_reset_inv_n
L=0.15
W=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2100 1010 0 0 {name=l_M_reset_inv_n_D sig_type=std_logic lab=reset_bar}
C {lab_pin.sym} 2060 1040 0 1 {name=l_M_reset_inv_n_G sig_type=std_logic lab=reset}
C {lab_pin.sym} 2100 1070 0 0 {name=l_M_reset_inv_n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1040 0 0 {name=l_M_reset_inv_n_B sig_type=std_logic lab=vss}
T {pulls the pfet gate down in reset} 2140 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1040 0 0 {name=M_reset_inv_p
L=0.15
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2620 1070 0 0 {name=l_M_reset_inv_p_D sig_type=std_logic lab=reset_bar}
C {lab_pin.sym} 2580 1040 0 1 {name=l_M_reset_inv_p_G sig_type=std_logic lab=reset}
C {lab_pin.sym} 2620 1010 0 0 {name=l_M_reset_inv_p_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2620 1040 0 0 {name=l_M_reset_inv_p_B sig_type=std_logic lab=vdda}
T {drives 47 fF of pfet gate and 19 fF of wiring} 2660 1080 0 0 0.2 0.2 {}
T {Raw output inverters} -160 1210 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M_dp_bar_n
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l_M_dp_bar_n_D sig_type=std_logic lab=dp_bar}
C {lab_pin.sym} -20 1300 0 1 {name=l_M_dp_bar_n_G sig_type=std_logic lab=dp}
C {lab_pin.sym} 20 1330 0 0 {name=l_M_dp_bar_n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l_M_dp_bar_n_B sig_type=std_logic lab=vss}
T {dp_bar falls 0.1 ns after dp rises: opens the pair} 60 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1300 0 0 {name=M_dp_bar_p
L=0.15
W=1.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 540 1330 0 0 {name=l_M_dp_bar_p_D sig_type=std_logic lab=dp_bar}
C {lab_pin.sym} 500 1300 0 1 {name=l_M_dp_bar_p_G sig_type=std_logic lab=dp}
C {lab_pin.sym} 540 1270 0 0 {name=l_M_dp_bar_p_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 540 1300 0 0 {name=l_M_dp_bar_p_B sig_type=std_logic lab=vdda}
T {dp_bar rises before reset_bar, against the 6 um pull-up} 580 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1300 0 0 {name=M_dn_bar_n
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 0 {name=l_M_dn_bar_n_D sig_type=std_logic lab=dn_bar}
C {lab_pin.sym} 1020 1300 0 1 {name=l_M_dn_bar_n_G sig_type=std_logic lab=dn}
C {lab_pin.sym} 1060 1330 0 0 {name=l_M_dn_bar_n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1300 0 0 {name=l_M_dn_bar_n_B sig_type=std_logic lab=vss}
T {as dp_bar_n} 1100 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1300 0 0 {name=M_dn_bar_p
L=0.15
W=1.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1580 1330 0 0 {name=l_M_dn_bar_p_D sig_type=std_logic lab=dn_bar}
C {lab_pin.sym} 1540 1300 0 1 {name=l_M_dn_bar_p_G sig_type=std_logic lab=dn}
C {lab_pin.sym} 1580 1270 0 0 {name=l_M_dn_bar_p_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1580 1300 0 0 {name=l_M_dn_bar_p_B sig_type=std_logic lab=vdda}
T {as dp_bar_p} 1620 1340 0 0 0.2 0.2 {}
T {Straight gate: dp low and dn high, reset open} -160 1470 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=M_straight_nand_a
L=0.15
W=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l_M_straight_nand_a_D sig_type=std_logic lab=straight_bar}
C {lab_pin.sym} -20 1560 0 1 {name=l_M_straight_nand_a_G sig_type=std_logic lab=dp_bar}
C {lab_pin.sym} 20 1530 0 0 {name=l_M_straight_nand_a_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 1560 0 0 {name=l_M_straight_nand_a_B sig_type=std_logic lab=vdda}
T {pull-up that opens the pair after a decision: 150 fF} 60 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1560 0 0 {name=M_straight_nand_b
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 540 1590 0 0 {name=l_M_straight_nand_b_D sig_type=std_logic lab=straight_bar}
C {lab_pin.sym} 500 1560 0 1 {name=l_M_straight_nand_b_G sig_type=std_logic lab=dn}
C {lab_pin.sym} 540 1530 0 0 {name=l_M_straight_nand_b_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 540 1560 0 0 {name=l_M_straight_nand_b_B sig_type=std_logic lab=vdda}
T {held during a decision; light load on dn} 580 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1560 0 0 {name=M_straight_nand_c
L=0.15
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1060 1590 0 0 {name=l_M_straight_nand_c_D sig_type=std_logic lab=straight_bar}
C {lab_pin.sym} 1020 1560 0 1 {name=l_M_straight_nand_c_G sig_type=std_logic lab=reset_bar}
C {lab_pin.sym} 1060 1530 0 0 {name=l_M_straight_nand_c_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1060 1560 0 0 {name=l_M_straight_nand_c_B sig_type=std_logic lab=vdda}
T {break before make; opens the pair from rstb} 1100 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1560 0 0 {name=M_straight_nand_d
L=0.15
W=6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1580 1530 0 0 {name=l_M_straight_nand_d_D sig_type=std_logic lab=straight_bar}
C {lab_pin.sym} 1540 1560 0 1 {name=l_M_straight_nand_d_G sig_type=std_logic lab=dp_bar}
C {lab_pin.sym} 1580 1590 0 0 {name=l_M_straight_nand_d_S sig_type=std_logic lab=straight_stack_a}
C {lab_pin.sym} 1580 1560 0 0 {name=l_M_straight_nand_d_B sig_type=std_logic lab=vss}
T {stack of three drives 2 x 59 fF of pfet gate and 32 fF of wiring} 1620 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1560 0 0 {name=M_straight_nand_e
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2100 1530 0 0 {name=l_M_straight_nand_e_D sig_type=std_logic lab=straight_stack_a}
C {lab_pin.sym} 2060 1560 0 1 {name=l_M_straight_nand_e_G sig_type=std_logic lab=dn}
C {lab_pin.sym} 2100 1590 0 0 {name=l_M_straight_nand_e_S sig_type=std_logic lab=straight_stack_b}
C {lab_pin.sym} 2100 1560 0 0 {name=l_M_straight_nand_e_B sig_type=std_logic lab=vss}
T {4 um: its gate loads the sign decision} 2140 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1560 0 0 {name=M_straight_nand_f
L=0.15
W=6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2620 1530 0 0 {name=l_M_straight_nand_f_D sig_type=std_logic lab=straight_stack_b}
C {lab_pin.sym} 2580 1560 0 1 {name=l_M_straight_nand_f_G sig_type=std_logic lab=reset_bar}
C {lab_pin.sym} 2620 1590 0 0 {name=l_M_straight_nand_f_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1560 0 0 {name=l_M_straight_nand_f_B sig_type=std_logic lab=vss}
T {as straight_nand_d} 2660 1600 0 0 0.2 0.2 {}
T {} -160 1730 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=M_straight_inv_n
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l_M_straight_inv_n_D sig_type=std_logic lab=straight}
C {lab_pin.sym} -20 1820 0 1 {name=l_M_straight_inv_n_G sig_type=std_logic lab=straight_bar}
C {lab_pin.sym} 20 1850 0 0 {name=l_M_straight_inv_n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1820 0 0 {name=l_M_straight_inv_n_B sig_type=std_logic lab=vss}
T {opens the nfets before track} 60 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1820 0 0 {name=M_straight_inv_p
L=0.15
W=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 540 1850 0 0 {name=l_M_straight_inv_p_D sig_type=std_logic lab=straight}
C {lab_pin.sym} 500 1820 0 1 {name=l_M_straight_inv_p_G sig_type=std_logic lab=straight_bar}
C {lab_pin.sym} 540 1790 0 0 {name=l_M_straight_inv_p_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 540 1820 0 0 {name=l_M_straight_inv_p_B sig_type=std_logic lab=vdda}
T {drives 2 x 10 fF of nfet gate and 17 fF of wiring} 580 1860 0 0 0.2 0.2 {}
T {Crossed gate: dn low and dp high, reset open} -160 1990 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=M_crossed_nand_a
L=0.15
W=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l_M_crossed_nand_a_D sig_type=std_logic lab=crossed_bar}
C {lab_pin.sym} -20 2080 0 1 {name=l_M_crossed_nand_a_G sig_type=std_logic lab=dn_bar}
C {lab_pin.sym} 20 2050 0 0 {name=l_M_crossed_nand_a_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 2080 0 0 {name=l_M_crossed_nand_a_B sig_type=std_logic lab=vdda}
T {as straight_nand_a} 60 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2080 0 0 {name=M_crossed_nand_b
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 540 2110 0 0 {name=l_M_crossed_nand_b_D sig_type=std_logic lab=crossed_bar}
C {lab_pin.sym} 500 2080 0 1 {name=l_M_crossed_nand_b_G sig_type=std_logic lab=dp}
C {lab_pin.sym} 540 2050 0 0 {name=l_M_crossed_nand_b_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 540 2080 0 0 {name=l_M_crossed_nand_b_B sig_type=std_logic lab=vdda}
T {as straight_nand_b} 580 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2080 0 0 {name=M_crossed_nand_c
L=0.15
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1060 2110 0 0 {name=l_M_crossed_nand_c_D sig_type=std_logic lab=crossed_bar}
C {lab_pin.sym} 1020 2080 0 1 {name=l_M_crossed_nand_c_G sig_type=std_logic lab=reset_bar}
C {lab_pin.sym} 1060 2050 0 0 {name=l_M_crossed_nand_c_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1060 2080 0 0 {name=l_M_crossed_nand_c_B sig_type=std_logic lab=vdda}
T {as straight_nand_c} 1100 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2080 0 0 {name=M_crossed_nand_d
L=0.15
W=6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1580 2050 0 0 {name=l_M_crossed_nand_d_D sig_type=std_logic lab=crossed_bar}
C {lab_pin.sym} 1540 2080 0 1 {name=l_M_crossed_nand_d_G sig_type=std_logic lab=dn_bar}
C {lab_pin.sym} 1580 2110 0 0 {name=l_M_crossed_nand_d_S sig_type=std_logic lab=crossed_stack_a}
C {lab_pin.sym} 1580 2080 0 0 {name=l_M_crossed_nand_d_B sig_type=std_logic lab=vss}
T {as straight_nand_d} 1620 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2080 0 0 {name=M_crossed_nand_e
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2100 2050 0 0 {name=l_M_crossed_nand_e_D sig_type=std_logic lab=crossed_stack_a}
C {lab_pin.sym} 2060 2080 0 1 {name=l_M_crossed_nand_e_G sig_type=std_logic lab=dp}
C {lab_pin.sym} 2100 2110 0 0 {name=l_M_crossed_nand_e_S sig_type=std_logic lab=crossed_stack_b}
C {lab_pin.sym} 2100 2080 0 0 {name=l_M_crossed_nand_e_B sig_type=std_logic lab=vss}
T {as straight_nand_e} 2140 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 2080 0 0 {name=M_crossed_nand_f
L=0.15
W=6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2620 2050 0 0 {name=l_M_crossed_nand_f_D sig_type=std_logic lab=crossed_stack_b}
C {lab_pin.sym} 2580 2080 0 1 {name=l_M_crossed_nand_f_G sig_type=std_logic lab=reset_bar}
C {lab_pin.sym} 2620 2110 0 0 {name=l_M_crossed_nand_f_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 2080 0 0 {name=l_M_crossed_nand_f_B sig_type=std_logic lab=vss}
T {as straight_nand_d} 2660 2120 0 0 0.2 0.2 {}
T {} -160 2250 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=M_crossed_inv_n
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l_M_crossed_inv_n_D sig_type=std_logic lab=crossed}
C {lab_pin.sym} -20 2340 0 1 {name=l_M_crossed_inv_n_G sig_type=std_logic lab=crossed_bar}
C {lab_pin.sym} 20 2370 0 0 {name=l_M_crossed_inv_n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2340 0 0 {name=l_M_crossed_inv_n_B sig_type=std_logic lab=vss}
T {as straight_inv_n} 60 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2340 0 0 {name=M_crossed_inv_p
L=0.15
W=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 540 2370 0 0 {name=l_M_crossed_inv_p_D sig_type=std_logic lab=crossed}
C {lab_pin.sym} 500 2340 0 1 {name=l_M_crossed_inv_p_G sig_type=std_logic lab=crossed_bar}
C {lab_pin.sym} 540 2310 0 0 {name=l_M_crossed_inv_p_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 540 2340 0 0 {name=l_M_crossed_inv_p_B sig_type=std_logic lab=vdda}
T {as straight_inv_p} 580 2380 0 0 0.2 0.2 {}
