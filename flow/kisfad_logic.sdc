# ==============================================================================
# kisfad_logic.sdc  timing constraints of the converter logic
# ==============================================================================
set period 5.0

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# The gated clocks (clk_gated, the calibration clock and the wake counter's
# clock) are clk itself, propagated through the AND of each latch gate, and
# the timer checks each gate's enable against clk at the AND.
create_clock -name clk -period $period [get_ports clk]

# phi_f rises T_d after the clk fall and falls T_d after the next clk rise.
# In the whole circuit T_d is 1.74 ns at ss_cold and 1.16 ns at ff_hot, from
# the clk pin through the clock gate and the clock generator (the shuffled
# bench below). The clock carries the latest edges, which bound setup from phi_f
# into clk; the hold uncertainty from phi_f to clk covers the earliest. The
# flash and sign latches move with phi_f itself, so paths from phi_f to phi_f
# see no spread of T_d.
set phi_f_delay  1.75
set phi_f_spread 0.6
create_clock -name phi_f -period $period \
    -waveform [list [expr {$period / 2 + $phi_f_delay}] [expr {$period + $phi_f_delay}]] \
    [get_ports phi_f]
set_clock_uncertainty -hold $phi_f_spread -from [get_clocks phi_f] -to [get_clocks clk]

# bench clock edges of 100 ps
set_input_transition 0.1 [get_ports {clk phi_f}]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
set user_inputs   [get_ports {cal_start trim_index[*] trim_data[*] trim_write}]
set latch_inputs  [get_ports {therm[*] sign_q}]
set async_inputs  [get_ports {en rst_n}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [list $user_inputs $latch_inputs $async_inputs]

set_input_delay [expr {0.4 * $period}] -clock clk $user_inputs

# Flash latches: a decision a quarter LSB from its threshold changes q up to
# 2.36 ns after the phi_f rise at ss_cold, and the earliest change comes
# 0.78 ns after it at ff_hot. The sign latch takes the next sample's decision
# after the end of track, 3.50 ns (ff_hot) to 4.47 ns (ss_cold) after the
# phi_f rise of the sample before, and holds it past the next one. All from
# signoff sim signoff/kisfad.toml shuffled --corner ss_cold,tt,ff_hot.
set_input_delay -max 2.4  -clock phi_f [get_ports {therm[*]}]
set_input_delay -min 0.75 -clock phi_f [get_ports {therm[*]}]
set_input_delay -max 4.5  -clock phi_f [get_ports sign_q]
set_input_delay -min 3.5  -clock phi_f [get_ports sign_q]

# en enters through the two-flop synchroniser and rst_n is the asynchronous
# reset, so no clock edge relates them to clk. Their paths are bounded by half
# a period in place of a clocked check, and have no hold check.
set_max_delay [expr {0.5 * $period}] -from $async_inputs
set_false_path -hold -from $async_inputs

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
set user_outputs   [get_ports {gray[*] ready cal_sel[*] trim_q[*] trim_miss}]
set core_outputs   [get_ports {clk_gated ladder_on track_enable strobe_enable cal trim[*]}]

# the analog core's wiring estimates are 20 to 30 fF a line
set_load 0.01 $user_outputs
set_load 0.03 $core_outputs

set_output_delay [expr {0.2 * $period}] -clock clk \
    [get_ports {ready cal_sel[*] trim_q[*] trim_miss cal track_enable}]

# gray and strobe_enable leave falling-edge registers and hold for a period,
# so their budget is counted to the next clk fall
set_output_delay [expr {0.2 * $period}] -clock clk -clock_fall \
    [get_ports {gray[*] strobe_enable}]

# The trim codes change only at the start of a trial, whose settling periods
# the comparators wait out, and from the trim port between searches.
set_false_path -to [get_ports {trim[*]}]

# ladder_on follows en and rst_n without a clock, and the ladder taps take
# several periods to settle after it rises.
set_false_path -to [get_ports ladder_on]

# clk_gated is the clock generator's clock, not data; the transistor benches
# time its phases from this pin.
set_false_path -to [get_ports clk_gated]

# ------------------------------------------------------------------------------
# Design rules and derate
# ------------------------------------------------------------------------------
set_max_fanout 10 [current_design]

set_timing_derate -early 0.95
set_timing_derate -late  1.05
