* fold: folding gain at the flash decision instant, loaded by the flash
* ==============================================================================
* fold.sp  folding-stage gain around the inner thresholds
* ==============================================================================
.include $ROOT/benches/fold_circuit.spice

* ------------------------------------------------------------------------------
* Input samples, one a period
* ------------------------------------------------------------------------------
* Periods 0-1 at +1 LSB, 2-3 at -1 LSB, then +full scale followed by -1 LSB
* (4-5) and -full scale followed by +1 LSB (6-7). Each level changes 3 ns
* after clk rises, after the latest end of track, and holds through the next.
* The step to the next sample, +8 LSB, still comes before the last reading:
* without it fp - fn read 1.7 mV lower at ss_cold. The middle and outer
* levels are the bench fold_levels, so that the planted chopper fault reruns
* these eight periods alone.
.param level0  = {lsb}
.param level1  = {lsb}
.param level2  = {-lsb}
.param level3  = {-lsb}
.param level4  = {fs}
.param level5  = {-lsb}
.param level6  = {-fs}
.param level7  = {lsb}
.param level8  = {8*lsb}
vinp  inp_source  0  pwl(
+  0.00n {vcm+level0/2}
+   3.00n {vcm+level0/2}    3.10n {vcm+level1/2}
+   8.00n {vcm+level1/2}    8.10n {vcm+level2/2}
+  13.00n {vcm+level2/2}   13.10n {vcm+level3/2}
+  18.00n {vcm+level3/2}   18.10n {vcm+level4/2}
+  23.00n {vcm+level4/2}   23.10n {vcm+level5/2}
+  28.00n {vcm+level5/2}   28.10n {vcm+level6/2}
+  33.00n {vcm+level6/2}   33.10n {vcm+level7/2}
+  38.00n {vcm+level7/2}   38.10n {vcm+level8/2})
vinn  inn_source  0  pwl(
+  0.00n {vcm-level0/2}
+   3.00n {vcm-level0/2}    3.10n {vcm-level1/2}
+   8.00n {vcm-level1/2}    8.10n {vcm-level2/2}
+  13.00n {vcm-level2/2}   13.10n {vcm-level3/2}
+  18.00n {vcm-level3/2}   18.10n {vcm-level4/2}
+  23.00n {vcm-level4/2}   23.10n {vcm-level5/2}
+  28.00n {vcm-level5/2}   28.10n {vcm-level6/2}
+  33.00n {vcm-level6/2}   33.10n {vcm-level7/2}
+  38.00n {vcm-level7/2}   38.10n {vcm-level8/2})

* ------------------------------------------------------------------------------
* Gain at the rising edge of phi_f
* ------------------------------------------------------------------------------
* The folded output is a magnitude, so each case divides fp - fn by the size
* of its input, and a wrongly steered chopper gives a negative gain.
.save v(fp) v(fn) v(phi_f) v(half) v(clk) v(trk)
* Steps of at most 10 ps: each reading falls on the strobe edge, where
* steps of 100 ps read the inner gain up to 0.08 low at ss_cold and moved
* it with unrelated netlist changes; 20 ps reads within 0.001 of 10 ps.
.tran 100p 40n 0 10p

.meas tran fold_dc_plus      find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=2
.meas tran fold_dc_minus     find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=4
.meas tran fold_step_minus   find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=6
.meas tran fold_step_plus    find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=8
.meas tran gain_dc_plus      param='fold_dc_plus/lsb'
.meas tran gain_dc_minus     param='fold_dc_minus/lsb'
.meas tran gain_step_minus   param='fold_step_minus/lsb'
.meas tran gain_step_plus    param='fold_step_plus/lsb'
.meas tran gain_inner        param='min(min(gain_dc_plus, gain_dc_minus), min(gain_step_minus, gain_step_plus))'

* ------------------------------------------------------------------------------
* Phase delays of the third period
* ------------------------------------------------------------------------------
* Printed for the timing plan (T_d 0.7 to 1.5 ns, T_tr 0.9 to 1.9 ns); no row.
.meas tran clk_rise    when v(clk)=v(half)   rise=3
.meas tran clk_fall    when v(clk)=v(half)   fall=3
.meas tran track_end   when v(trk)=v(half)   fall=3
.meas tran flash_start when v(phi_f)=v(half) rise=3
.meas tran t_tr_ns     param='(track_end-clk_rise)*1e9'
.meas tran t_d_ns      param='(flash_start-clk_fall)*1e9'
.end
