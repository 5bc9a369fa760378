* ==============================================================================
* wake_converter.spice  converter of the wake benches, non-mid trim
* ==============================================================================
.include $ROOT/spice/kisfad.spice
.include $ROOT/spice/kisfad_core.spice
.include $ROOT/spice/flash.spice
.include $ROOT/build/logic/kisfad_convert.spice
.include $ROOT/benches/reference.spice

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
* Clock and reset
* ------------------------------------------------------------------------------
vclock  clock_source 0 pulse(0 {vdd} 0 100p 100p 2.4n {period})
rclock  clock_source clk 50
vreset  reset_source 0 pwl(0 0 2n 0 2.1n {vdd})
rreset  reset_source rst_n 50

* ------------------------------------------------------------------------------
* Input common mode and calibration inputs
* ------------------------------------------------------------------------------
vcommon_p  common_p 0 {vdd/2}
vcommon_n  common_n 0 {vdd/2}
rcal_p     common_p calp 50
rcal_n     common_n caln 50

* ------------------------------------------------------------------------------
* Converter, non-mid trim pattern
* ------------------------------------------------------------------------------
* Codes, sign first: 19 13 13 18 14 19 19 12
* 19 12 17 13 18 14 19 15. A higher code lowers the threshold.
* The comparators that bound a level of the runs are trimmed away from it
* (1 and 8 from the wake levels +0.5 and +8.5 LSB, 6 and 7 from the held
* level +6.5 LSB), so that each level lies well inside its code whatever the
* untrimmed error; with 15 and 20 the held level lay on the threshold of 7,
* and with 17 the +0.5 LSB level on that of 1 at ss_cold.
xdut inp inn calp caln refp refn clk en rst_n
+ vddd vddd 0 0 vddd
+ vddd 0 vddd vddd 0 vddd 0 vddd vddd 0 0 vddd 0 0 vddd 0 vddd vddd vddd 0 vddd
+ vddd 0 0 vddd vddd vddd 0 0 vddd 0 0 vddd vddd 0 vddd vddd 0 0 vddd 0 0 vddd
+ vddd 0 vddd 0 0 0 vddd vddd 0 vddd vddd 0 0 vddd 0 0 vddd 0 vddd vddd vddd
+ 0 vddd vddd 0 0 vddd vddd vddd vddd vddd 0
+ gray0 gray1 gray2 gray3 gray4 vdda vddd 0 kisfad

* Operating point: the flash input floats and the sign comparator resets
* its outputs high. Without these values source stepping failed at tt once
* the comparator had its x-y equaliser, and ngspice's transient operating
* point then ran past the bench's 30 minutes (wake_held at tt).
.nodeset v(xdut.xcore.fp)={vdd/2} v(xdut.xcore.fn)={vdd/2}
+ v(xdut.xcore.xfold.dp)={vdd} v(xdut.xcore.xfold.dn)={vdd}
