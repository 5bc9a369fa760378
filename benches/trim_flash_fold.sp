* trim_flash_fold: folding gain at five flash thresholds, both signs
* ==============================================================================
* trim_flash_fold.sp  folding gain at five flash thresholds
* ==============================================================================

.include $ROOT/spice/flash.spice
.include $ROOT/benches/reference.spice

.param vcm   = {vdd/2}
.param lsb   = 31.25m
.param hi    = {vdd}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vvdda  vdda  0  {vdd}
vvddd  vddd  0  {vdd}
vrefp  refp_source  0  {vcm + ref_half}
vrefn  refn_source  0  {vcm - ref_half}
rrefp  refp_source  refp  10
rrefn  refn_source  refn  10
vwake  wake_source  0  {hi}
rwake  wake_source  wake  100

* ------------------------------------------------------------------------------
* Clock and phases
* ------------------------------------------------------------------------------
vclk    clk_source    0  pulse(0 {hi} 0.05n 0.1n 0.1n 2.4n 5n)
rclk    clk_source    clk    50
vawake  awake_source  0  {hi}
rawake  awake_source  awake  100
vcal    cal_source    0  0
rcal    cal_source    cal    100
xclock  clk awake awake cal trk trkb ctrk ctrkb rst rstb phi_s phi_f vdda 0 clkgen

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
vcalp  calp_source  0  {vcm}
vcaln  caln_source  0  {vcm}
rinp   inp_source   inp   50
rinn   inn_source   inn   50
rcalp  calp_source  calp  50
rcaln  caln_source  caln  50

* ------------------------------------------------------------------------------
* Trim codes at mid-code
* ------------------------------------------------------------------------------
vcode_high  code_high  0  {hi}
vcode_low   code_low   0  0

* ------------------------------------------------------------------------------
* Ladder, folding stage and flash
* ------------------------------------------------------------------------------
xladder  refp refn wake mid
+ tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 0 ladder

xfold  inp inn calp caln trk trkb ctrk ctrkb rst rstb phi_s mid
+ code_low code_low code_low code_low code_high fp fn sign_q vdda vddd 0 fold_stage

xflash  fp fn phi_f
+ tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+ code_low code_low code_low code_low code_high  code_low code_low code_low code_low code_high
+ code_low code_low code_low code_low code_high  code_low code_low code_low code_low code_high
+ code_low code_low code_low code_low code_high  code_low code_low code_low code_low code_high
+ code_low code_low code_low code_low code_high  code_low code_low code_low code_low code_high
+ code_low code_low code_low code_low code_high  code_low code_low code_low code_low code_high
+ code_low code_low code_low code_low code_high  code_low code_low code_low code_low code_high
+ code_low code_low code_low code_low code_high  code_low code_low code_low code_low code_high
+ code_low code_low code_low code_low code_high
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdda vddd 0 flash

* phi_s is high at t = 0: start the sign comparator decided, not balanced
.nodeset v(xfold.dp)={hi} v(xfold.dn)=0

* ------------------------------------------------------------------------------
* Gain at the rising edge of phi_f
* ------------------------------------------------------------------------------
* The folded output is a magnitude: each level divides fp - fn by the size of
* its input, for each sign.
vhalf  half  0  {vdd/2}
.save v(fp) v(fn) v(phi_f) v(half)
* At the default 1e-3 the comparator nodes carry about 2 mV of solver error.
.option reltol=1e-4
* KLU runs this deck in 4.9 minutes at ff_hot instead of more than 7.
.options klu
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
