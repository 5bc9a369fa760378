# ==============================================================================
# synth.tcl  converter logic to sky130_fd_sc_hd cells
# ==============================================================================
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out     build/logic
set sources {rtl/kisfad_encoder.sv rtl/kisfad_clock_gate.sv rtl/kisfad_convert.sv
             rtl/kisfad_cal.sv rtl/kisfad_logic.sv}

# ------------------------------------------------------------------------------
# Cells kept out of the mapping
# ------------------------------------------------------------------------------
# The lpflow cells are the kit's isolation and power cells, not logic gates.
# The three- and four-input OR and NOR stack three or four pfets: an or3_1
# took 0.9 ns of the encoder's 2.0 ns at the slow library.
set handle [open $liberty]
set library [read $handle]
close $handle
set dont_use {}
foreach cell [regexp -all -inline {sky130_fd_sc_hd__lpflow_[a-z0-9_]+} $library] {
    if {[lsearch -exact $dont_use $cell] < 0} {
        lappend dont_use $cell
    }
}
lappend dont_use sky130_fd_sc_hd__or3_1 sky130_fd_sc_hd__or4_1 \
                 sky130_fd_sc_hd__nor3_1 sky130_fd_sc_hd__nor4_1
set abc_dont_use {}
foreach cell $dont_use {
    lappend abc_dont_use -dont_use $cell
}

# ------------------------------------------------------------------------------
# Whole logic, with the conversion logic as a module of its own
# ------------------------------------------------------------------------------
# One mapping serves both netlists: the convert deck takes the whole logic,
# and the other whole-circuit decks take kisfad_convert from the same
# netlist, so that they simulate the product's conversion cells.

# read
yosys read_slang {*}$sources --top kisfad_logic --keep-hierarchy
yosys read_liberty -lib $liberty
yosys hierarchy -check -top kisfad_logic
yosys rename kisfad_convert\$kisfad_logic.convert kisfad_convert
yosys chtype -set kisfad_convert t:kisfad_convert\$kisfad_logic.convert
yosys setattr -mod -set keep_hierarchy 1 kisfad_convert

# generic synthesis
yosys synth -top kisfad_logic -flatten

# kit cells
# The clock-gate latches map to dlxtn, transparent while GATE_N is low.
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty {*}$abc_dont_use

# constants to tie cells
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys rename -enumerate -pattern cell_% t:*

# Clock-gate AND to a stronger drive. It drives the clock generator and
# the output register, and abc leaves it at the weakest size.
yosys chtype -set sky130_fd_sc_hd__and2_2 kisfad_convert/w:clk_gated %ci1:+\[X\] kisfad_convert/t:sky130_fd_sc_hd__and2_* %i
yosys select -assert-count 1 kisfad_convert/w:clk_gated %ci1:+\[X\] kisfad_convert/t:sky130_fd_sc_hd__and2_2 %i

# checks
yosys hierarchy -check -top kisfad_logic
yosys select -assert-mod-count 2 *
foreach cell $dont_use {
    yosys select -assert-none t:$cell
}
yosys check -assert

# reports and netlist
yosys tee -q -o $out/kisfad_logic.stat stat -liberty $liberty
yosys write_json $out/kisfad_logic.json
