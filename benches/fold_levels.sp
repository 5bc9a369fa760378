* fold_levels: folding gain at the middle and outer calibration levels
* ==============================================================================
* fold_levels.sp  folding-stage gain at the middle and outer levels
* ==============================================================================
.include $ROOT/benches/fold_circuit.spice

* ------------------------------------------------------------------------------
* Input samples, one a period
* ------------------------------------------------------------------------------
* The last two samples of the fold bench, -full scale and +1 LSB (0-1), lead
* in, so that each level meets the history that it met there. The middle and
* outer levels are each held two periods and read in the second, as a
* calibration level is: +8 and -8 LSB (2-5), +15 and -15 LSB (6-9). Each level
* changes 3 ns after clk rises, after the latest end of track, and holds
* through the next.
.param level0 = {-fs}
.param level1 = {lsb}
.param level2 = {8*lsb}
.param level4 = {-8*lsb}
.param level6 = {15*lsb}
.param level8 = {-15*lsb}
vinp  inp_source  0  pwl(
+  0.00n {vcm+level0/2}
+   3.00n {vcm+level0/2}    3.10n {vcm+level1/2}
+   8.00n {vcm+level1/2}    8.10n {vcm+level2/2}
+  18.00n {vcm+level2/2}   18.10n {vcm+level4/2}
+  28.00n {vcm+level4/2}   28.10n {vcm+level6/2}
+  38.00n {vcm+level6/2}   38.10n {vcm+level8/2})
vinn  inn_source  0  pwl(
+  0.00n {vcm-level0/2}
+   3.00n {vcm-level0/2}    3.10n {vcm-level1/2}
+   8.00n {vcm-level1/2}    8.10n {vcm-level2/2}
+  18.00n {vcm-level2/2}   18.10n {vcm-level4/2}
+  28.00n {vcm-level4/2}   28.10n {vcm-level6/2}
+  38.00n {vcm-level6/2}   38.10n {vcm-level8/2})

* ------------------------------------------------------------------------------
* Gain at the rising edge of phi_f
* ------------------------------------------------------------------------------
.save v(fp) v(fn) v(phi_f) v(half) v(xfold.csp) v(xfold.csn) v(phi_s) v(low)
* Steps of at most 10 ps: each reading falls on the strobe edge, where
* steps of 100 ps read the inner gain up to 0.08 low at ss_cold and moved
* it with unrelated netlist changes; 20 ps reads within 0.001 of 10 ps.
.tran 100p 50n 0 10p

.meas tran fold_middle_plus  find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=4
.meas tran fold_middle_minus find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=6
.meas tran fold_outer_plus   find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=8
.meas tran fold_outer_minus  find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=10
.meas tran gain_middle       param='min(fold_middle_plus, fold_middle_minus)/(8*lsb)'
.meas tran gain_outer        param='min(fold_outer_plus, fold_outer_minus)/(15*lsb)'

* Sampled differential over the input at the middle levels, read as phi_s
* starts to rise: the switches are open and their dummies on, and neither the
* sign comparator nor the chopper has touched Cs. It is 1 + the share of the
* channel charge that the dummies leave on Cs.
.meas tran sample_plus       find par('v(xfold.csp)-v(xfold.csn)') when v(phi_s)=v(low) rise=4
.meas tran sample_minus      find par('v(xfold.csp)-v(xfold.csn)') when v(phi_s)=v(low) rise=6
.meas tran sample_gain       param='(sample_plus-sample_minus)/(16*lsb)'

.end
