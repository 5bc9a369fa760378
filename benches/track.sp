* track: sampling capacitors settled at the end of track after a full-scale step
* ==============================================================================
* track.sp  settling of the sampling switches onto Cs
* ==============================================================================


.param vcm   = {vdd/2}
.param fs    = 0.5
.param hi    = {vdd}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvdda  vdda  0  {vdd}
vvddd  vddd  0  {vdd}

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
* Full-scale steps
* ------------------------------------------------------------------------------
* Negative full scale in periods 0-1, then positive full scale (period 2),
* negative full scale (3), zero (4), negative full scale (5) and half of
* positive full scale (6). Each read sample starts from the shared charge of
* a full scale: the first two end at the edges of the input range (0.6 and
* 1.1 V at ss_cold), the third at mid-rail and the last at 0.725 and 0.975 V,
* where the switch is weakest at ss_cold. Each level changes 3 ns after clk
* rises, after the latest end of track, and is there when the next track
* starts.
vinp  inp_source  0  pwl(
+   0.00n {vcm-fs/2}   8.00n {vcm-fs/2}   8.10n {vcm+fs/2}
+  13.00n {vcm+fs/2}  13.10n {vcm-fs/2}  18.00n {vcm-fs/2}  18.10n {vcm}
+  23.00n {vcm}       23.10n {vcm-fs/2}  28.00n {vcm-fs/2}  28.10n {vcm+fs/4})
vinn  inn_source  0  pwl(
+   0.00n {vcm+fs/2}   8.00n {vcm+fs/2}   8.10n {vcm-fs/2}
+  13.00n {vcm-fs/2}  13.10n {vcm+fs/2}  18.00n {vcm+fs/2}  18.10n {vcm}
+  23.00n {vcm}       23.10n {vcm+fs/2}  28.00n {vcm+fs/2}  28.10n {vcm-fs/4})
vcalp  calp_source  0  {vcm}
vcaln  caln_source  0  {vcm}
rinp   inp_source   inp   50
rinn   inn_source   inn   50
rcalp  calp_source  calp  50
rcaln  caln_source  caln  50

* ------------------------------------------------------------------------------
* Folding stage, flash input as its capacitance
* ------------------------------------------------------------------------------
* The flash only sets the charge that Cs shares before the next track, so its
* input budget stands in for it; a source stands in for the ladder midpoint.
vcode_high  code_high  0  {hi}
vcode_low   code_low   0  0
vmid        mid_source 0  {vcm}
rmid        mid_source mid  100
xfold  inp inn calp caln trk trkb ctrk ctrkb rst rstb phi_s mid
+ code_low code_low code_low code_low code_high fp fn sign_q vdda vddd 0 fold_stage
* 160 fF a side, the flash input budget
xflash_p  fp  0  sky130_fd_pr__cap_mim_m3_1 W=8.85 L=8.85 MF=1 m=1
xflash_n  fn  0  sky130_fd_pr__cap_mim_m3_1 W=8.85 L=8.85 MF=1 m=1

* ------------------------------------------------------------------------------
* Settling error as the track lines start to move
* ------------------------------------------------------------------------------
* Read when trk has fallen or trkb has risen by 2 % of vdd, whichever comes
* first: before either device of the switch opens, so that no channel charge
* or gate feedthrough is in the reading, and a little before the real
* sampling instant. The error is Cs+ - Cs- against the source, so the 50 ohm
* is part of the settling.
bopen   open   0  v={max(vdd - v(trk), v(trkb))}
vlow    low    0  {0.02*vdd}
vhalf   half   0  {vdd/2}
.save v(xfold.csp) v(xfold.csn) v(inp_source) v(inn_source) v(trk) v(trkb) v(open) v(low) v(half)
.option reltol=1e-4
* KLU runs this deck in 35 s at ss_cold instead of 44 s, same figures.
.options klu
.tran 10p 34n

.meas tran track_start  when v(trk)=v(half)  rise=3
.meas tran track_end    when v(trk)=v(half)  fall=3
.meas tran error_plus   find par('v(xfold.csp)-v(xfold.csn)-v(inp_source)+v(inn_source)')
+ when v(open)=v(low) rise=3
.meas tran error_minus  find par('v(xfold.csp)-v(xfold.csn)-v(inp_source)+v(inn_source)')
+ when v(open)=v(low) rise=4
.meas tran error_middle find par('v(xfold.csp)-v(xfold.csn)-v(inp_source)+v(inn_source)')
+ when v(open)=v(low) rise=5
.meas tran error_half   find par('v(xfold.csp)-v(xfold.csn)-v(inp_source)+v(inn_source)')
+ when v(open)=v(low) rise=7
.meas tran window_ns    param='(track_end-track_start)*1e9'
.meas tran settle_mv    param='max(max(abs(error_plus), abs(error_minus)), max(abs(error_middle), abs(error_half)))*1e3'

.end
