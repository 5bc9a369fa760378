* wake_held: input held through four sleeps and two enable glitches
* ==============================================================================
* wake_held.sp  held input through sleeps and enable glitches
* ==============================================================================
.include $ROOT/benches/wake_converter.spice

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
* Four sleeps of 40 ns, long enough for the taps to drift, ending at four
* clock phases; then en low for one period and a 1.8 ns low glitch that the
* synchroniser misses, each starting 1 to 2.5 ns ahead of a flash strobe,
* where a ladder switched by en alone gave wrong codes at tt.
venable enable_source 0 pwl(0 0 3n 0 3.1n {vdd} 45n {vdd} 45.1n 0
+                             85.5n 0 85.6n {vdd} 120.5n {vdd} 120.6n 0
+                             161.7n 0 161.8n {vdd} 196.7n {vdd} 196.8n 0
+                             238n 0 238.1n {vdd} 273n {vdd} 273.1n 0
+                             314.2n 0 314.3n {vdd} 346.5n {vdd} 346.6n 0
+                             351.5n 0 351.6n {vdd} 377.6n {vdd} 377.7n 0
+                             379.4n 0 379.5n {vdd})
renable enable_source en 50

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* held at +6.5 LSB, code 22
vstep_p    source_p common_p 0.1016
rsource_p  source_p inp 50
vstep_n    source_n common_n -0.1016
rsource_n  source_n inn 50

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* KLU solves this circuit about a third faster than the default solver.
.options klu
.save v(clk) v(xdut.clk_gated) v(en) v(gray0) v(gray1) v(gray2) v(gray3) v(gray4)

.control
set wr_singlescale
set wr_vecnames
tran 100p 390n
wrdata wake-held.dat v(clk) v(xdut.clk_gated) v(en) v(gray0) v(gray1) v(gray2) v(gray3) v(gray4)
.endc
.end
