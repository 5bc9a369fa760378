* sign_decision: sign comparator decision time for 1 LSB, drawn folding stage
* ==============================================================================
* sign_decision.sp  sign decision time of the folding stage alone
* ==============================================================================

.param vcm   = {vdd/2}
.param lsb   = 31.25m
.param hi    = {vdd}
.param edge  = 50p

* ------------------------------------------------------------------------------
* Supplies, ladder midpoint and trim at mid-code
* ------------------------------------------------------------------------------
vvdda  vdda  0  {vdd}
vvddd  vddd  0  {vdd}
vmid   mid_source  0  {vcm}
rmid   mid_source  mid  100
vcode_high  code_high  0  {hi}
vcode_low   code_low   0  0

* ------------------------------------------------------------------------------
* Phases of the clock generator at tt, one conversion each 5 ns
* ------------------------------------------------------------------------------
* Track 0.565 to 1.385 ns, flash input reset 0.545 to 1.275 ns, phi_s low
* from 0.375 ns until 1.665 ns; the calibration switch stays open.
vtrk    trk    0  pulse(0 {hi} 0.54n {edge} {edge} 0.77n 5n)
vtrkb   trkb   0  pulse({hi} 0 0.54n {edge} {edge} 0.77n 5n)
vrst    rst    0  pulse(0 {hi} 0.52n {edge} {edge} 0.68n 5n)
vrstb   rstb   0  pulse({hi} 0 0.52n {edge} {edge} 0.68n 5n)
vphi_s  phi_s  0  pulse({hi} 0 0.35n {edge} {edge} 1.24n 5n)
vctrk   ctrk   0  0
vctrkb  ctrkb  0  {hi}

* ------------------------------------------------------------------------------
* Input: 1 LSB, alternating in sign
* ------------------------------------------------------------------------------
* Each level changes at 3 ns, after the decision, and holds through the next
* track window. The first two periods settle the stage; the last two are
* measured. Recovery from a full-scale sample is the fold bench's.
.param level0 = {lsb}
.param level1 = {-lsb}
.param level2 = {lsb}
.param level3 = {-lsb}
vinp  inp_source  0  pwl(
+  0.00n {vcm+level0/2}
+  3.00n {vcm+level0/2}   3.10n {vcm+level1/2}
+  8.00n {vcm+level1/2}   8.10n {vcm+level2/2}
+ 13.00n {vcm+level2/2}  13.10n {vcm+level3/2})
vinn  inn_source  0  pwl(
+  0.00n {vcm-level0/2}
+  3.00n {vcm-level0/2}   3.10n {vcm-level1/2}
+  8.00n {vcm-level1/2}   8.10n {vcm-level2/2}
+ 13.00n {vcm-level2/2}  13.10n {vcm-level3/2})
rinp   inp_source  inp   50
rinn   inn_source  inn   50
vcal   cal_source  0  {vcm}
rcalp  cal_source  calp  50
rcaln  cal_source  caln  50

* ------------------------------------------------------------------------------
* Folding stage, flash input as its capacitance
* ------------------------------------------------------------------------------
xfold  inp inn calp caln trk trkb ctrk ctrkb rst rstb phi_s mid
+ code_low code_low code_low code_low code_high fp fn sign_q vdda vddd 0 fold_stage
* 160 fF a side, the flash input budget
cflash_p  fp  0  160f
cflash_n  fn  0  160f

* ------------------------------------------------------------------------------
* Decision time after the rise of phi_s
* ------------------------------------------------------------------------------
* The comparator outputs dp and dn sit high in reset; the decision is the
* moment they part by half the supply, and a positive input pulls dp low.
* phi_s reaches half the supply at 1.665 ns in each period.
vhalf  half  0  {vdd/2}
.save v(xfold.dp) v(xfold.dn) v(half)
.tran 10p 20n

.meas tran part_plus   when par('abs(v(xfold.dp) - v(xfold.dn))')=v(half) rise=1 td=11.665n
.meas tran part_minus  when par('abs(v(xfold.dp) - v(xfold.dn))')=v(half) rise=1 td=16.665n
.meas tran sign_plus   find par('v(xfold.dn) - v(xfold.dp)') at=12.665n
.meas tran sign_minus  find par('v(xfold.dn) - v(xfold.dp)') at=17.665n
.meas tran delay_plus  param='(part_plus - 11.665n) * 1e9'
.meas tran delay_minus param='(part_minus - 16.665n) * 1e9'
* a wrong sign reads as 9 ns
.meas tran wrong       param='(sign_plus < 0) + (sign_minus > 0)'
.meas tran delay_ns    param='wrong > 0 ? 9 : max(delay_plus, delay_minus)'

.end
