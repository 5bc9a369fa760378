v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* trim_bank.sch  MOS-capacitor trim banks of both nodes, with code drivers
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p_x lab=x}
C {iopin.sym} -600 -380 0 0 {name=p_y lab=y}
C {ipin.sym} -600 -360 0 0 {name=p_c0 lab=c0}
C {ipin.sym} -600 -340 0 0 {name=p_c1 lab=c1}
C {ipin.sym} -600 -320 0 0 {name=p_c2 lab=c2}
C {ipin.sym} -600 -300 0 0 {name=p_c3 lab=c3}
C {ipin.sym} -600 -280 0 0 {name=p_c4 lab=c4}
C {iopin.sym} -600 -260 0 0 {name=p_vddd lab=vddd}
C {iopin.sym} -600 -240 0 0 {name=p_vss lab=vss}
T {Each bit drives its true line and its complement line through two equal
kit inverters, so that both banks see the same source at every code. The kick
of the integration node moves a line by its driver's resistance times its
bank's capacitance, which shrinks the bit's effective weight. Bits 2 to 4 hold
4 units per inv_1 of drive and bits 0 and 1 fewer: against binary-sized
drivers the carry into bit 4 loses about 2 % of a step. Those would buy
little for their cost: the kit draws an inverter as one device a finger, and
inv_16 on bit 4 nearly tripled the run time of a comparator search.} -600 -820 0 0 0 0.25 0.25 {}
T {Each bank bit is one unit device with m = 2^i. Its copies share one mismatch
draw, but the kit divides that draw by sqrt(l*w*mult), so the bit has the
mismatch of 2^i separate units. Fingers (nf) are avoided: the kit bins on the
total width.} -600 -560 0 0 0 0.25 0.25 {}
T {Bit 0} -300 -90 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} -200 0 0 0 {name=x_front_0 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -240 0 0 0 {name=l_x_front_0_A sig_type=std_logic lab=c0}
C {lab_pin.sym} -160 0 0 1 {name=l_x_front_0_Y sig_type=std_logic lab=code_bar_0}
T {front of the true driver, static load} -240 30 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=x_drive_x_0 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 0 0 0 {name=l_x_drive_x_0_A sig_type=std_logic lab=code_bar_0}
C {lab_pin.sym} 40 0 0 1 {name=l_x_drive_x_0_Y sig_type=std_logic lab=line_x_0}
T {inv_1, 1 unit a line} -40 30 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 160 0 0 {name=x_drive_y_0 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 160 0 0 {name=l_x_drive_y_0_A sig_type=std_logic lab=c0}
C {lab_pin.sym} 40 160 0 1 {name=l_x_drive_y_0_Y sig_type=std_logic lab=line_y_0}
T {equal to the true driver} -40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M_x_bit0
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l_M_x_bit0_D sig_type=std_logic lab=line_x_0}
C {lab_pin.sym} 380 0 0 1 {name=l_M_x_bit0_G sig_type=std_logic lab=x}
C {lab_pin.sym} 420 30 0 0 {name=l_M_x_bit0_S sig_type=std_logic lab=line_x_0}
C {lab_pin.sym} 420 0 0 0 {name=l_M_x_bit0_B sig_type=std_logic lab=vss}
T {1 unit, m copies} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=M_y_bit0
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l_M_y_bit0_D sig_type=std_logic lab=line_y_0}
C {lab_pin.sym} 380 160 0 1 {name=l_M_y_bit0_G sig_type=std_logic lab=y}
C {lab_pin.sym} 420 190 0 0 {name=l_M_y_bit0_S sig_type=std_logic lab=line_y_0}
C {lab_pin.sym} 420 160 0 0 {name=l_M_y_bit0_B sig_type=std_logic lab=vss}
T {Bit 1} -300 310 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} -200 400 0 0 {name=x_front_1 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -240 400 0 0 {name=l_x_front_1_A sig_type=std_logic lab=c1}
C {lab_pin.sym} -160 400 0 1 {name=l_x_front_1_Y sig_type=std_logic lab=code_bar_1}
C {sky130_stdcells/inv_1.sym} 0 400 0 0 {name=x_drive_x_1 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 400 0 0 {name=l_x_drive_x_1_A sig_type=std_logic lab=code_bar_1}
C {lab_pin.sym} 40 400 0 1 {name=l_x_drive_x_1_Y sig_type=std_logic lab=line_x_1}
T {inv_1, 2 units a line} -40 430 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 560 0 0 {name=x_drive_y_1 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 560 0 0 {name=l_x_drive_y_1_A sig_type=std_logic lab=c1}
C {lab_pin.sym} 40 560 0 1 {name=l_x_drive_y_1_Y sig_type=std_logic lab=line_y_1}
T {equal to the true driver} -40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M_x_bit1
L=unit_l
W=unit_w
nf=1
mult=2
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l_M_x_bit1_D sig_type=std_logic lab=line_x_1}
C {lab_pin.sym} 380 400 0 1 {name=l_M_x_bit1_G sig_type=std_logic lab=x}
C {lab_pin.sym} 420 430 0 0 {name=l_M_x_bit1_S sig_type=std_logic lab=line_x_1}
C {lab_pin.sym} 420 400 0 0 {name=l_M_x_bit1_B sig_type=std_logic lab=vss}
T {2 units, m copies} 540 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 560 0 0 {name=M_y_bit1
L=unit_l
W=unit_w
nf=1
mult=2
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 530 0 0 {name=l_M_y_bit1_D sig_type=std_logic lab=line_y_1}
C {lab_pin.sym} 380 560 0 1 {name=l_M_y_bit1_G sig_type=std_logic lab=y}
C {lab_pin.sym} 420 590 0 0 {name=l_M_y_bit1_S sig_type=std_logic lab=line_y_1}
C {lab_pin.sym} 420 560 0 0 {name=l_M_y_bit1_B sig_type=std_logic lab=vss}
T {Bit 2} -300 710 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} -200 800 0 0 {name=x_front_2 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -240 800 0 0 {name=l_x_front_2_A sig_type=std_logic lab=c2}
C {lab_pin.sym} -160 800 0 1 {name=l_x_front_2_Y sig_type=std_logic lab=code_bar_2}
C {sky130_stdcells/inv_1.sym} 0 800 0 0 {name=x_drive_x_2 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 800 0 0 {name=l_x_drive_x_2_A sig_type=std_logic lab=code_bar_2}
C {lab_pin.sym} 40 800 0 1 {name=l_x_drive_x_2_Y sig_type=std_logic lab=line_x_2}
T {inv_1, 4 units a line} -40 830 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 960 0 0 {name=x_drive_y_2 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 960 0 0 {name=l_x_drive_y_2_A sig_type=std_logic lab=c2}
C {lab_pin.sym} 40 960 0 1 {name=l_x_drive_y_2_Y sig_type=std_logic lab=line_y_2}
T {equal to the true driver} -40 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M_x_bit2
L=unit_l
W=unit_w
nf=1
mult=4
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l_M_x_bit2_D sig_type=std_logic lab=line_x_2}
C {lab_pin.sym} 380 800 0 1 {name=l_M_x_bit2_G sig_type=std_logic lab=x}
C {lab_pin.sym} 420 830 0 0 {name=l_M_x_bit2_S sig_type=std_logic lab=line_x_2}
C {lab_pin.sym} 420 800 0 0 {name=l_M_x_bit2_B sig_type=std_logic lab=vss}
T {4 units, m copies} 540 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=M_y_bit2
L=unit_l
W=unit_w
nf=1
mult=4
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l_M_y_bit2_D sig_type=std_logic lab=line_y_2}
C {lab_pin.sym} 380 960 0 1 {name=l_M_y_bit2_G sig_type=std_logic lab=y}
C {lab_pin.sym} 420 990 0 0 {name=l_M_y_bit2_S sig_type=std_logic lab=line_y_2}
C {lab_pin.sym} 420 960 0 0 {name=l_M_y_bit2_B sig_type=std_logic lab=vss}
T {Bit 3} -300 1110 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} -200 1200 0 0 {name=x_front_3 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -240 1200 0 0 {name=l_x_front_3_A sig_type=std_logic lab=c3}
C {lab_pin.sym} -160 1200 0 1 {name=l_x_front_3_Y sig_type=std_logic lab=code_bar_3}
C {sky130_stdcells/inv_2.sym} 0 1200 0 0 {name=x_drive_x_3 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 1200 0 0 {name=l_x_drive_x_3_A sig_type=std_logic lab=code_bar_3}
C {lab_pin.sym} 40 1200 0 1 {name=l_x_drive_x_3_Y sig_type=std_logic lab=line_x_3}
T {inv_2, 8 units a line} -40 1230 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 0 1360 0 0 {name=x_drive_y_3 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 1360 0 0 {name=l_x_drive_y_3_A sig_type=std_logic lab=c3}
C {lab_pin.sym} 40 1360 0 1 {name=l_x_drive_y_3_Y sig_type=std_logic lab=line_y_3}
T {equal to the true driver} -40 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M_x_bit3
L=unit_l
W=unit_w
nf=1
mult=8
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l_M_x_bit3_D sig_type=std_logic lab=line_x_3}
C {lab_pin.sym} 380 1200 0 1 {name=l_M_x_bit3_G sig_type=std_logic lab=x}
C {lab_pin.sym} 420 1230 0 0 {name=l_M_x_bit3_S sig_type=std_logic lab=line_x_3}
C {lab_pin.sym} 420 1200 0 0 {name=l_M_x_bit3_B sig_type=std_logic lab=vss}
T {8 units, m copies} 540 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1360 0 0 {name=M_y_bit3
L=unit_l
W=unit_w
nf=1
mult=8
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 1330 0 0 {name=l_M_y_bit3_D sig_type=std_logic lab=line_y_3}
C {lab_pin.sym} 380 1360 0 1 {name=l_M_y_bit3_G sig_type=std_logic lab=y}
C {lab_pin.sym} 420 1390 0 0 {name=l_M_y_bit3_S sig_type=std_logic lab=line_y_3}
C {lab_pin.sym} 420 1360 0 0 {name=l_M_y_bit3_B sig_type=std_logic lab=vss}
T {Bit 4} -300 1510 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} -200 1600 0 0 {name=x_front_4 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -240 1600 0 0 {name=l_x_front_4_A sig_type=std_logic lab=c4}
C {lab_pin.sym} -160 1600 0 1 {name=l_x_front_4_Y sig_type=std_logic lab=code_bar_4}
C {sky130_stdcells/inv_4.sym} 0 1600 0 0 {name=x_drive_x_4 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 1600 0 0 {name=l_x_drive_x_4_A sig_type=std_logic lab=code_bar_4}
C {lab_pin.sym} 40 1600 0 1 {name=l_x_drive_x_4_Y sig_type=std_logic lab=line_x_4}
T {inv_4, 16 units a line} -40 1630 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 0 1760 0 0 {name=x_drive_y_4 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 1760 0 0 {name=l_x_drive_y_4_A sig_type=std_logic lab=c4}
C {lab_pin.sym} 40 1760 0 1 {name=l_x_drive_y_4_Y sig_type=std_logic lab=line_y_4}
T {equal to the true driver} -40 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=M_x_bit4
L=unit_l
W=unit_w
nf=1
mult=16
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l_M_x_bit4_D sig_type=std_logic lab=line_x_4}
C {lab_pin.sym} 380 1600 0 1 {name=l_M_x_bit4_G sig_type=std_logic lab=x}
C {lab_pin.sym} 420 1630 0 0 {name=l_M_x_bit4_S sig_type=std_logic lab=line_x_4}
C {lab_pin.sym} 420 1600 0 0 {name=l_M_x_bit4_B sig_type=std_logic lab=vss}
T {16 units, m copies} 540 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1760 0 0 {name=M_y_bit4
L=unit_l
W=unit_w
nf=1
mult=16
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 1730 0 0 {name=l_M_y_bit4_D sig_type=std_logic lab=line_y_4}
C {lab_pin.sym} 380 1760 0 1 {name=l_M_y_bit4_G sig_type=std_logic lab=y}
C {lab_pin.sym} 420 1790 0 0 {name=l_M_y_bit4_S sig_type=std_logic lab=line_y_4}
C {lab_pin.sym} 420 1760 0 0 {name=l_M_y_bit4_B sig_type=std_logic lab=vss}
