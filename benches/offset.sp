offset bench: untrimmed comparator thresholds
* ==============================================================================
* offset.sp  untrimmed comparator thresholds under mismatch
* ==============================================================================
.include $ROOT/spice/flash.spice
.include $ROOT/benches/reference.spice

.param vcm     = {vdd/2}
.param period  = 5n
.csparam tap_gain = {tap_gain}

* ------------------------------------------------------------------------------
* Supplies, clock and references
* ------------------------------------------------------------------------------
v_vdda    vdda    0  {vdd}
v_vddd    vddd    0  {vdd}
v_phi     phi_src 0  pulse(0 {vdd} 1n 100p 100p 2.4n {period})
r_phi     phi_src phi 50
v_mid     mid     0  {vcm}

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
* Flash comparator with its own search
* ------------------------------------------------------------------------------
* The taps sit at the nominal threshold of comparator k, so the search node
* ends on its untrimmed error at the flash input.
.subckt flash_search window step phi code_hi code_lo vdda vddd vss
+ k=1 unit_l=0.165 pair_l=0.45
x_search  q error window step threshold_search
v_tp      tp     vss {vcm + k * tap_unit}
v_tn      tn     vss {vcm - k * tap_unit}
b_fp      fp_src vss v = {vcm} + (k * {2 * tap_unit} + v(error)) / 2
b_fn      fn_src vss v = {vcm} - (k * {2 * tap_unit} + v(error)) / 2
r_fp      fp_src fp 50
r_fn      fn_src fn 50
c_fp      fp vss 650f
c_fn      fn vss 650f
x_slice   fp fn tp tn phi code_lo code_lo code_lo code_lo code_hi q vdda vddd vss
+         flash_slice unit_w={flash_unit_w} unit_l={unit_l} pair_w={flash_pair_w} pair_l={pair_l}
x_load    q vss vss vddd vddd q_load sky130_fd_sc_hd__inv_1
.ends flash_search

* ------------------------------------------------------------------------------
* Sign comparator
* ------------------------------------------------------------------------------
x_search_0  q_0 error_0 window step threshold_search
b_inp_0     inp_src 0 v = {vcm} + v(error_0) / 2
b_inn_0     inn_src 0 v = {vcm} - v(error_0) / 2
r_inp_0     inp_src inp_0 50
r_inn_0     inn_src inn_0 50
c_inp_0     inp_0 0 650f
c_inn_0     inn_0 0 650f
x_sign      inp_0 inn_0 mid phi x_0 y_0 dp_0 dn_0 q_0 vdda 0 sign_comp

* own banks at mid-code, units as in the folding stage
x_bank_0    x_0 y_0 code_lo code_lo code_lo code_lo code_hi vddd 0 trim_bank unit_w=0.90 unit_l=0.38

