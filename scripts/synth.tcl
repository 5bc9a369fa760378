# ==============================================================================
# synth.tcl  converter logic to sky130_fd_sc_hd cells
# ==============================================================================
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out     build/logic
set sources {rtl/kisfad_encoder.sv rtl/kisfad_clock_gate.sv rtl/kisfad_convert.sv
             rtl/kisfad_cal.sv rtl/kisfad_logic.sv}

# The conversion logic alone serves the whole-circuit decks; the whole
# logic, with the calibration search, serves the convert deck and the flow.
foreach top {kisfad_convert kisfad_logic} {
    yosys design -reset

    # read
    yosys read_slang {*}$sources --top $top
    yosys read_liberty -lib $liberty
    yosys hierarchy -check -top $top

    # generic synthesis
    yosys synth -top $top -flatten

    # kit cells
    # The clock-gate latches map to dlxtn, transparent while GATE_N is low.
    yosys dfflibmap -liberty $liberty
    yosys abc -liberty $liberty

    # constants to tie cells
    yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
    yosys opt_clean -purge
    yosys rename -enumerate -pattern cell_% t:*

    # Clock-gate AND to a stronger drive. It drives the clock generator and
    # the output register, and abc leaves it at the weakest size.
    yosys chtype -set sky130_fd_sc_hd__and2_2 w:clk_gated %ci1:+\[X\] t:sky130_fd_sc_hd__and2_* %i
    yosys select -assert-count 1 w:clk_gated %ci1:+\[X\] t:sky130_fd_sc_hd__and2_2 %i

    # checks
    yosys check -assert

    # reports and netlist
    yosys tee -q -o $out/$top.stat stat -liberty $liberty
    yosys write_json $out/$top.json
}
