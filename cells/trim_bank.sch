v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* trim_bank.sch  binary-weighted MOS-capacitor trim bank
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p_node lab=node}
C {ipin.sym} -400 -180 0 0 {name=p_c0 lab=c0}
C {ipin.sym} -400 -160 0 0 {name=p_c1 lab=c1}
C {ipin.sym} -400 -140 0 0 {name=p_c2 lab=c2}
C {ipin.sym} -400 -120 0 0 {name=p_c3 lab=c3}
C {ipin.sym} -400 -100 0 0 {name=p_c4 lab=c4}
C {iopin.sym} -400 -80 0 0 {name=p_vss lab=vss}
T {Bit 0, 1 units} -100 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M_bit0_0
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_M_bit0_0_D sig_type=std_logic lab=c0}
C {lab_pin.sym} -20 0 0 1 {name=l_M_bit0_0_G sig_type=std_logic lab=node}
C {lab_pin.sym} 20 30 0 0 {name=l_M_bit0_0_S sig_type=std_logic lab=c0}
C {lab_pin.sym} 20 0 0 0 {name=l_M_bit0_0_B sig_type=std_logic lab=vss}
T {one unit, own mismatch draw} 140 45 0 0 0.2 0.2 {}
T {Bit 1, 2 units} -100 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M_bit1_0
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l_M_bit1_0_D sig_type=std_logic lab=c1}
C {lab_pin.sym} -20 320 0 1 {name=l_M_bit1_0_G sig_type=std_logic lab=node}
C {lab_pin.sym} 20 350 0 0 {name=l_M_bit1_0_S sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 320 0 0 {name=l_M_bit1_0_B sig_type=std_logic lab=vss}
T {one unit, own mismatch draw} 140 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 320 0 0 {name=M_bit1_1
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 440 290 0 0 {name=l_M_bit1_1_D sig_type=std_logic lab=c1}
C {lab_pin.sym} 400 320 0 1 {name=l_M_bit1_1_G sig_type=std_logic lab=node}
C {lab_pin.sym} 440 350 0 0 {name=l_M_bit1_1_S sig_type=std_logic lab=c1}
C {lab_pin.sym} 440 320 0 0 {name=l_M_bit1_1_B sig_type=std_logic lab=vss}
T {Bit 2, 4 units} -100 520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M_bit2_0
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l_M_bit2_0_D sig_type=std_logic lab=c2}
C {lab_pin.sym} -20 640 0 1 {name=l_M_bit2_0_G sig_type=std_logic lab=node}
C {lab_pin.sym} 20 670 0 0 {name=l_M_bit2_0_S sig_type=std_logic lab=c2}
C {lab_pin.sym} 20 640 0 0 {name=l_M_bit2_0_B sig_type=std_logic lab=vss}
T {one unit, own mismatch draw} 140 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 640 0 0 {name=M_bit2_1
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 440 610 0 0 {name=l_M_bit2_1_D sig_type=std_logic lab=c2}
C {lab_pin.sym} 400 640 0 1 {name=l_M_bit2_1_G sig_type=std_logic lab=node}
C {lab_pin.sym} 440 670 0 0 {name=l_M_bit2_1_S sig_type=std_logic lab=c2}
C {lab_pin.sym} 440 640 0 0 {name=l_M_bit2_1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 640 0 0 {name=M_bit2_2
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 860 610 0 0 {name=l_M_bit2_2_D sig_type=std_logic lab=c2}
C {lab_pin.sym} 820 640 0 1 {name=l_M_bit2_2_G sig_type=std_logic lab=node}
C {lab_pin.sym} 860 670 0 0 {name=l_M_bit2_2_S sig_type=std_logic lab=c2}
C {lab_pin.sym} 860 640 0 0 {name=l_M_bit2_2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 640 0 0 {name=M_bit2_3
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1280 610 0 0 {name=l_M_bit2_3_D sig_type=std_logic lab=c2}
C {lab_pin.sym} 1240 640 0 1 {name=l_M_bit2_3_G sig_type=std_logic lab=node}
C {lab_pin.sym} 1280 670 0 0 {name=l_M_bit2_3_S sig_type=std_logic lab=c2}
C {lab_pin.sym} 1280 640 0 0 {name=l_M_bit2_3_B sig_type=std_logic lab=vss}
T {Bit 3, 8 units} -100 840 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M_bit3_0
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l_M_bit3_0_D sig_type=std_logic lab=c3}
C {lab_pin.sym} -20 960 0 1 {name=l_M_bit3_0_G sig_type=std_logic lab=node}
C {lab_pin.sym} 20 990 0 0 {name=l_M_bit3_0_S sig_type=std_logic lab=c3}
C {lab_pin.sym} 20 960 0 0 {name=l_M_bit3_0_B sig_type=std_logic lab=vss}
T {one unit, own mismatch draw} 140 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 960 0 0 {name=M_bit3_1
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 440 930 0 0 {name=l_M_bit3_1_D sig_type=std_logic lab=c3}
C {lab_pin.sym} 400 960 0 1 {name=l_M_bit3_1_G sig_type=std_logic lab=node}
C {lab_pin.sym} 440 990 0 0 {name=l_M_bit3_1_S sig_type=std_logic lab=c3}
C {lab_pin.sym} 440 960 0 0 {name=l_M_bit3_1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 960 0 0 {name=M_bit3_2
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 860 930 0 0 {name=l_M_bit3_2_D sig_type=std_logic lab=c3}
C {lab_pin.sym} 820 960 0 1 {name=l_M_bit3_2_G sig_type=std_logic lab=node}
C {lab_pin.sym} 860 990 0 0 {name=l_M_bit3_2_S sig_type=std_logic lab=c3}
C {lab_pin.sym} 860 960 0 0 {name=l_M_bit3_2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 960 0 0 {name=M_bit3_3
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1280 930 0 0 {name=l_M_bit3_3_D sig_type=std_logic lab=c3}
C {lab_pin.sym} 1240 960 0 1 {name=l_M_bit3_3_G sig_type=std_logic lab=node}
C {lab_pin.sym} 1280 990 0 0 {name=l_M_bit3_3_S sig_type=std_logic lab=c3}
C {lab_pin.sym} 1280 960 0 0 {name=l_M_bit3_3_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=M_bit3_4
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l_M_bit3_4_D sig_type=std_logic lab=c3}
C {lab_pin.sym} -20 1120 0 1 {name=l_M_bit3_4_G sig_type=std_logic lab=node}
C {lab_pin.sym} 20 1150 0 0 {name=l_M_bit3_4_S sig_type=std_logic lab=c3}
C {lab_pin.sym} 20 1120 0 0 {name=l_M_bit3_4_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 1120 0 0 {name=M_bit3_5
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 440 1090 0 0 {name=l_M_bit3_5_D sig_type=std_logic lab=c3}
C {lab_pin.sym} 400 1120 0 1 {name=l_M_bit3_5_G sig_type=std_logic lab=node}
C {lab_pin.sym} 440 1150 0 0 {name=l_M_bit3_5_S sig_type=std_logic lab=c3}
C {lab_pin.sym} 440 1120 0 0 {name=l_M_bit3_5_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1120 0 0 {name=M_bit3_6
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 860 1090 0 0 {name=l_M_bit3_6_D sig_type=std_logic lab=c3}
C {lab_pin.sym} 820 1120 0 1 {name=l_M_bit3_6_G sig_type=std_logic lab=node}
C {lab_pin.sym} 860 1150 0 0 {name=l_M_bit3_6_S sig_type=std_logic lab=c3}
C {lab_pin.sym} 860 1120 0 0 {name=l_M_bit3_6_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1120 0 0 {name=M_bit3_7
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1280 1090 0 0 {name=l_M_bit3_7_D sig_type=std_logic lab=c3}
C {lab_pin.sym} 1240 1120 0 1 {name=l_M_bit3_7_G sig_type=std_logic lab=node}
C {lab_pin.sym} 1280 1150 0 0 {name=l_M_bit3_7_S sig_type=std_logic lab=c3}
C {lab_pin.sym} 1280 1120 0 0 {name=l_M_bit3_7_B sig_type=std_logic lab=vss}
T {Bit 4, 16 units} -100 1320 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=M_bit4_0
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l_M_bit4_0_D sig_type=std_logic lab=c4}
C {lab_pin.sym} -20 1440 0 1 {name=l_M_bit4_0_G sig_type=std_logic lab=node}
C {lab_pin.sym} 20 1470 0 0 {name=l_M_bit4_0_S sig_type=std_logic lab=c4}
C {lab_pin.sym} 20 1440 0 0 {name=l_M_bit4_0_B sig_type=std_logic lab=vss}
T {one unit, own mismatch draw} 140 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1440 0 0 {name=M_bit4_1
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 440 1410 0 0 {name=l_M_bit4_1_D sig_type=std_logic lab=c4}
C {lab_pin.sym} 400 1440 0 1 {name=l_M_bit4_1_G sig_type=std_logic lab=node}
C {lab_pin.sym} 440 1470 0 0 {name=l_M_bit4_1_S sig_type=std_logic lab=c4}
C {lab_pin.sym} 440 1440 0 0 {name=l_M_bit4_1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1440 0 0 {name=M_bit4_2
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 860 1410 0 0 {name=l_M_bit4_2_D sig_type=std_logic lab=c4}
C {lab_pin.sym} 820 1440 0 1 {name=l_M_bit4_2_G sig_type=std_logic lab=node}
C {lab_pin.sym} 860 1470 0 0 {name=l_M_bit4_2_S sig_type=std_logic lab=c4}
C {lab_pin.sym} 860 1440 0 0 {name=l_M_bit4_2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1440 0 0 {name=M_bit4_3
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1280 1410 0 0 {name=l_M_bit4_3_D sig_type=std_logic lab=c4}
C {lab_pin.sym} 1240 1440 0 1 {name=l_M_bit4_3_G sig_type=std_logic lab=node}
C {lab_pin.sym} 1280 1470 0 0 {name=l_M_bit4_3_S sig_type=std_logic lab=c4}
C {lab_pin.sym} 1280 1440 0 0 {name=l_M_bit4_3_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M_bit4_4
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l_M_bit4_4_D sig_type=std_logic lab=c4}
C {lab_pin.sym} -20 1600 0 1 {name=l_M_bit4_4_G sig_type=std_logic lab=node}
C {lab_pin.sym} 20 1630 0 0 {name=l_M_bit4_4_S sig_type=std_logic lab=c4}
C {lab_pin.sym} 20 1600 0 0 {name=l_M_bit4_4_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 1600 0 0 {name=M_bit4_5
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 440 1570 0 0 {name=l_M_bit4_5_D sig_type=std_logic lab=c4}
C {lab_pin.sym} 400 1600 0 1 {name=l_M_bit4_5_G sig_type=std_logic lab=node}
C {lab_pin.sym} 440 1630 0 0 {name=l_M_bit4_5_S sig_type=std_logic lab=c4}
C {lab_pin.sym} 440 1600 0 0 {name=l_M_bit4_5_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1600 0 0 {name=M_bit4_6
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 860 1570 0 0 {name=l_M_bit4_6_D sig_type=std_logic lab=c4}
C {lab_pin.sym} 820 1600 0 1 {name=l_M_bit4_6_G sig_type=std_logic lab=node}
C {lab_pin.sym} 860 1630 0 0 {name=l_M_bit4_6_S sig_type=std_logic lab=c4}
C {lab_pin.sym} 860 1600 0 0 {name=l_M_bit4_6_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1600 0 0 {name=M_bit4_7
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 0 {name=l_M_bit4_7_D sig_type=std_logic lab=c4}
C {lab_pin.sym} 1240 1600 0 1 {name=l_M_bit4_7_G sig_type=std_logic lab=node}
C {lab_pin.sym} 1280 1630 0 0 {name=l_M_bit4_7_S sig_type=std_logic lab=c4}
C {lab_pin.sym} 1280 1600 0 0 {name=l_M_bit4_7_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=M_bit4_8
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l_M_bit4_8_D sig_type=std_logic lab=c4}
C {lab_pin.sym} -20 1760 0 1 {name=l_M_bit4_8_G sig_type=std_logic lab=node}
C {lab_pin.sym} 20 1790 0 0 {name=l_M_bit4_8_S sig_type=std_logic lab=c4}
C {lab_pin.sym} 20 1760 0 0 {name=l_M_bit4_8_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 1760 0 0 {name=M_bit4_9
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 440 1730 0 0 {name=l_M_bit4_9_D sig_type=std_logic lab=c4}
C {lab_pin.sym} 400 1760 0 1 {name=l_M_bit4_9_G sig_type=std_logic lab=node}
C {lab_pin.sym} 440 1790 0 0 {name=l_M_bit4_9_S sig_type=std_logic lab=c4}
C {lab_pin.sym} 440 1760 0 0 {name=l_M_bit4_9_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1760 0 0 {name=M_bit4_10
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 860 1730 0 0 {name=l_M_bit4_10_D sig_type=std_logic lab=c4}
C {lab_pin.sym} 820 1760 0 1 {name=l_M_bit4_10_G sig_type=std_logic lab=node}
C {lab_pin.sym} 860 1790 0 0 {name=l_M_bit4_10_S sig_type=std_logic lab=c4}
C {lab_pin.sym} 860 1760 0 0 {name=l_M_bit4_10_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1760 0 0 {name=M_bit4_11
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1280 1730 0 0 {name=l_M_bit4_11_D sig_type=std_logic lab=c4}
C {lab_pin.sym} 1240 1760 0 1 {name=l_M_bit4_11_G sig_type=std_logic lab=node}
C {lab_pin.sym} 1280 1790 0 0 {name=l_M_bit4_11_S sig_type=std_logic lab=c4}
C {lab_pin.sym} 1280 1760 0 0 {name=l_M_bit4_11_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=M_bit4_12
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l_M_bit4_12_D sig_type=std_logic lab=c4}
C {lab_pin.sym} -20 1920 0 1 {name=l_M_bit4_12_G sig_type=std_logic lab=node}
C {lab_pin.sym} 20 1950 0 0 {name=l_M_bit4_12_S sig_type=std_logic lab=c4}
C {lab_pin.sym} 20 1920 0 0 {name=l_M_bit4_12_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 1920 0 0 {name=M_bit4_13
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 440 1890 0 0 {name=l_M_bit4_13_D sig_type=std_logic lab=c4}
C {lab_pin.sym} 400 1920 0 1 {name=l_M_bit4_13_G sig_type=std_logic lab=node}
C {lab_pin.sym} 440 1950 0 0 {name=l_M_bit4_13_S sig_type=std_logic lab=c4}
C {lab_pin.sym} 440 1920 0 0 {name=l_M_bit4_13_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1920 0 0 {name=M_bit4_14
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 860 1890 0 0 {name=l_M_bit4_14_D sig_type=std_logic lab=c4}
C {lab_pin.sym} 820 1920 0 1 {name=l_M_bit4_14_G sig_type=std_logic lab=node}
C {lab_pin.sym} 860 1950 0 0 {name=l_M_bit4_14_S sig_type=std_logic lab=c4}
C {lab_pin.sym} 860 1920 0 0 {name=l_M_bit4_14_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1920 0 0 {name=M_bit4_15
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1280 1890 0 0 {name=l_M_bit4_15_D sig_type=std_logic lab=c4}
C {lab_pin.sym} 1240 1920 0 1 {name=l_M_bit4_15_G sig_type=std_logic lab=node}
C {lab_pin.sym} 1280 1950 0 0 {name=l_M_bit4_15_S sig_type=std_logic lab=c4}
C {lab_pin.sym} 1280 1920 0 0 {name=l_M_bit4_15_B sig_type=std_logic lab=vss}
