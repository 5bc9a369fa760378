* wake: enable to the first correct code, trim retained
* ==============================================================================
* wake.sp  wake-up from fully drifted ladder taps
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
* Enable
* ------------------------------------------------------------------------------
venable enable_source 0 pwl(0 0 3n 0 3.1n {vdd})
renable enable_source en 50

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* The first run stays awake and steps through the three levels at clock falls;
* the wake runs replace these sources (alter keeps the parsed circuit).
vcommon_p  common_p 0 {vdd/2}
vstep_p    source_p common_p pwl(0 0.0078 57.5n 0.0078 57.6n 0.1328 92.5n 0.1328
+                                92.6n 0.2266)
rsource_p  source_p inp 50
vcommon_n  common_n 0 {vdd/2}
vstep_n    source_n common_n pwl(0 -0.0078 57.5n -0.0078 57.6n -0.1328 92.5n -0.1328
+                                92.6n -0.2266)
rsource_n  source_n inn 50
rcal_p     common_p calp 50
rcal_n     common_n caln 50

* ------------------------------------------------------------------------------
* Converter, non-mid trim pattern
* ------------------------------------------------------------------------------
xdut inp inn calp caln refp refn clk en rst_n
+ vddd vddd 0 0 vddd
+ vddd 0 0 0 vddd vddd 0 vddd vddd 0 0 vddd 0 0 vddd 0 vddd vddd vddd 0 vddd
+ vddd 0 0 vddd vddd vddd vddd vddd 0 0 0 vddd 0 vddd 0 0 0 0 vddd 0 0 vddd
+ vddd 0 vddd 0 0 0 vddd vddd 0 vddd vddd 0 0 vddd 0 0 vddd 0 vddd vddd vddd
+ 0 vddd vddd 0 0 vddd vddd vddd vddd vddd 0
+ gray0 gray1 gray2 gray3 gray4 vdda vddd 0 kisfad

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* Each wake run takes its operating point asleep, so every ladder tap starts
* fully drifted; the input moves from negative full scale to its level at
* 10 ns, in sleep, so the held code is stale until the circuit converts again.
* Levels: +0.5, +8.5 and +14.5 LSB (inner, middle and outer codes).
* The last run holds the input at code 22 through four sleeps of 40 ns, long
* enough for the taps to drift, and wakes at four clock phases.
* KLU solves this circuit about a third faster than the default solver.
.options klu
.save v(clk) v(en) v(gray0) v(gray1) v(gray2) v(gray3) v(gray4)

.control
set wr_singlescale
set wr_vecnames
tran 100p 130n
wrdata wake-awake.dat v(clk) v(en) v(gray0) v(gray1) v(gray2) v(gray3) v(gray4)
let high = v(en)[length(v(en)) - 1]
set enable_high = "$&high"
destroy all

alter @vstep_p[pwl] = [ 0 -0.25 10n -0.25 10.5n 0.0078 ]
alter @vstep_n[pwl] = [ 0 0.25 10n 0.25 10.5n -0.0078 ]
alter @venable[pwl] = [ 0 0 20.5n 0 20.6n $enable_high ]
tran 100p 95n
wrdata wake-1.dat v(clk) v(en) v(gray0) v(gray1) v(gray2) v(gray3) v(gray4)
destroy all

alter @vstep_p[pwl] = [ 0 -0.25 10n -0.25 10.5n 0.1328 ]
alter @vstep_n[pwl] = [ 0 0.25 10n 0.25 10.5n -0.1328 ]
alter @venable[pwl] = [ 0 0 22n 0 22.1n $enable_high ]
tran 100p 95n
wrdata wake-2.dat v(clk) v(en) v(gray0) v(gray1) v(gray2) v(gray3) v(gray4)
destroy all

alter @vstep_p[pwl] = [ 0 -0.25 10n -0.25 10.5n 0.2266 ]
alter @vstep_n[pwl] = [ 0 0.25 10n 0.25 10.5n -0.2266 ]
alter @venable[pwl] = [ 0 0 23.5n 0 23.6n $enable_high ]
tran 100p 95n
wrdata wake-3.dat v(clk) v(en) v(gray0) v(gray1) v(gray2) v(gray3) v(gray4)
destroy all

* held input, code 22, through four sleeps that end at four clock phases
alter @vstep_p[pwl] = [ 0 0.1016 1u 0.1016 ]
alter @vstep_n[pwl] = [ 0 -0.1016 1u -0.1016 ]
alter @venable[pwl] = [ 0 0 3n 0 3.1n $enable_high 45n $enable_high 45.1n 0
+                      85.5n 0 85.6n $enable_high 120.5n $enable_high 120.6n 0
+                      161.7n 0 161.8n $enable_high 196.7n $enable_high 196.8n 0
+                      238n 0 238.1n $enable_high 273n $enable_high 273.1n 0
+                      314.2n 0 314.3n $enable_high ]
tran 100p 350n
wrdata wake-held.dat v(clk) v(en) v(gray0) v(gray1) v(gray2) v(gray3) v(gray4)
.endc
.end
