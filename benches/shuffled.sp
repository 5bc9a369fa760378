* shuffled: whole converter, levels that jump between samples
* ==============================================================================
* shuffled.sp  whole-converter code errors on shuffled levels
* ==============================================================================
.include $ROOT/spice/kisfad.spice
.include $ROOT/spice/kisfad_core.spice
.include $ROOT/spice/flash.spice
.include $ROOT/build/logic/kisfad_convert.spice
.include $ROOT/benches/reference.spice
.include $ROOT/benches/shuffled_levels.spice

.param period = 5n

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vvdda  vdda  0 {vdd}
vvddd  vddd  0 {vdd}
vrefp  refp_source 0 {vdd/2 + ref_half}
vrefn  refn_source 0 {vdd/2 - ref_half}
rrefp  refp_source refp 10
rrefn  refn_source refn 10

* ------------------------------------------------------------------------------
* Clock, reset and enable
* ------------------------------------------------------------------------------
vclock  clock_source 0 pulse(0 {vdd} 0 100p 100p 2.4n {period})
rclock  clock_source clk 50
vreset  reset_source 0 pwl(0 0 2n 0 2.1n {vdd})
rreset  reset_source rst_n 50
venable enable_source 0 pwl(0 0 3n 0 3.1n {vdd})
renable enable_source en 50

* ------------------------------------------------------------------------------
* Input and calibration level
* ------------------------------------------------------------------------------
* Each level is set 0.1 ns after a clock rise, before track starts, so the
* input jumps between samples as a near-Nyquist sine does, and lies flat for
* at least 1.2 ns before the sampling instant at every corner.
vcommon_p  common_p 0 {vdd/2}
vcommon_n  common_n 0 {vdd/2}
rsource_p  level_p inp 50
rsource_n  level_n inn 50
rcal_p     common_p calp 50
rcal_n     common_n caln 50

* ------------------------------------------------------------------------------
* Converter, trim at mid-code
* ------------------------------------------------------------------------------
xdut inp inn calp caln refp refn clk en rst_n
+ 0 0 0 0 vddd 0 0 0 0 vddd 0 0 0 0 vddd 0 0 0 0 vddd
+ 0 0 0 0 vddd 0 0 0 0 vddd 0 0 0 0 vddd 0 0 0 0 vddd
+ 0 0 0 0 vddd 0 0 0 0 vddd 0 0 0 0 vddd 0 0 0 0 vddd
+ 0 0 0 0 vddd 0 0 0 0 vddd 0 0 0 0 vddd 0 0 0 0 vddd
+ gray0 gray1 gray2 gray3 gray4 vdda vddd 0 kisfad

* a kit inverter on each output
xload0 gray0 0 0 vddd vddd load0 sky130_fd_sc_hd__inv_1
xload1 gray1 0 0 vddd vddd load1 sky130_fd_sc_hd__inv_1
xload2 gray2 0 0 vddd vddd load2 sky130_fd_sc_hd__inv_1
xload3 gray3 0 0 vddd vddd load3 sky130_fd_sc_hd__inv_1
xload4 gray4 0 0 vddd vddd load4 sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Operating point: the flash input floats and the sign comparator resets
* its outputs high, as in the other whole-converter benches.
.nodeset v(xdut.xcore.fp)={vdd/2} v(xdut.xcore.fn)={vdd/2}
+ v(xdut.xcore.xfold.dp)={vdd} v(xdut.xcore.xfold.dn)={vdd}
* KLU solves this circuit about a third faster than the default solver.
.options klu
.save v(level_p) v(level_n) v(clk) v(xdut.xcore.trk) v(xdut.phi_f) v(xdut.sign_q)
+ v(gray0) v(gray1) v(gray2) v(gray3) v(gray4)
+ v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(xdut.q5) v(xdut.q6) v(xdut.q7) v(xdut.q8)
+ v(xdut.q9) v(xdut.q10) v(xdut.q11) v(xdut.q12) v(xdut.q13) v(xdut.q14) v(xdut.q15)
.tran 100p 366n

.control
run
set wr_singlescale
set wr_vecnames
wrdata shuffled.dat v(level_p) v(level_n) v(clk) v(xdut.xcore.trk) v(xdut.phi_f) v(xdut.sign_q)
+ v(gray0) v(gray1) v(gray2) v(gray3) v(gray4)
+ v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(xdut.q5) v(xdut.q6) v(xdut.q7) v(xdut.q8)
+ v(xdut.q9) v(xdut.q10) v(xdut.q11) v(xdut.q12) v(xdut.q13) v(xdut.q14) v(xdut.q15)
.endc
.end