* chopper gate load, estimate
c_dp_0      dp_0 0 10f
c_dn_0      dn_0 0 10f
x_load_0    q_0 0 0 vddd vddd q_load_0 sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Flash comparators
* ------------------------------------------------------------------------------
x_flash_1   window step phi code_hi code_lo vdda vddd 0 flash_search k=1  unit_l={flash_unit_l_1} pair_l={flash_pair_l_1}
x_flash_2   window step phi code_hi code_lo vdda vddd 0 flash_search k=2  unit_l={flash_unit_l_2} pair_l={flash_pair_l_2}
x_flash_3   window step phi code_hi code_lo vdda vddd 0 flash_search k=3  unit_l={flash_unit_l_3} pair_l={flash_pair_l_3}
x_flash_4   window step phi code_hi code_lo vdda vddd 0 flash_search k=4  unit_l={flash_unit_l_4} pair_l={flash_pair_l_4}
x_flash_5   window step phi code_hi code_lo vdda vddd 0 flash_search k=5  unit_l={flash_unit_l_5} pair_l={flash_pair_l_5}
x_flash_6   window step phi code_hi code_lo vdda vddd 0 flash_search k=6  unit_l={flash_unit_l_6} pair_l={flash_pair_l_6}
x_flash_7   window step phi code_hi code_lo vdda vddd 0 flash_search k=7  unit_l={flash_unit_l_7} pair_l={flash_pair_l_7}
x_flash_8   window step phi code_hi code_lo vdda vddd 0 flash_search k=8  unit_l={flash_unit_l_8} pair_l={flash_pair_l_8}
x_flash_9   window step phi code_hi code_lo vdda vddd 0 flash_search k=9  unit_l={flash_unit_l_9} pair_l={flash_pair_l_9}
x_flash_10  window step phi code_hi code_lo vdda vddd 0 flash_search k=10 unit_l={flash_unit_l_10} pair_l={flash_pair_l_10}
x_flash_11  window step phi code_hi code_lo vdda vddd 0 flash_search k=11 unit_l={flash_unit_l_11} pair_l={flash_pair_l_11}
x_flash_12  window step phi code_hi code_lo vdda vddd 0 flash_search k=12 unit_l={flash_unit_l_12} pair_l={flash_pair_l_12}
x_flash_13  window step phi code_hi code_lo vdda vddd 0 flash_search k=13 unit_l={flash_unit_l_13} pair_l={flash_pair_l_13}
x_flash_14  window step phi code_hi code_lo vdda vddd 0 flash_search k=14 unit_l={flash_unit_l_14} pair_l={flash_pair_l_14}
x_flash_15  window step phi code_hi code_lo vdda vddd 0 flash_search k=15 unit_l={flash_unit_l_15} pair_l={flash_pair_l_15}

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* KLU runs a sample in 1.4 minutes of CPU at tt instead of 2.2, same figures.
.options klu
.control
save v(error_0) v(x_flash_1.error) v(x_flash_2.error) v(x_flash_3.error) v(x_flash_4.error) v(x_flash_5.error) v(x_flash_6.error) v(x_flash_7.error) v(x_flash_8.error) v(x_flash_9.error) v(x_flash_10.error) v(x_flash_11.error) v(x_flash_12.error) v(x_flash_13.error) v(x_flash_14.error) v(x_flash_15.error)
tran 50p 66n

* last decision at 61 ns, read after its update
meas tran error_0 find v(error_0) at=65.95n
meas tran error_1 find v(x_flash_1.error) at=65.95n
meas tran error_2 find v(x_flash_2.error) at=65.95n
meas tran error_3 find v(x_flash_3.error) at=65.95n
meas tran error_4 find v(x_flash_4.error) at=65.95n
meas tran error_5 find v(x_flash_5.error) at=65.95n
meas tran error_6 find v(x_flash_6.error) at=65.95n
meas tran error_7 find v(x_flash_7.error) at=65.95n
meas tran error_8 find v(x_flash_8.error) at=65.95n
meas tran error_9 find v(x_flash_9.error) at=65.95n
meas tran error_10 find v(x_flash_10.error) at=65.95n
meas tran error_11 find v(x_flash_11.error) at=65.95n
meas tran error_12 find v(x_flash_12.error) at=65.95n
meas tran error_13 find v(x_flash_13.error) at=65.95n
meas tran error_14 find v(x_flash_14.error) at=65.95n
meas tran error_15 find v(x_flash_15.error) at=65.95n

* flash errors referred to the ADC input through the gain the taps assume
let offset_0_mv = 1000 * error_0
let offset_1_mv = 1000 * error_1 / tap_gain
let offset_2_mv = 1000 * error_2 / tap_gain
let offset_3_mv = 1000 * error_3 / tap_gain
let offset_4_mv = 1000 * error_4 / tap_gain
let offset_5_mv = 1000 * error_5 / tap_gain
let offset_6_mv = 1000 * error_6 / tap_gain
let offset_7_mv = 1000 * error_7 / tap_gain
let offset_8_mv = 1000 * error_8 / tap_gain
let offset_9_mv = 1000 * error_9 / tap_gain
let offset_10_mv = 1000 * error_10 / tap_gain
let offset_11_mv = 1000 * error_11 / tap_gain
let offset_12_mv = 1000 * error_12 / tap_gain
let offset_13_mv = 1000 * error_13 / tap_gain
let offset_14_mv = 1000 * error_14 / tap_gain
let offset_15_mv = 1000 * error_15 / tap_gain
let offset_mv = offset_15_mv
print offset_0_mv offset_1_mv offset_2_mv offset_3_mv offset_4_mv offset_5_mv
print offset_6_mv offset_7_mv offset_8_mv offset_9_mv offset_10_mv
print offset_11_mv offset_12_mv offset_13_mv offset_14_mv offset_15_mv
print offset_mv
.endc
.end
