noise bench: flash comparator decision noise
* ==============================================================================
* noise.sp  decision noise of a flash comparator, from .noise
* ==============================================================================
* ngspice has no periodic noise analysis, so this is an estimate: .noise of
* comparator 1 held in integration, integrated up to 1/(2*t_int), where t_int
* is the integration time of the same comparator clocked in a transient.
.include $ROOT/spice/flash.spice
.include $ROOT/benches/reference.spice
.csparam tap_gain = {tap_gain}

.param vcm     = {vdd/2}
.param k       = 1
.param period  = 5n

* ------------------------------------------------------------------------------
* Supplies, references and trim
* ------------------------------------------------------------------------------
v_vdda    vdda    0  {vdd}
v_vddd    vddd    0  {vdd}
v_cm      cm      0  {vcm}
v_tp      tp      0  {vcm + k * tap_unit}
v_tn      tn      0  {vcm - k * tap_unit}
v_code_hi code_hi 0  {vdd}
v_code_lo code_lo 0  0

* differential input at the threshold, noiseless split
v_in      in      0  dc {k * 2 * tap_unit} ac 1
e_fp      fp_src  cm in 0  0.5
e_fn      fn_src  cm in 0 -0.5

* ------------------------------------------------------------------------------
* Clocked comparator, for the integration time
* ------------------------------------------------------------------------------
v_phi     phi_src 0  pulse(0 {vdd} 1n 100p 100p 2.4n {period})
r_phi     phi_src phi 50
r_fp_c    fp_src  fp_c 50
r_fn_c    fn_src  fn_c 50
c_fp_c    fp_c    0  650f
c_fn_c    fn_c    0  650f
x_clocked fp_c fn_c tp tn phi code_lo code_lo code_lo code_lo code_hi q_c vdda vddd 0
+         flash_slice unit_w={flash_unit_w} unit_l={flash_unit_l_1} pair_w={flash_pair_w} pair_l={flash_pair_l_1}
x_load_c  q_c 0 0 vddd vddd q_load_c sky130_fd_sc_hd__inv_1

* waveforms as shares of the supply, for the measures
b_phi_n   phi_n   0  v = v(phi) / {vdd}
b_out_xn  out_xn  0  v = v(x_clocked.xcomp.out_x) / {vdd}
b_out_yn  out_yn  0  v = v(x_clocked.xcomp.out_y) / {vdd}

* ------------------------------------------------------------------------------
* Comparator held in integration
* ------------------------------------------------------------------------------
* Tails on, outputs held at the supply, and x and y fed by noiseless resistors
* that carry the integration current at about 0.3 V below the supply, where
* the latch has not yet engaged.
v_phi_h   phi_h   0  {vdd}
r_fp_h    fp_src  fp_h 50
r_fn_h    fn_src  fn_h 50
x_held    fp_h fn_h tp tn phi_h code_lo code_lo code_lo code_lo code_hi q_h vdda vddd 0
+         flash_slice unit_w={flash_unit_w} unit_l={flash_unit_l_1} pair_w={flash_pair_w} pair_l={flash_pair_l_1}
v_out_x   x_held.xcomp.out_x 0 {vdd}
v_out_y   x_held.xcomp.out_y 0 {vdd}
r_hold_x  vdda x_held.x 9.1k noisy=0
r_hold_y  vdda x_held.y 9.1k noisy=0

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
save v(phi_n) v(out_xn) v(out_yn)
tran 10p 10n

* integration ends when the first output leaves the supply
meas tran t_int_x trig v(phi_n) val=0.5 rise=2 targ v(out_xn) val=0.9 fall=2
meas tran t_int_y trig v(phi_n) val=0.5 rise=2 targ v(out_yn) val=0.9 fall=2
let t_int = min(t_int_x, t_int_y)
let f_max = 0.5 / t_int
print t_int f_max
set f_max = $&f_max
delete all

noise v(x_held.x, x_held.y) v_in dec 20 1k $f_max
setplot noise2

* referred to the ADC input through the folding gain the taps assume
let noise_mv = 1000 * inoise_total / tap_gain
print noise_mv
.endc
.end
