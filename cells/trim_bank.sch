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
T {Each bit is one unit device with m = 2^i. Its copies share one mismatch draw,
but the kit divides that draw by sqrt(l*w*mult), so the bit has the mismatch of
2^i separate units; one device a bit keeps the whole converter fast enough to
simulate. Fingers (nf) are avoided: the kit bins on the total width.} -400 -400 0 0 0.25 0.25 {}
T {Bit 0} -100 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M_bit0
L=unit_l
W=unit_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_M_bit0_D sig_type=std_logic lab=c0}
C {lab_pin.sym} -20 0 0 1 {name=l_M_bit0_G sig_type=std_logic lab=node}
C {lab_pin.sym} 20 30 0 0 {name=l_M_bit0_S sig_type=std_logic lab=c0}
C {lab_pin.sym} 20 0 0 0 {name=l_M_bit0_B sig_type=std_logic lab=vss}
T {1 unit, m copies} 140 45 0 0 0.2 0.2 {}
T {Bit 1} -100 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M_bit1
L=unit_l
W=unit_w
nf=1
mult=2
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l_M_bit1_D sig_type=std_logic lab=c1}
C {lab_pin.sym} -20 320 0 1 {name=l_M_bit1_G sig_type=std_logic lab=node}
C {lab_pin.sym} 20 350 0 0 {name=l_M_bit1_S sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 320 0 0 {name=l_M_bit1_B sig_type=std_logic lab=vss}
T {2 units, m copies} 140 365 0 0 0.2 0.2 {}
T {Bit 2} -100 520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M_bit2
L=unit_l
W=unit_w
nf=1
mult=4
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l_M_bit2_D sig_type=std_logic lab=c2}
C {lab_pin.sym} -20 640 0 1 {name=l_M_bit2_G sig_type=std_logic lab=node}
C {lab_pin.sym} 20 670 0 0 {name=l_M_bit2_S sig_type=std_logic lab=c2}
C {lab_pin.sym} 20 640 0 0 {name=l_M_bit2_B sig_type=std_logic lab=vss}
T {4 units, m copies} 140 685 0 0 0.2 0.2 {}
T {Bit 3} -100 840 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M_bit3
L=unit_l
W=unit_w
nf=1
mult=8
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l_M_bit3_D sig_type=std_logic lab=c3}
C {lab_pin.sym} -20 960 0 1 {name=l_M_bit3_G sig_type=std_logic lab=node}
C {lab_pin.sym} 20 990 0 0 {name=l_M_bit3_S sig_type=std_logic lab=c3}
C {lab_pin.sym} 20 960 0 0 {name=l_M_bit3_B sig_type=std_logic lab=vss}
T {8 units, m copies} 140 1005 0 0 0.2 0.2 {}
T {Bit 4} -100 1160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=M_bit4
L=unit_l
W=unit_w
nf=1
mult=16
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l_M_bit4_D sig_type=std_logic lab=c4}
C {lab_pin.sym} -20 1280 0 1 {name=l_M_bit4_G sig_type=std_logic lab=node}
C {lab_pin.sym} 20 1310 0 0 {name=l_M_bit4_S sig_type=std_logic lab=c4}
C {lab_pin.sym} 20 1280 0 0 {name=l_M_bit4_B sig_type=std_logic lab=vss}
T {16 units, m copies} 140 1325 0 0 0.2 0.2 {}
