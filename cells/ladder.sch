v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* ladder.sch  threshold ladder with sleep switch
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p_refp lab=refp}
C {iopin.sym} -600 -380 0 0 {name=p_refn lab=refn}
C {ipin.sym} -600 -360 0 0 {name=p_wake lab=wake}
C {iopin.sym} -600 -340 0 0 {name=p_mid lab=mid}
C {iopin.sym} -600 -320 0 0 {name=p_tp1 lab=tp1}
C {iopin.sym} -600 -300 0 0 {name=p_tp2 lab=tp2}
C {iopin.sym} -600 -280 0 0 {name=p_tp3 lab=tp3}
C {iopin.sym} -600 -260 0 0 {name=p_tp4 lab=tp4}
C {iopin.sym} -600 -240 0 0 {name=p_tp5 lab=tp5}
C {iopin.sym} -600 -220 0 0 {name=p_tp6 lab=tp6}
C {iopin.sym} -600 -200 0 0 {name=p_tp7 lab=tp7}
C {iopin.sym} -600 -180 0 0 {name=p_tp8 lab=tp8}
C {iopin.sym} -600 -160 0 0 {name=p_tp9 lab=tp9}
C {iopin.sym} -600 -140 0 0 {name=p_tp10 lab=tp10}
C {iopin.sym} -600 -120 0 0 {name=p_tp11 lab=tp11}
C {iopin.sym} -600 -100 0 0 {name=p_tp12 lab=tp12}
C {iopin.sym} -600 -80 0 0 {name=p_tp13 lab=tp13}
C {iopin.sym} -600 -60 0 0 {name=p_tp14 lab=tp14}
C {iopin.sym} -600 -40 0 0 {name=p_tp15 lab=tp15}
C {iopin.sym} -600 -20 0 0 {name=p_tn1 lab=tn1}
C {iopin.sym} -600 0 0 0 {name=p_tn2 lab=tn2}
C {iopin.sym} -600 20 0 0 {name=p_tn3 lab=tn3}
C {iopin.sym} -600 40 0 0 {name=p_tn4 lab=tn4}
C {iopin.sym} -600 60 0 0 {name=p_tn5 lab=tn5}
C {iopin.sym} -600 80 0 0 {name=p_tn6 lab=tn6}
C {iopin.sym} -600 100 0 0 {name=p_tn7 lab=tn7}
C {iopin.sym} -600 120 0 0 {name=p_tn8 lab=tn8}
C {iopin.sym} -600 140 0 0 {name=p_tn9 lab=tn9}
C {iopin.sym} -600 160 0 0 {name=p_tn10 lab=tn10}
C {iopin.sym} -600 180 0 0 {name=p_tn11 lab=tn11}
C {iopin.sym} -600 200 0 0 {name=p_tn12 lab=tn12}
C {iopin.sym} -600 220 0 0 {name=p_tn13 lab=tn13}
C {iopin.sym} -600 240 0 0 {name=p_tn14 lab=tn14}
C {iopin.sym} -600 260 0 0 {name=p_tn15 lab=tn15}
C {iopin.sym} -600 280 0 0 {name=p_vss lab=vss}
T {Upper string, refp to mid} -160 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R_upper_16
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l_R_upper_16_P sig_type=std_logic lab=refp}
C {lab_pin.sym} 0 30 0 0 {name=l_R_upper_16_M sig_type=std_logic lab=tp15}
C {lab_pin.sym} -20 0 0 1 {name=l_R_upper_16_B sig_type=std_logic lab=vss}
T {297 ohm at tt, 32 in all: 42 uA from 0.4 V, 48 uA at ff_hot} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=R_upper_15
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 -30 0 0 {name=l_R_upper_15_P sig_type=std_logic lab=tp15}
C {lab_pin.sym} 520 30 0 0 {name=l_R_upper_15_M sig_type=std_logic lab=tp14}
C {lab_pin.sym} 500 0 0 1 {name=l_R_upper_15_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 0 0 0 {name=R_upper_14
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l_R_upper_14_P sig_type=std_logic lab=tp14}
C {lab_pin.sym} 1040 30 0 0 {name=l_R_upper_14_M sig_type=std_logic lab=tp13}
C {lab_pin.sym} 1020 0 0 1 {name=l_R_upper_14_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 0 0 0 {name=R_upper_13
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l_R_upper_13_P sig_type=std_logic lab=tp13}
C {lab_pin.sym} 1560 30 0 0 {name=l_R_upper_13_M sig_type=std_logic lab=tp12}
C {lab_pin.sym} 1540 0 0 1 {name=l_R_upper_13_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2080 0 0 0 {name=R_upper_12
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2080 -30 0 0 {name=l_R_upper_12_P sig_type=std_logic lab=tp12}
C {lab_pin.sym} 2080 30 0 0 {name=l_R_upper_12_M sig_type=std_logic lab=tp11}
C {lab_pin.sym} 2060 0 0 1 {name=l_R_upper_12_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 0 0 0 {name=R_upper_11
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l_R_upper_11_P sig_type=std_logic lab=tp11}
C {lab_pin.sym} 2600 30 0 0 {name=l_R_upper_11_M sig_type=std_logic lab=tp10}
C {lab_pin.sym} 2580 0 0 1 {name=l_R_upper_11_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3120 0 0 0 {name=R_upper_10
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3120 -30 0 0 {name=l_R_upper_10_P sig_type=std_logic lab=tp10}
C {lab_pin.sym} 3120 30 0 0 {name=l_R_upper_10_M sig_type=std_logic lab=tp9}
C {lab_pin.sym} 3100 0 0 1 {name=l_R_upper_10_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3640 0 0 0 {name=R_upper_9
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3640 -30 0 0 {name=l_R_upper_9_P sig_type=std_logic lab=tp9}
C {lab_pin.sym} 3640 30 0 0 {name=l_R_upper_9_M sig_type=std_logic lab=tp8}
C {lab_pin.sym} 3620 0 0 1 {name=l_R_upper_9_B sig_type=std_logic lab=vss}
T {} -160 170 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=R_upper_8
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 230 0 0 {name=l_R_upper_8_P sig_type=std_logic lab=tp8}
C {lab_pin.sym} 0 290 0 0 {name=l_R_upper_8_M sig_type=std_logic lab=tp7}
C {lab_pin.sym} -20 260 0 1 {name=l_R_upper_8_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 260 0 0 {name=R_upper_7
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 230 0 0 {name=l_R_upper_7_P sig_type=std_logic lab=tp7}
C {lab_pin.sym} 520 290 0 0 {name=l_R_upper_7_M sig_type=std_logic lab=tp6}
C {lab_pin.sym} 500 260 0 1 {name=l_R_upper_7_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 260 0 0 {name=R_upper_6
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 230 0 0 {name=l_R_upper_6_P sig_type=std_logic lab=tp6}
C {lab_pin.sym} 1040 290 0 0 {name=l_R_upper_6_M sig_type=std_logic lab=tp5}
C {lab_pin.sym} 1020 260 0 1 {name=l_R_upper_6_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 260 0 0 {name=R_upper_5
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1560 230 0 0 {name=l_R_upper_5_P sig_type=std_logic lab=tp5}
C {lab_pin.sym} 1560 290 0 0 {name=l_R_upper_5_M sig_type=std_logic lab=tp4}
C {lab_pin.sym} 1540 260 0 1 {name=l_R_upper_5_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2080 260 0 0 {name=R_upper_4
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2080 230 0 0 {name=l_R_upper_4_P sig_type=std_logic lab=tp4}
C {lab_pin.sym} 2080 290 0 0 {name=l_R_upper_4_M sig_type=std_logic lab=tp3}
C {lab_pin.sym} 2060 260 0 1 {name=l_R_upper_4_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 260 0 0 {name=R_upper_3
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 230 0 0 {name=l_R_upper_3_P sig_type=std_logic lab=tp3}
C {lab_pin.sym} 2600 290 0 0 {name=l_R_upper_3_M sig_type=std_logic lab=tp2}
C {lab_pin.sym} 2580 260 0 1 {name=l_R_upper_3_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3120 260 0 0 {name=R_upper_2
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3120 230 0 0 {name=l_R_upper_2_P sig_type=std_logic lab=tp2}
C {lab_pin.sym} 3120 290 0 0 {name=l_R_upper_2_M sig_type=std_logic lab=tp1}
C {lab_pin.sym} 3100 260 0 1 {name=l_R_upper_2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3640 260 0 0 {name=R_upper_1
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3640 230 0 0 {name=l_R_upper_1_P sig_type=std_logic lab=tp1}
C {lab_pin.sym} 3640 290 0 0 {name=l_R_upper_1_M sig_type=std_logic lab=mid}
C {lab_pin.sym} 3620 260 0 1 {name=l_R_upper_1_B sig_type=std_logic lab=vss}
T {Lower string, mid to the sleep switch} -160 430 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=R_lower_1
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 490 0 0 {name=l_R_lower_1_P sig_type=std_logic lab=mid}
C {lab_pin.sym} 0 550 0 0 {name=l_R_lower_1_M sig_type=std_logic lab=tn1}
C {lab_pin.sym} -20 520 0 1 {name=l_R_lower_1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 520 0 0 {name=R_lower_2
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 490 0 0 {name=l_R_lower_2_P sig_type=std_logic lab=tn1}
C {lab_pin.sym} 520 550 0 0 {name=l_R_lower_2_M sig_type=std_logic lab=tn2}
C {lab_pin.sym} 500 520 0 1 {name=l_R_lower_2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 520 0 0 {name=R_lower_3
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 490 0 0 {name=l_R_lower_3_P sig_type=std_logic lab=tn2}
C {lab_pin.sym} 1040 550 0 0 {name=l_R_lower_3_M sig_type=std_logic lab=tn3}
C {lab_pin.sym} 1020 520 0 1 {name=l_R_lower_3_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 520 0 0 {name=R_lower_4
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1560 490 0 0 {name=l_R_lower_4_P sig_type=std_logic lab=tn3}
C {lab_pin.sym} 1560 550 0 0 {name=l_R_lower_4_M sig_type=std_logic lab=tn4}
C {lab_pin.sym} 1540 520 0 1 {name=l_R_lower_4_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2080 520 0 0 {name=R_lower_5
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2080 490 0 0 {name=l_R_lower_5_P sig_type=std_logic lab=tn4}
C {lab_pin.sym} 2080 550 0 0 {name=l_R_lower_5_M sig_type=std_logic lab=tn5}
C {lab_pin.sym} 2060 520 0 1 {name=l_R_lower_5_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 520 0 0 {name=R_lower_6
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 490 0 0 {name=l_R_lower_6_P sig_type=std_logic lab=tn5}
C {lab_pin.sym} 2600 550 0 0 {name=l_R_lower_6_M sig_type=std_logic lab=tn6}
C {lab_pin.sym} 2580 520 0 1 {name=l_R_lower_6_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3120 520 0 0 {name=R_lower_7
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3120 490 0 0 {name=l_R_lower_7_P sig_type=std_logic lab=tn6}
C {lab_pin.sym} 3120 550 0 0 {name=l_R_lower_7_M sig_type=std_logic lab=tn7}
C {lab_pin.sym} 3100 520 0 1 {name=l_R_lower_7_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3640 520 0 0 {name=R_lower_8
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3640 490 0 0 {name=l_R_lower_8_P sig_type=std_logic lab=tn7}
C {lab_pin.sym} 3640 550 0 0 {name=l_R_lower_8_M sig_type=std_logic lab=tn8}
C {lab_pin.sym} 3620 520 0 1 {name=l_R_lower_8_B sig_type=std_logic lab=vss}
T {} -160 690 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 780 0 0 {name=R_lower_9
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 750 0 0 {name=l_R_lower_9_P sig_type=std_logic lab=tn8}
C {lab_pin.sym} 0 810 0 0 {name=l_R_lower_9_M sig_type=std_logic lab=tn9}
C {lab_pin.sym} -20 780 0 1 {name=l_R_lower_9_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 780 0 0 {name=R_lower_10
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 750 0 0 {name=l_R_lower_10_P sig_type=std_logic lab=tn9}
C {lab_pin.sym} 520 810 0 0 {name=l_R_lower_10_M sig_type=std_logic lab=tn10}
C {lab_pin.sym} 500 780 0 1 {name=l_R_lower_10_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 780 0 0 {name=R_lower_11
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 750 0 0 {name=l_R_lower_11_P sig_type=std_logic lab=tn10}
C {lab_pin.sym} 1040 810 0 0 {name=l_R_lower_11_M sig_type=std_logic lab=tn11}
C {lab_pin.sym} 1020 780 0 1 {name=l_R_lower_11_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 780 0 0 {name=R_lower_12
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1560 750 0 0 {name=l_R_lower_12_P sig_type=std_logic lab=tn11}
C {lab_pin.sym} 1560 810 0 0 {name=l_R_lower_12_M sig_type=std_logic lab=tn12}
C {lab_pin.sym} 1540 780 0 1 {name=l_R_lower_12_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2080 780 0 0 {name=R_lower_13
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2080 750 0 0 {name=l_R_lower_13_P sig_type=std_logic lab=tn12}
C {lab_pin.sym} 2080 810 0 0 {name=l_R_lower_13_M sig_type=std_logic lab=tn13}
C {lab_pin.sym} 2060 780 0 1 {name=l_R_lower_13_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 780 0 0 {name=R_lower_14
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 750 0 0 {name=l_R_lower_14_P sig_type=std_logic lab=tn13}
C {lab_pin.sym} 2600 810 0 0 {name=l_R_lower_14_M sig_type=std_logic lab=tn14}
C {lab_pin.sym} 2580 780 0 1 {name=l_R_lower_14_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3120 780 0 0 {name=R_lower_15
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3120 750 0 0 {name=l_R_lower_15_P sig_type=std_logic lab=tn14}
C {lab_pin.sym} 3120 810 0 0 {name=l_R_lower_15_M sig_type=std_logic lab=tn15}
C {lab_pin.sym} 3100 780 0 1 {name=l_R_lower_15_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3640 780 0 0 {name=R_lower_16
W=2.85
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3640 750 0 0 {name=l_R_lower_16_P sig_type=std_logic lab=tn15}
C {lab_pin.sym} 3640 810 0 0 {name=l_R_lower_16_M sig_type=std_logic lab=bottom}
C {lab_pin.sym} 3620 780 0 1 {name=l_R_lower_16_B sig_type=std_logic lab=vss}
T {Sleep switch} -160 950 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M_sleep
L=0.15
W=48
nf=8
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l_M_sleep_D sig_type=std_logic lab=bottom}
C {lab_pin.sym} -20 1040 0 1 {name=l_M_sleep_G sig_type=std_logic lab=wake}
C {lab_pin.sym} 20 1070 0 0 {name=l_M_sleep_S sig_type=std_logic lab=refn}
C {lab_pin.sym} 20 1040 0 0 {name=l_M_sleep_B sig_type=std_logic lab=vss}
T {62 ohm at ss_cold, 0.7 % of the string} 60 1080 0 0 0.2 0.2 {}
T {Tap decoupling} -160 1210 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=C_tp15
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l_C_tp15_c0 sig_type=std_logic lab=tp15}
C {lab_pin.sym} 0 1330 0 0 {name=l_C_tp15_c1 sig_type=std_logic lab=vss}
T {120 fF: kick below 25 mV, settled in 3 periods} 60 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1300 0 0 {name=C_tp14
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 520 1270 0 0 {name=l_C_tp14_c0 sig_type=std_logic lab=tp14}
C {lab_pin.sym} 520 1330 0 0 {name=l_C_tp14_c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1300 0 0 {name=C_tp13
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 1040 1270 0 0 {name=l_C_tp13_c0 sig_type=std_logic lab=tp13}
C {lab_pin.sym} 1040 1330 0 0 {name=l_C_tp13_c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1300 0 0 {name=C_tp12
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 1560 1270 0 0 {name=l_C_tp12_c0 sig_type=std_logic lab=tp12}
C {lab_pin.sym} 1560 1330 0 0 {name=l_C_tp12_c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 1300 0 0 {name=C_tp11
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 2080 1270 0 0 {name=l_C_tp11_c0 sig_type=std_logic lab=tp11}
C {lab_pin.sym} 2080 1330 0 0 {name=l_C_tp11_c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 1300 0 0 {name=C_tp10
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 2600 1270 0 0 {name=l_C_tp10_c0 sig_type=std_logic lab=tp10}
C {lab_pin.sym} 2600 1330 0 0 {name=l_C_tp10_c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 1300 0 0 {name=C_tp9
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 3120 1270 0 0 {name=l_C_tp9_c0 sig_type=std_logic lab=tp9}
C {lab_pin.sym} 3120 1330 0 0 {name=l_C_tp9_c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3640 1300 0 0 {name=C_tp8
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 3640 1270 0 0 {name=l_C_tp8_c0 sig_type=std_logic lab=tp8}
C {lab_pin.sym} 3640 1330 0 0 {name=l_C_tp8_c1 sig_type=std_logic lab=vss}
T {} -160 1470 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1560 0 0 {name=C_tp7
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 0 1530 0 0 {name=l_C_tp7_c0 sig_type=std_logic lab=tp7}
C {lab_pin.sym} 0 1590 0 0 {name=l_C_tp7_c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1560 0 0 {name=C_tp6
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 520 1530 0 0 {name=l_C_tp6_c0 sig_type=std_logic lab=tp6}
C {lab_pin.sym} 520 1590 0 0 {name=l_C_tp6_c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1560 0 0 {name=C_tp5
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 1040 1530 0 0 {name=l_C_tp5_c0 sig_type=std_logic lab=tp5}
C {lab_pin.sym} 1040 1590 0 0 {name=l_C_tp5_c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1560 0 0 {name=C_tp4
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 1560 1530 0 0 {name=l_C_tp4_c0 sig_type=std_logic lab=tp4}
C {lab_pin.sym} 1560 1590 0 0 {name=l_C_tp4_c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 1560 0 0 {name=C_tp3
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 2080 1530 0 0 {name=l_C_tp3_c0 sig_type=std_logic lab=tp3}
C {lab_pin.sym} 2080 1590 0 0 {name=l_C_tp3_c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 1560 0 0 {name=C_tp2
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 2600 1530 0 0 {name=l_C_tp2_c0 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 2600 1590 0 0 {name=l_C_tp2_c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 1560 0 0 {name=C_tp1
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 3120 1530 0 0 {name=l_C_tp1_c0 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 3120 1590 0 0 {name=l_C_tp1_c1 sig_type=std_logic lab=vss}
T {} -160 1730 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1820 0 0 {name=C_mid
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 0 1790 0 0 {name=l_C_mid_c0 sig_type=std_logic lab=mid}
C {lab_pin.sym} 0 1850 0 0 {name=l_C_mid_c1 sig_type=std_logic lab=vss}
T {carries the sign comparator kick} 60 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1820 0 0 {name=C_tn1
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 520 1790 0 0 {name=l_C_tn1_c0 sig_type=std_logic lab=tn1}
C {lab_pin.sym} 520 1850 0 0 {name=l_C_tn1_c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1820 0 0 {name=C_tn2
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 1040 1790 0 0 {name=l_C_tn2_c0 sig_type=std_logic lab=tn2}
C {lab_pin.sym} 1040 1850 0 0 {name=l_C_tn2_c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1820 0 0 {name=C_tn3
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 1560 1790 0 0 {name=l_C_tn3_c0 sig_type=std_logic lab=tn3}
C {lab_pin.sym} 1560 1850 0 0 {name=l_C_tn3_c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 1820 0 0 {name=C_tn4
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 2080 1790 0 0 {name=l_C_tn4_c0 sig_type=std_logic lab=tn4}
C {lab_pin.sym} 2080 1850 0 0 {name=l_C_tn4_c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 1820 0 0 {name=C_tn5
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 2600 1790 0 0 {name=l_C_tn5_c0 sig_type=std_logic lab=tn5}
C {lab_pin.sym} 2600 1850 0 0 {name=l_C_tn5_c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 1820 0 0 {name=C_tn6
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 3120 1790 0 0 {name=l_C_tn6_c0 sig_type=std_logic lab=tn6}
C {lab_pin.sym} 3120 1850 0 0 {name=l_C_tn6_c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3640 1820 0 0 {name=C_tn7
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 3640 1790 0 0 {name=l_C_tn7_c0 sig_type=std_logic lab=tn7}
C {lab_pin.sym} 3640 1850 0 0 {name=l_C_tn7_c1 sig_type=std_logic lab=vss}
T {} -160 1990 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2080 0 0 {name=C_tn8
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 0 2050 0 0 {name=l_C_tn8_c0 sig_type=std_logic lab=tn8}
C {lab_pin.sym} 0 2110 0 0 {name=l_C_tn8_c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2080 0 0 {name=C_tn9
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 520 2050 0 0 {name=l_C_tn9_c0 sig_type=std_logic lab=tn9}
C {lab_pin.sym} 520 2110 0 0 {name=l_C_tn9_c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2080 0 0 {name=C_tn10
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 1040 2050 0 0 {name=l_C_tn10_c0 sig_type=std_logic lab=tn10}
C {lab_pin.sym} 1040 2110 0 0 {name=l_C_tn10_c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 2080 0 0 {name=C_tn11
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 1560 2050 0 0 {name=l_C_tn11_c0 sig_type=std_logic lab=tn11}
C {lab_pin.sym} 1560 2110 0 0 {name=l_C_tn11_c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 2080 0 0 {name=C_tn12
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 2080 2050 0 0 {name=l_C_tn12_c0 sig_type=std_logic lab=tn12}
C {lab_pin.sym} 2080 2110 0 0 {name=l_C_tn12_c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 2080 0 0 {name=C_tn13
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 2600 2050 0 0 {name=l_C_tn13_c0 sig_type=std_logic lab=tn13}
C {lab_pin.sym} 2600 2110 0 0 {name=l_C_tn13_c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 2080 0 0 {name=C_tn14
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 3120 2050 0 0 {name=l_C_tn14_c0 sig_type=std_logic lab=tn14}
C {lab_pin.sym} 3120 2110 0 0 {name=l_C_tn14_c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3640 2080 0 0 {name=C_tn15
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} 3640 2050 0 0 {name=l_C_tn15_c0 sig_type=std_logic lab=tn15}
C {lab_pin.sym} 3640 2110 0 0 {name=l_C_tn15_c1 sig_type=std_logic lab=vss}
