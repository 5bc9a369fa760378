* trim_flash_fold: folding gain at the inner, middle and outer thresholds
* ==============================================================================
* trim_flash_fold.sp  folding gain at three flash thresholds
* ==============================================================================

.include $ROOT/spice/flash.spice

.param vcm   = {vdd/2}
.param lsb   = 31.25m
.param fs    = 0.5
.param hi    = {vdd}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vvdda  vdda  0  {vdd}
vvddd  vddd  0  {vdd}
vrefp  refp_source  0  {vcm + 0.2}
vrefn  refn_source  0  {vcm - 0.2}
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
* Each level is held for two periods and read in the second, so that the
* gain is the steady one that a calibration level sees: +1 LSB (0-1), -1 LSB
* (2), +8 and -8 LSB (3-6), +15 and -15 LSB (7-10). Levels change 3 ns after
* clk rises, after the latest end of track.
.param level0  = {lsb}
.param level1  = {lsb}
.param level2  = {-lsb}
.param level3  = {8*lsb}
.param level4  = {8*lsb}
.param level5  = {-8*lsb}
.param level6  = {-8*lsb}
.param level7  = {15*lsb}
.param level8  = {15*lsb}
.param level9  = {-15*lsb}
.param level10 = {-15*lsb}
vinp  inp_source  0  pwl(
+  0.00n {vcm+level0/2}
+   3.00n {vcm+level0/2}    3.10n {vcm+level1/2}
+   8.00n {vcm+level1/2}    8.10n {vcm+level2/2}
+  13.00n {vcm+level2/2}   13.10n {vcm+level3/2}
+  18.00n {vcm+level3/2}   18.10n {vcm+level4/2}
+  23.00n {vcm+level4/2}   23.10n {vcm+level5/2}
+  28.00n {vcm+level5/2}   28.10n {vcm+level6/2}
+  33.00n {vcm+level6/2}   33.10n {vcm+level7/2}
+  38.00n {vcm+level7/2}   38.10n {vcm+level8/2}
+  43.00n {vcm+level8/2}   43.10n {vcm+level9/2}
+  48.00n {vcm+level9/2}   48.10n {vcm+level10/2})
vinn  inn_source  0  pwl(
+  0.00n {vcm-level0/2}
+   3.00n {vcm-level0/2}    3.10n {vcm-level1/2}
+   8.00n {vcm-level1/2}    8.10n {vcm-level2/2}
+  13.00n {vcm-level2/2}   13.10n {vcm-level3/2}
+  18.00n {vcm-level3/2}   18.10n {vcm-level4/2}
+  23.00n {vcm-level4/2}   23.10n {vcm-level5/2}
+  28.00n {vcm-level5/2}   28.10n {vcm-level6/2}
+  33.00n {vcm-level6/2}   33.10n {vcm-level7/2}
+  38.00n {vcm-level7/2}   38.10n {vcm-level8/2}
+  43.00n {vcm-level8/2}   43.10n {vcm-level9/2}
+  48.00n {vcm-level9/2}   48.10n {vcm-level10/2})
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

* ------------------------------------------------------------------------------
* Gain at the rising edge of phi_f
* ------------------------------------------------------------------------------
* The folded output is a magnitude: each level divides fp - fn by the size of
* its input, and each figure is the smaller gain of the two signs.
vhalf  half  0  {vdd/2}
.save v(fp) v(fn) v(phi_f) v(half)
.tran 100p 55n

.meas tran fold_inner_plus   find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=2
.meas tran fold_inner_minus  find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=3
.meas tran fold_middle_plus  find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=5
.meas tran fold_middle_minus find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=7
.meas tran fold_outer_plus   find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=9
.meas tran fold_outer_minus  find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=11
.meas tran gain_inner   param='min(fold_inner_plus, fold_inner_minus)/lsb'
.meas tran gain_middle  param='min(fold_middle_plus, fold_middle_minus)/(8*lsb)'
.meas tran gain_outer   param='min(fold_outer_plus, fold_outer_minus)/(15*lsb)'

.end
