* wake: enable to the first correct code, trim retained
* ==============================================================================
* wake.sp  wake-up from fully drifted ladder taps
* ==============================================================================
.include $ROOT/benches/wake_converter.spice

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
vstep_p    source_p common_p pwl(0 0.0078 57.5n 0.0078 57.6n 0.1328 92.5n 0.1328
+                                92.6n 0.2266)
rsource_p  source_p inp 50
vstep_n    source_n common_n pwl(0 -0.0078 57.5n -0.0078 57.6n -0.1328 92.5n -0.1328
+                                92.6n -0.2266)
rsource_n  source_n inn 50

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* Each wake run takes its operating point asleep, so every ladder tap starts
* fully drifted; the input moves from negative full scale to its level at
* 10 ns, in sleep, so the held code is stale until the circuit converts again.
* Levels: +0.5, +8.5 and +14.5 LSB (inner, middle and outer codes).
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
.endc
.end
