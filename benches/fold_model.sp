* fold_model: residue and feedthrough of the folding stage, both signs
* ==============================================================================
* fold_model.sp  residue and feedthrough cases of the core model
* ==============================================================================
.include $ROOT/benches/fold_circuit.spice

* ------------------------------------------------------------------------------
* Input samples, one a period
* ------------------------------------------------------------------------------
* Two kinds of input change separate the two terms. A change 3 ns after clk
* rises falls in hold, after the latest sampling instant (end of track plus
* the switch aperture) and before phi_f rises, so it reaches the flash input
* only through the open sampling switches. A change 4.5 ns after clk rises
* falls after the flash decision and before the next clk rise, so the next
* sample sees its previous flash input but no change in its own hold.
*
*   period  sample   input change               reading
*   0       +1 LSB   none                       lead-in
*   1       +1 LSB   none                       lead_plus
*   2       +1 LSB   none                       held_plus
*   3       +1 LSB   to -full scale at 3 ns     step_plus (feedthrough)
*   4       -fs      to +1 LSB at 4.5 ns        full_other_plus
*   5       +1 LSB   to -1 LSB at 4.5 ns        residue_plus
*   6       -1 LSB   none                       lead_minus
*   7       -1 LSB   none                       held_minus
*   8       -1 LSB   to +full scale at 3 ns     step_minus (feedthrough)
*   9       +fs      to -1 LSB at 4.5 ns        full_other_minus
*   10      -1 LSB   to -full scale at 4.5 ns   residue_minus
*   11      -fs      to -1 LSB at 4.5 ns        full_same_minus
*   12      -1 LSB   to +full scale at 4.5 ns   residue_same_minus
*   13      +fs      to +1 LSB at 4.5 ns        full_same_plus
*   14      +1 LSB   none                       residue_same_plus
*
* A held sample follows a sample of its own value. The step cases stay at the
* far full scale into the next period, which is then the full-scale sample
* ahead of the residue case: the flash input at the end of their hold is the
* one read at phi_f. The same-sign pairs are not in the model; the chopper
* pair of the previous sign stays on into track, so the residue may differ
* with the sign of the previous sample.
vlevel  level  0  pwl(
+    0.00n   {lsb}
+   18.00n   {lsb}     18.10n   {-fs}
+   24.60n   {-fs}     24.70n   {lsb}
+   29.60n   {lsb}     29.70n   {-lsb}
+   43.00n   {-lsb}    43.10n   {fs}
+   49.60n   {fs}      49.70n   {-lsb}
+   54.60n   {-lsb}    54.70n   {-fs}
+   59.60n   {-fs}     59.70n   {-lsb}
+   64.60n   {-lsb}    64.70n   {fs}
+   69.60n   {fs}      69.70n   {lsb})
binp   inp_source   0  v = {vcm} + v(level)/2
binn   inn_source   0  v = {vcm} - v(level)/2

* ------------------------------------------------------------------------------
* Flash input at the rising edge of phi_f
* ------------------------------------------------------------------------------
* Period n is read at the (n+1)th rise of phi_f and its sample at the
* (n+1)th fall of trk, since the operating point has clk low, trk low and
* phi_f high.
.save v(fp) v(fn) v(phi_f) v(half) v(clk) v(trk) v(level)
* Steps of at most 10 ps: each reading falls on the strobe edge, where
* steps of 100 ps read the inner gain up to 0.08 low at ss_cold.
.tran 100p 75n 0 10p

.meas tran fold_lead_plus           find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=2
.meas tran fold_held_plus           find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=3
.meas tran fold_step_plus           find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=4
.meas tran fold_full_other_plus     find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=5
.meas tran fold_residue_plus        find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=6
.meas tran fold_lead_minus          find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=7
.meas tran fold_held_minus          find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=8
.meas tran fold_step_minus          find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=9
.meas tran fold_full_other_minus    find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=10
.meas tran fold_residue_minus       find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=11
.meas tran fold_full_same_minus     find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=12
.meas tran fold_residue_same_minus  find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=13
.meas tran fold_full_same_plus      find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=14
.meas tran fold_residue_same_plus   find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=15

* ------------------------------------------------------------------------------
* Input at the sampling and decision instants of the step cases
* ------------------------------------------------------------------------------
* The times let the reader check that both fall in the same period.
.meas tran input_sample_step_plus   find v(level) when v(trk)=v(half)   fall=4
.meas tran input_flash_step_plus    find v(level) when v(phi_f)=v(half) rise=4
.meas tran time_sample_step_plus    when v(trk)=v(half)   fall=4
.meas tran time_flash_step_plus     when v(phi_f)=v(half) rise=4
.meas tran input_sample_step_minus  find v(level) when v(trk)=v(half)   fall=9
.meas tran input_flash_step_minus   find v(level) when v(phi_f)=v(half) rise=9
.meas tran time_sample_step_minus   when v(trk)=v(half)   fall=9
.meas tran time_flash_step_minus    when v(phi_f)=v(half) rise=9
.meas tran input_full_other_plus    find v(level) when v(trk)=v(half)   fall=5
.meas tran input_full_other_minus   find v(level) when v(trk)=v(half)   fall=10

* ------------------------------------------------------------------------------
* Phase delays of the third period
* ------------------------------------------------------------------------------
* No clock gate ahead of the clock generator here, so T_tr reads shorter
* than in the whole circuit.
.meas tran clk_rise    when v(clk)=v(half)   rise=3
.meas tran clk_fall    when v(clk)=v(half)   fall=3
.meas tran track_end   when v(trk)=v(half)   fall=3
.meas tran flash_start when v(phi_f)=v(half) rise=3
.meas tran t_tr_ns     param='(track_end-clk_rise)*1e9'
.meas tran t_d_ns      param='(flash_start-clk_fall)*1e9'
.end
