offset bench: untrimmed comparator thresholds
* ==============================================================================
* offset.sp  untrimmed comparator thresholds under mismatch
* ==============================================================================
.include $ROOT/spice/flash.spice

.param vcm     = {vdd/2}
.param period  = 5n

* ------------------------------------------------------------------------------
* Supplies, clock and references
* ------------------------------------------------------------------------------
v_vdda    vdda    0  {vdd}
v_vddd    vddd    0  {vdd}
v_phi     phi_src 0  pulse(0 {vdd} 1n 100p 100p 2.4n {period})
r_phi     phi_src phi 50
v_mid     mid     0  {vcm}
v_tp1     tp1     0  {vcm + 1 * 12.5m}
v_tn1     tn1     0  {vcm - 1 * 12.5m}
v_tp8     tp8     0  {vcm + 8 * 12.5m}
v_tn8     tn8     0  {vcm - 8 * 12.5m}
v_tp15    tp15    0  {vcm + 15 * 12.5m}
v_tn15    tn15    0  {vcm - 15 * 12.5m}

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
* Sign comparator
* ------------------------------------------------------------------------------
x_search_s  q_s error_s window step threshold_search
b_inp_s     inp_src 0 v = {vcm} + v(error_s) / 2
b_inn_s     inn_src 0 v = {vcm} - v(error_s) / 2
r_inp_s     inp_src inp_s 50
r_inn_s     inn_src inn_s 50
c_inp_s     inp_s 0 650f
c_inn_s     inn_s 0 650f
x_sign      inp_s inn_s mid phi x_s y_s dp_s dn_s q_s vdda 0 sign_comp

* own bank pair, estimate of the unit until the folding stage sets it
x_bank_xs   x_s code_lo code_lo code_lo code_lo code_hi 0 trim_bank unit_w=0.84 unit_l=0.15
x_bank_ys   y_s code_hi code_hi code_hi code_hi code_lo 0 trim_bank unit_w=0.84 unit_l=0.15

* chopper gate load, estimate
c_dp_s      dp_s 0 10f
c_dn_s      dn_s 0 10f
x_load_s    q_s 0 0 vddd vddd q_load_s sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Flash comparators 1, 8 and 15
* ------------------------------------------------------------------------------
x_search_1  q_1 error_1 window step threshold_search
b_fp_1      fp_src_1 0 v = {vcm} + ( 1 * 25m + v(error_1)) / 2
b_fn_1      fn_src_1 0 v = {vcm} - ( 1 * 25m + v(error_1)) / 2
r_fp_1      fp_src_1 fp_1 50
r_fn_1      fn_src_1 fn_1 50
c_fp_1      fp_1 0 650f
c_fn_1      fn_1 0 650f
x_slice_1   fp_1 fn_1 tp1 tn1 phi code_lo code_lo code_lo code_lo code_hi q_1 vdda vddd 0
+           flash_slice unit_w={flash_unit_w} unit_l={flash_unit_l_1}
x_load_1    q_1 0 0 vddd vddd q_load_1 sky130_fd_sc_hd__inv_1

x_search_8  q_8 error_8 window step threshold_search
b_fp_8      fp_src_8 0 v = {vcm} + ( 8 * 25m + v(error_8)) / 2
b_fn_8      fn_src_8 0 v = {vcm} - ( 8 * 25m + v(error_8)) / 2
r_fp_8      fp_src_8 fp_8 50
r_fn_8      fn_src_8 fn_8 50
c_fp_8      fp_8 0 650f
c_fn_8      fn_8 0 650f
x_slice_8   fp_8 fn_8 tp8 tn8 phi code_lo code_lo code_lo code_lo code_hi q_8 vdda vddd 0
+           flash_slice unit_w={flash_unit_w} unit_l={flash_unit_l_8}
x_load_8    q_8 0 0 vddd vddd q_load_8 sky130_fd_sc_hd__inv_1

x_search_15 q_15 error_15 window step threshold_search
b_fp_15     fp_src_15 0 v = {vcm} + (15 * 25m + v(error_15)) / 2
b_fn_15     fn_src_15 0 v = {vcm} - (15 * 25m + v(error_15)) / 2
r_fp_15     fp_src_15 fp_15 50
r_fn_15     fn_src_15 fn_15 50
c_fp_15     fp_15 0 650f
c_fn_15     fn_15 0 650f
x_slice_15  fp_15 fn_15 tp15 tn15 phi code_lo code_lo code_lo code_lo code_hi q_15 vdda vddd 0
+           flash_slice unit_w={flash_unit_w} unit_l={flash_unit_l_15}
x_load_15   q_15 0 0 vddd vddd q_load_15 sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
save v(error_s) v(error_1) v(error_8) v(error_15)
tran 50p 66n

* last decision at 61 ns, read after its update
meas tran error_s  find v(error_s)  at=65.95n
meas tran error_1  find v(error_1)  at=65.95n
meas tran error_8  find v(error_8)  at=65.95n
meas tran error_15 find v(error_15) at=65.95n

* flash errors referred to the ADC input through the nominal folding gain 0.8
let sign_offset_mv   = 1000 * error_s
let inner_offset_mv  = 1000 * error_1  / 0.8
let middle_offset_mv = 1000 * error_8  / 0.8
let outer_offset_mv  = 1000 * error_15 / 0.8
let offset_mv        = outer_offset_mv
print sign_offset_mv inner_offset_mv middle_offset_mv outer_offset_mv offset_mv
.endc
.end
