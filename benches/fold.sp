* fold: folding gain at the flash decision instant, loaded by the flash
* ==============================================================================
* fold.sp  folding-stage gain around the inner thresholds
* ==============================================================================

.include $ROOT/spice/flash.spice
.include $ROOT/benches/reference.spice

.param vcm   = {vdd/2}
.param lsb   = 31.25m
.param fs    = 0.5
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
* Periods 0-1 at +1 LSB, 2-3 at -1 LSB, then +full scale followed by -1 LSB
* (4-5) and -full scale followed by +1 LSB (6-7). The middle and outer levels
* are each held two periods and read in the second, as a calibration level
* is: +8 and -8 LSB (8-11), +15 and -15 LSB (12-15). Each level changes 3 ns
* after clk rises, after the latest end of track, and holds through the next.
.param level0  = {lsb}
.param level1  = {lsb}
.param level2  = {-lsb}
.param level3  = {-lsb}
.param level4  = {fs}
.param level5  = {-lsb}
.param level6  = {-fs}
.param level7  = {lsb}
.param level8  = {8*lsb}
.param level10 = {-8*lsb}
.param level12 = {15*lsb}
.param level14 = {-15*lsb}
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
+  48.00n {vcm+level8/2}   48.10n {vcm+level10/2}
+  58.00n {vcm+level10/2}  58.10n {vcm+level12/2}
+  68.00n {vcm+level12/2}  68.10n {vcm+level14/2})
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
+  48.00n {vcm-level8/2}   48.10n {vcm-level10/2}
+  58.00n {vcm-level10/2}  58.10n {vcm-level12/2}
+  68.00n {vcm-level12/2}  68.10n {vcm-level14/2})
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
* The folded output is a magnitude, so each case divides fp - fn by the size
* of its input, and a wrongly steered chopper gives a negative gain.
vhalf  half  0  {vdd/2}
vlow   low   0  {0.05*vdd}
.save v(fp) v(fn) v(phi_f) v(half) v(xfold.csp) v(xfold.csn) v(phi_s) v(low)
* Margins are read at this tolerance: at the default 1e-3 single thresholds
* moved by up to 4 mV between runs of the same deck.
.option reltol=1e-4
* Cs and the flash input float in the sign phase at t = 0; a planted chopper
* fault left the operating point without a solution from there.
.nodeset v(xfold.csp)={vcm} v(xfold.csn)={vcm} v(fp)={vcm} v(fn)={vcm}
* KLU runs this deck in 4.3 minutes at ss_cold instead of 8.0, same figures.
.options klu
.tran 100p 80n

.meas tran fold_dc_plus      find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=2
.meas tran fold_dc_minus     find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=4
.meas tran fold_step_minus   find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=6
.meas tran fold_step_plus    find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=8
.meas tran fold_middle_plus  find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=10
.meas tran fold_middle_minus find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=12
.meas tran fold_outer_plus   find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=14
.meas tran fold_outer_minus  find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=16
.meas tran gain_dc_plus      param='fold_dc_plus/lsb'
.meas tran gain_dc_minus     param='fold_dc_minus/lsb'
.meas tran gain_step_minus   param='fold_step_minus/lsb'
.meas tran gain_step_plus    param='fold_step_plus/lsb'
.meas tran gain_inner        param='min(min(gain_dc_plus, gain_dc_minus), min(gain_step_minus, gain_step_plus))'
.meas tran gain_middle       param='min(fold_middle_plus, fold_middle_minus)/(8*lsb)'
.meas tran gain_outer        param='min(fold_outer_plus, fold_outer_minus)/(15*lsb)'

* Sampled differential over the input at the middle levels, read as phi_s
* starts to rise: the switches are open and their dummies on, and neither the
* sign comparator nor the chopper has touched Cs. It is 1 + the share of the
* channel charge that the dummies leave on Cs.
.meas tran sample_plus       find par('v(xfold.csp)-v(xfold.csn)') when v(phi_s)=v(low) rise=10
.meas tran sample_minus      find par('v(xfold.csp)-v(xfold.csn)') when v(phi_s)=v(low) rise=12
.meas tran sample_gain       param='(sample_plus-sample_minus)/(16*lsb)'

.end
