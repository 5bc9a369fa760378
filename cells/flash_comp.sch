v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* flash_comp.sch  StrongARM flash comparator, aux pair, SR latch
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p_fp lab=fp}
C {ipin.sym} -400 -180 0 0 {name=p_fn lab=fn}
C {ipin.sym} -400 -160 0 0 {name=p_taph lab=taph}
C {ipin.sym} -400 -140 0 0 {name=p_tapl lab=tapl}
C {ipin.sym} -400 -120 0 0 {name=p_phi lab=phi}
C {iopin.sym} -400 -100 0 0 {name=p_x lab=x}
C {iopin.sym} -400 -80 0 0 {name=p_y lab=y}
C {opin.sym} -400 -60 0 0 {name=p_q lab=q}
C {iopin.sym} -400 -40 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -400 -20 0 0 {name=p_vss lab=vss}
T {Clocked tails} -100 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M_tail_a
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_M_tail_a_D sig_type=std_logic lab=tail_a}
C {lab_pin.sym} -20 0 0 1 {name=l_M_tail_a_G sig_type=std_logic lab=phi}
C {lab_pin.sym} 20 30 0 0 {name=l_M_tail_a_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l_M_tail_a_B sig_type=std_logic lab=vss}
T {long tail limits the current} 140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M_tail_b
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l_M_tail_b_D sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 400 0 0 1 {name=l_M_tail_b_G sig_type=std_logic lab=phi}
C {lab_pin.sym} 440 30 0 0 {name=l_M_tail_b_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l_M_tail_b_B sig_type=std_logic lab=vss}
T {long tail limits the current} 560 45 0 0 0.2 0.2 {}
T {Input and aux pairs} -100 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=M_in_p
L=pair_l
W=pair_w
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l_M_in_p_D sig_type=std_logic lab=x}
C {lab_pin.sym} -20 320 0 1 {name=l_M_in_p_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 20 350 0 0 {name=l_M_in_p_S sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 20 320 0 0 {name=l_M_in_p_B sig_type=std_logic lab=vss}
T {lvt for headroom; length per comparator, for offset} 140 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 320 0 0 {name=M_aux_p
L=pair_l
W=pair_w
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 440 290 0 0 {name=l_M_aux_p_D sig_type=std_logic lab=y}
C {lab_pin.sym} 400 320 0 1 {name=l_M_aux_p_G sig_type=std_logic lab=taph}
C {lab_pin.sym} 440 350 0 0 {name=l_M_aux_p_S sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 440 320 0 0 {name=l_M_aux_p_B sig_type=std_logic lab=vss}
T {equal to the input device} 560 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 320 0 0 {name=M_in_n
L=pair_l
W=pair_w
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 860 290 0 0 {name=l_M_in_n_D sig_type=std_logic lab=y}
C {lab_pin.sym} 820 320 0 1 {name=l_M_in_n_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 860 350 0 0 {name=l_M_in_n_S sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 860 320 0 0 {name=l_M_in_n_B sig_type=std_logic lab=vss}
T {lvt for headroom; length per comparator, for offset} 980 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 320 0 0 {name=M_aux_n
L=pair_l
W=pair_w
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l_M_aux_n_D sig_type=std_logic lab=x}
C {lab_pin.sym} 1240 320 0 1 {name=l_M_aux_n_G sig_type=std_logic lab=tapl}
C {lab_pin.sym} 1280 350 0 0 {name=l_M_aux_n_S sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 1280 320 0 0 {name=l_M_aux_n_B sig_type=std_logic lab=vss}
T {equal to the input device} 1400 365 0 0 0.2 0.2 {}
T {Regenerative latch} -100 520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=M_latch_nx
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l_M_latch_nx_D sig_type=std_logic lab=out_x}
C {lab_pin.sym} -20 640 0 1 {name=l_M_latch_nx_G sig_type=std_logic lab=out_y}
C {lab_pin.sym} 20 670 0 0 {name=l_M_latch_nx_S sig_type=std_logic lab=x}
C {lab_pin.sym} 20 640 0 0 {name=l_M_latch_nx_B sig_type=std_logic lab=vss}
T {lvt, engages early; 2 um for its offset share} 140 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 640 0 0 {name=M_latch_ny
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 440 610 0 0 {name=l_M_latch_ny_D sig_type=std_logic lab=out_y}
C {lab_pin.sym} 400 640 0 1 {name=l_M_latch_ny_G sig_type=std_logic lab=out_x}
C {lab_pin.sym} 440 670 0 0 {name=l_M_latch_ny_S sig_type=std_logic lab=y}
C {lab_pin.sym} 440 640 0 0 {name=l_M_latch_ny_B sig_type=std_logic lab=vss}
T {lvt, engages early; 2 um for its offset share} 560 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 640 0 0 {name=M_latch_px
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 860 670 0 0 {name=l_M_latch_px_D sig_type=std_logic lab=out_x}
C {lab_pin.sym} 820 640 0 1 {name=l_M_latch_px_G sig_type=std_logic lab=out_y}
C {lab_pin.sym} 860 610 0 0 {name=l_M_latch_px_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 860 640 0 0 {name=l_M_latch_px_B sig_type=std_logic lab=vdda}
T {regeneration} 980 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 640 0 0 {name=M_latch_py
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1280 670 0 0 {name=l_M_latch_py_D sig_type=std_logic lab=out_y}
C {lab_pin.sym} 1240 640 0 1 {name=l_M_latch_py_G sig_type=std_logic lab=out_x}
C {lab_pin.sym} 1280 610 0 0 {name=l_M_latch_py_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1280 640 0 0 {name=l_M_latch_py_B sig_type=std_logic lab=vdda}
T {regeneration} 1400 685 0 0 0.2 0.2 {}
T {Reset} -100 840 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M_reset_ox
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l_M_reset_ox_D sig_type=std_logic lab=out_x}
C {lab_pin.sym} -20 960 0 1 {name=l_M_reset_ox_G sig_type=std_logic lab=phi}
C {lab_pin.sym} 20 930 0 0 {name=l_M_reset_ox_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 960 0 0 {name=l_M_reset_ox_B sig_type=std_logic lab=vdda}
T {precharge within reset} 140 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 960 0 0 {name=M_reset_oy
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 440 990 0 0 {name=l_M_reset_oy_D sig_type=std_logic lab=out_y}
C {lab_pin.sym} 400 960 0 1 {name=l_M_reset_oy_G sig_type=std_logic lab=phi}
C {lab_pin.sym} 440 930 0 0 {name=l_M_reset_oy_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 440 960 0 0 {name=l_M_reset_oy_B sig_type=std_logic lab=vdda}
T {precharge within reset} 560 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 960 0 0 {name=M_reset_x
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 860 990 0 0 {name=l_M_reset_x_D sig_type=std_logic lab=x}
C {lab_pin.sym} 820 960 0 1 {name=l_M_reset_x_G sig_type=std_logic lab=phi}
C {lab_pin.sym} 860 930 0 0 {name=l_M_reset_x_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 860 960 0 0 {name=l_M_reset_x_B sig_type=std_logic lab=vdda}
T {precharge of x, y} 980 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 960 0 0 {name=M_reset_y
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1280 990 0 0 {name=l_M_reset_y_D sig_type=std_logic lab=y}
C {lab_pin.sym} 1240 960 0 1 {name=l_M_reset_y_G sig_type=std_logic lab=phi}
C {lab_pin.sym} 1280 930 0 0 {name=l_M_reset_y_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1280 960 0 0 {name=l_M_reset_y_B sig_type=std_logic lab=vdda}
T {precharge of x, y} 1400 1005 0 0 0.2 0.2 {}
T {Output buffers} -100 1160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1280 0 0 {name=M_buffer_px
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 20 1310 0 0 {name=l_M_buffer_px_D sig_type=std_logic lab=set}
C {lab_pin.sym} -20 1280 0 1 {name=l_M_buffer_px_G sig_type=std_logic lab=out_x}
C {lab_pin.sym} 20 1250 0 0 {name=l_M_buffer_px_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 1280 0 0 {name=l_M_buffer_px_B sig_type=std_logic lab=vdda}
T {hvt, sleep leakage and offset; 1 um sets q early} 140 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1280 0 0 {name=M_buffer_nx
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 440 1250 0 0 {name=l_M_buffer_nx_D sig_type=std_logic lab=set}
C {lab_pin.sym} 400 1280 0 1 {name=l_M_buffer_nx_G sig_type=std_logic lab=out_x}
C {lab_pin.sym} 440 1310 0 0 {name=l_M_buffer_nx_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1280 0 0 {name=l_M_buffer_nx_B sig_type=std_logic lab=vss}
T {same load on both outputs} 560 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 840 1280 0 0 {name=M_buffer_py
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 860 1310 0 0 {name=l_M_buffer_py_D sig_type=std_logic lab=clear}
C {lab_pin.sym} 820 1280 0 1 {name=l_M_buffer_py_G sig_type=std_logic lab=out_y}
C {lab_pin.sym} 860 1250 0 0 {name=l_M_buffer_py_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 860 1280 0 0 {name=l_M_buffer_py_B sig_type=std_logic lab=vdda}
T {hvt, sleep leakage and offset; 1 um sets q early} 980 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1280 0 0 {name=M_buffer_ny
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1280 1250 0 0 {name=l_M_buffer_ny_D sig_type=std_logic lab=clear}
C {lab_pin.sym} 1240 1280 0 1 {name=l_M_buffer_ny_G sig_type=std_logic lab=out_y}
C {lab_pin.sym} 1280 1310 0 0 {name=l_M_buffer_ny_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1280 0 0 {name=l_M_buffer_ny_B sig_type=std_logic lab=vss}
T {same load on both outputs} 1400 1325 0 0 0.2 0.2 {}
T {SR latch} -100 1480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1600 0 0 {name=M_q_pa
L=0.15
W=1.5
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l_M_q_pa_D sig_type=std_logic lab=q_mid}
C {lab_pin.sym} -20 1600 0 1 {name=l_M_q_pa_G sig_type=std_logic lab=clear}
C {lab_pin.sym} 20 1570 0 0 {name=l_M_q_pa_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 1600 0 0 {name=l_M_q_pa_B sig_type=std_logic lab=vdda}
T {hvt; series pair drives q and the logic} 140 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 1600 0 0 {name=M_q_pb
L=0.15
W=1.5
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 440 1630 0 0 {name=l_M_q_pb_D sig_type=std_logic lab=q}
C {lab_pin.sym} 400 1600 0 1 {name=l_M_q_pb_G sig_type=std_logic lab=qb}
C {lab_pin.sym} 440 1570 0 0 {name=l_M_q_pb_S sig_type=std_logic lab=q_mid}
C {lab_pin.sym} 440 1600 0 0 {name=l_M_q_pb_B sig_type=std_logic lab=vdda}
T {hvt; series pair drives q and the logic} 560 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1600 0 0 {name=M_q_na
L=0.15
W=0.65
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 860 1570 0 0 {name=l_M_q_na_D sig_type=std_logic lab=q}
C {lab_pin.sym} 820 1600 0 1 {name=l_M_q_na_G sig_type=std_logic lab=clear}
C {lab_pin.sym} 860 1630 0 0 {name=l_M_q_na_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1600 0 0 {name=l_M_q_na_B sig_type=std_logic lab=vss}
T {0.65 um, beside the 1.5 um pull-ups} 980 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1600 0 0 {name=M_q_nb
L=0.15
W=0.65
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 0 {name=l_M_q_nb_D sig_type=std_logic lab=q}
C {lab_pin.sym} 1240 1600 0 1 {name=l_M_q_nb_G sig_type=std_logic lab=qb}
C {lab_pin.sym} 1280 1630 0 0 {name=l_M_q_nb_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1600 0 0 {name=l_M_q_nb_B sig_type=std_logic lab=vss}
T {0.65 um, beside the 1.5 um pull-ups} 1400 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1760 0 0 {name=M_qb_pa
L=0.15
W=1.5
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l_M_qb_pa_D sig_type=std_logic lab=qb_mid}
C {lab_pin.sym} -20 1760 0 1 {name=l_M_qb_pa_G sig_type=std_logic lab=set}
C {lab_pin.sym} 20 1730 0 0 {name=l_M_qb_pa_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 1760 0 0 {name=l_M_qb_pa_B sig_type=std_logic lab=vdda}
T {hvt; series pair drives qb} 140 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 1760 0 0 {name=M_qb_pb
L=0.15
W=1.5
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 440 1790 0 0 {name=l_M_qb_pb_D sig_type=std_logic lab=qb}
C {lab_pin.sym} 400 1760 0 1 {name=l_M_qb_pb_G sig_type=std_logic lab=q}
C {lab_pin.sym} 440 1730 0 0 {name=l_M_qb_pb_S sig_type=std_logic lab=qb_mid}
C {lab_pin.sym} 440 1760 0 0 {name=l_M_qb_pb_B sig_type=std_logic lab=vdda}
T {hvt; series pair drives qb} 560 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1760 0 0 {name=M_qb_na
L=0.15
W=0.65
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 860 1730 0 0 {name=l_M_qb_na_D sig_type=std_logic lab=qb}
C {lab_pin.sym} 820 1760 0 1 {name=l_M_qb_na_G sig_type=std_logic lab=set}
C {lab_pin.sym} 860 1790 0 0 {name=l_M_qb_na_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1760 0 0 {name=l_M_qb_na_B sig_type=std_logic lab=vss}
T {0.65 um, beside the 1.5 um pull-ups} 980 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1760 0 0 {name=M_qb_nb
L=0.15
W=0.65
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1280 1730 0 0 {name=l_M_qb_nb_D sig_type=std_logic lab=qb}
C {lab_pin.sym} 1240 1760 0 1 {name=l_M_qb_nb_G sig_type=std_logic lab=q}
C {lab_pin.sym} 1280 1790 0 0 {name=l_M_qb_nb_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1760 0 0 {name=l_M_qb_nb_B sig_type=std_logic lab=vss}
T {0.65 um, beside the 1.5 um pull-ups} 1400 1805 0 0 0.2 0.2 {}
T {Kickback neutralisation} 1800 200 0 0 0.4 0.4 {}
T {Each gate also sees the opposite integration node through a MOS capacitor, so the fall of x and y kicks fp and fn alike. Without it the fourteen other comparators kick the floating flash input by up to 16 mV at the ADC input while one decides.} 1800 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 320 0 0 {name=M_neutral_p
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1920 290 0 0 {name=l_M_neutral_p_D sig_type=std_logic lab=y}
C {lab_pin.sym} 1880 320 0 1 {name=l_M_neutral_p_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 1920 350 0 0 {name=l_M_neutral_p_S sig_type=std_logic lab=y}
C {lab_pin.sym} 1920 320 0 0 {name=l_M_neutral_p_B sig_type=std_logic lab=vss}
T {half the input width; L = 0.15 keeps the gate load on fp small} 2040 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 320 0 0 {name=M_neutral_n
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2320 290 0 0 {name=l_M_neutral_n_D sig_type=std_logic lab=x}
C {lab_pin.sym} 2280 320 0 1 {name=l_M_neutral_n_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 2320 350 0 0 {name=l_M_neutral_n_S sig_type=std_logic lab=x}
C {lab_pin.sym} 2320 320 0 0 {name=l_M_neutral_n_B sig_type=std_logic lab=vss}
T {same as the fp side} 2440 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 320 0 0 {name=M_neutral_h
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2720 290 0 0 {name=l_M_neutral_h_D sig_type=std_logic lab=x}
C {lab_pin.sym} 2680 320 0 1 {name=l_M_neutral_h_G sig_type=std_logic lab=taph}
C {lab_pin.sym} 2720 350 0 0 {name=l_M_neutral_h_S sig_type=std_logic lab=x}
C {lab_pin.sym} 2720 320 0 0 {name=l_M_neutral_h_B sig_type=std_logic lab=vss}
T {keeps the aux pair equal} 2840 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 320 0 0 {name=M_neutral_l
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 3120 290 0 0 {name=l_M_neutral_l_D sig_type=std_logic lab=y}
C {lab_pin.sym} 3080 320 0 1 {name=l_M_neutral_l_G sig_type=std_logic lab=tapl}
C {lab_pin.sym} 3120 350 0 0 {name=l_M_neutral_l_S sig_type=std_logic lab=y}
C {lab_pin.sym} 3120 320 0 0 {name=l_M_neutral_l_B sig_type=std_logic lab=vss}
T {keeps the aux pair equal} 3240 365 0 0 0.2 0.2 {}
