common_mode: outer threshold against input common mode
* ==============================================================================
* common_mode.sp  outer flash threshold against a 10 mV common-mode shift
* ==============================================================================
.include $ROOT/spice/flash.spice
.include $ROOT/benches/reference.spice
.csparam tap_gain = {tap_gain}

.param vcm     = {vdd/2}
.param shift   = 10m
.param period  = 5n

* ------------------------------------------------------------------------------
* Supplies, clock and references
* ------------------------------------------------------------------------------
v_vdda    vdda    0  {vdd}
v_vddd    vddd    0  {vdd}
v_phi     phi_src 0  pulse(0 {vdd} 1n 100p 100p 2.4n {period})
r_phi     phi_src phi 50
v_mid     mid     0  {vcm}
v_tp15    tp15    0  {vcm + 15 * tap_unit}
v_tn15    tn15    0  {vcm - 15 * tap_unit}

* mid-code 16
v_code_hi code_hi 0  {vdd}
v_code_lo code_lo 0  0

* ------------------------------------------------------------------------------
* Threshold search
* ------------------------------------------------------------------------------
* Each comparator has its own loop. In every reset the search node moves by the
* step of that period, down when q is high, and the step halves each period,
* so the node ends within 0.01 mV of the threshold error. The loop is bench
* stimulus, not part of the converter.
v_window  window  0  pulse(0 1 3.8n 100p 100p 1.9n {period})
v_step    step    0  pwl(0 64m
+ 3.0n 64m 3.1n 32m 8.0n 32m 8.1n 16m 13.0n 16m 13.1n 8m 18.0n 8m 18.1n 4m
+ 23.0n 4m 23.1n 2m 28.0n 2m 28.1n 1m 33.0n 1m 33.1n 0.5m 38.0n 0.5m 38.1n 0.25m
+ 43.0n 0.25m 43.1n 0.125m 48.0n 0.125m 48.1n 0.0625m 53.0n 0.0625m 53.1n 0.03125m
+ 58.0n 0.03125m 58.1n 0.015625m)

.subckt threshold_search q error window step
* window area 2 ns, 1 pF
b_search error 0 i = 1p * v(window) * v(step) / 2n * (v(q) > {vdd/2} ? 1 : -1)
c_search error 0 1p
r_search error 0 1t
.ends

* ------------------------------------------------------------------------------
* Flash comparator 15, nominal and shifted common mode
* ------------------------------------------------------------------------------
x_search_n  q_n error_n window step threshold_search
b_fp_n      fp_src_n 0 v = {vcm} + (15 * {2 * tap_unit} + v(error_n)) / 2
b_fn_n      fn_src_n 0 v = {vcm} - (15 * {2 * tap_unit} + v(error_n)) / 2
r_fp_n      fp_src_n fp_n 50
r_fn_n      fn_src_n fn_n 50
c_fp_n      fp_n 0 650f
c_fn_n      fn_n 0 650f
x_slice_n   fp_n fn_n tp15 tn15 phi code_lo code_lo code_lo code_lo code_hi q_n vdda vddd 0
+           flash_slice unit_w={flash_unit_w} unit_l={flash_unit_l_15} pair_w={flash_pair_w} pair_l={flash_pair_l_15}
x_load_n    q_n 0 0 vddd vddd q_load_n sky130_fd_sc_hd__inv_1

x_search_c  q_c error_c window step threshold_search
b_fp_c      fp_src_c 0 v = {vcm + shift} + (15 * {2 * tap_unit} + v(error_c)) / 2
b_fn_c      fn_src_c 0 v = {vcm + shift} - (15 * {2 * tap_unit} + v(error_c)) / 2
r_fp_c      fp_src_c fp_c 50
r_fn_c      fn_src_c fn_c 50
c_fp_c      fp_c 0 650f
c_fn_c      fn_c 0 650f
x_slice_c   fp_c fn_c tp15 tn15 phi code_lo code_lo code_lo code_lo code_hi q_c vdda vddd 0
+           flash_slice unit_w={flash_unit_w} unit_l={flash_unit_l_15} pair_w={flash_pair_w} pair_l={flash_pair_l_15}
x_load_c    q_c 0 0 vddd vddd q_load_c sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
save v(error_n) v(error_c)
tran 50p 66n

* last decision at 61 ns, read after its update
meas tran error_n find v(error_n) at=65.95n
meas tran error_c find v(error_c) at=65.95n

* referred to the ADC input through the folding gain the taps assume, in LSB
let shift_mv  = 1000 * (error_c - error_n) / tap_gain
let shift_lsb = abs(shift_mv) / 31.25
print shift_mv shift_lsb
.endc
.end
