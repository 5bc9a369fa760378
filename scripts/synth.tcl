# ==============================================================================
# synth.tcl  conversion logic to sky130_fd_sc_hd cells
# ==============================================================================
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out     build/logic

# read
yosys read_slang rtl/kisfad_encoder.sv rtl/kisfad_clock_gate.sv rtl/kisfad_convert.sv --top kisfad_convert
yosys read_liberty -lib $liberty
yosys hierarchy -check -top kisfad_convert

# generic synthesis
yosys synth -top kisfad_convert -flatten

# kit cells
# The clock-gate latch maps to dlxtn, transparent while GATE_N is low.
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty

# constants to tie cells
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys rename -enumerate -pattern cell_% t:*

# Clock-gate AND to a stronger drive. It drives the clock generator and the
# output register, and abc leaves it at the weakest size.
yosys chtype -set sky130_fd_sc_hd__and2_2 w:clk_gated %ci1:+\[X\] t:sky130_fd_sc_hd__and2_* %i
yosys select -assert-count 1 w:clk_gated %ci1:+\[X\] t:sky130_fd_sc_hd__and2_2 %i

# checks
yosys check -assert

# reports and netlist
yosys tee -q -o $out/kisfad_convert.stat stat -liberty $liberty
yosys write_json $out/kisfad_convert.json
