* sleep: analog current asleep with the clock running
* ==============================================================================
* sleep.sp  power-down current of the analog blocks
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
* Enable low, input at mid-scale
* ------------------------------------------------------------------------------
renable en 0 50
vcommon_p  common_p 0 {vdd/2}
rsource_p  common_p inp 50
vcommon_n  common_n 0 {vdd/2}
rsource_n  common_n inn 50
rcal_p     common_p calp 50
rcal_n     common_n caln 50

* ------------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------------
xdut inp inn calp caln refp refn clk en rst_n
+ 0 0 0 0 vddd
+ 0 0 0 0 vddd 0 0 0 0 vddd 0 0 0 0 vddd 0 0 0 0 vddd 0 0 0 0 vddd 0 0 0 0
+ vddd 0 0 0 0 vddd 0 0 0 0 vddd 0 0 0 0 vddd 0 0 0 0 vddd 0 0 0 0 vddd 0 0 0
+ 0 vddd 0 0 0 0 vddd 0 0 0 0 vddd 0 0 0 0 vddd
+ gray0 gray1 gray2 gray3 gray4 vdda vddd 0 kisfad

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The current is averaged over the last four periods, after reset and with
* every ladder tap settled, and counts the ladder reference as well as vdda.
.save i(vvdda) i(vrefp)
* KLU solves this circuit about a third faster than the default solver.
.options klu
.tran 100p 60n

.control
run
meas tran vdda_current avg i(vvdda) from=40n to=60n
meas tran refp_current avg i(vrefp) from=40n to=60n
let idd_ua = (abs(vdda_current) + abs(refp_current)) * 1e6
let vdda_ua = abs(vdda_current) * 1e6
let refp_ua = abs(refp_current) * 1e6
print idd_ua vdda_ua refp_ua
.endc
.end
