* trim_flash_fold: folding gain at five flash thresholds, both signs
* ==============================================================================
* trim_flash_fold.sp  folding gain at five flash thresholds
* ==============================================================================
.include $ROOT/benches/fold_circuit.spice

* ------------------------------------------------------------------------------
* Input samples, one a period
* ------------------------------------------------------------------------------
* Five threshold levels, inner to outer, each held for two periods and read
* in the second, so that the gain is the steady one that a calibration
* level sees: +k LSB for two periods, then -k LSB for two. The levels
* crowd inwards, where the gain bends; the gain between two of them is
* interpolated. Levels change 3 ns after clk rises, after the latest end
* of track.
vlevel  level  0  pwl(
+    0.00n    31.25m
+    8.00n    31.25m    8.10n   -31.25m
+   18.00n   -31.25m   18.10n     62.5m
+   28.00n     62.5m   28.10n    -62.5m
+   38.00n    -62.5m   38.10n      125m
+   48.00n      125m   48.10n     -125m
+   58.00n     -125m   58.10n      250m
+   68.00n      250m   68.10n     -250m
+   78.00n     -250m   78.10n   468.75m
+   88.00n   468.75m   88.10n  -468.75m)
binp   inp_source   0  v = {vcm} + v(level)/2
binn   inn_source   0  v = {vcm} - v(level)/2

* ------------------------------------------------------------------------------
* Gain at the rising edge of phi_f
* ------------------------------------------------------------------------------
* The folded output is a magnitude: each level divides fp - fn by the size of
* its input, for each sign.
.save v(fp) v(fn) v(phi_f) v(half)
* Steps of at most 10 ps: each reading falls on the strobe edge, where
* steps of 100 ps read the inner gain up to 0.08 low at ss_cold and moved
* it with unrelated netlist changes; 20 ps reads within 0.001 of 10 ps.
.tran 100p 100n 0 10p

.meas tran fold_plus_1   find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=2
.meas tran fold_minus_1  find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=4
.meas tran fold_plus_2   find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=6
.meas tran fold_minus_2  find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=8
.meas tran fold_plus_4   find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=10
.meas tran fold_minus_4  find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=12
.meas tran fold_plus_8   find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=14
.meas tran fold_minus_8  find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=16
.meas tran fold_plus_15  find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=18
.meas tran fold_minus_15 find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=20

.meas tran gain_plus_1   param='fold_plus_1/(1*lsb)'
.meas tran gain_minus_1  param='fold_minus_1/(1*lsb)'
.meas tran gain_plus_2   param='fold_plus_2/(2*lsb)'
.meas tran gain_minus_2  param='fold_minus_2/(2*lsb)'
.meas tran gain_plus_4   param='fold_plus_4/(4*lsb)'
.meas tran gain_minus_4  param='fold_minus_4/(4*lsb)'
.meas tran gain_plus_8   param='fold_plus_8/(8*lsb)'
.meas tran gain_minus_8  param='fold_minus_8/(8*lsb)'
.meas tran gain_plus_15  param='fold_plus_15/(15*lsb)'
.meas tran gain_minus_15 param='fold_minus_15/(15*lsb)'

.end
