* wake: enable to the first correct code, trim retained
* ==============================================================================
* wake.sp  wake-up from fully drifted ladder taps
* ==============================================================================
.include $ROOT/spice/kisfad.spice
.include $ROOT/spice/kisfad_core.spice
.include $ROOT/spice/fold_stage.spice
.include $ROOT/spice/flash.spice
.include $ROOT/build/logic/kisfad_convert.spice

.param period      = 5n
.param level       = 0.0
.param enable_time = 20n

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vvdda  vdda  0 {vdd}
vvddd  vddd  0 {vdd}
vrefp  refp_source 0 {vdd/2 + 0.2}
vrefn  refn_source 0 {vdd/2 - 0.2}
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
venable enable_source 0 pulse(0 {vdd} {enable_time} 100p 100p 1 2)
renable enable_source en 50

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* The input moves from negative full scale to its level at 10 ns, in sleep,
* so that the held code is stale until the circuit converts again.
vcommon_p  common_p 0 {vdd/2}
vstep_p    source_p common_p pwl(0 -0.25 10n -0.25 10.5n {level/2})
rsource_p  source_p inp 50
vcommon_n  common_n 0 {vdd/2}
vstep_n    source_n common_n pwl(0 0.25 10n 0.25 10.5n {-level/2})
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
* The operating point is taken asleep, so every ladder tap starts fully
* drifted. The reference of each level is a run awake from 3 ns.
.save v(clk) v(en) v(gray0) v(gray1) v(gray2) v(gray3) v(gray4)
.tran 20p 105n

.control
set wr_singlescale
set wr_vecnames
foreach level 0.0156 0.2656 0.4531
  alterparam level = $level
  alterparam enable_time = 3n
  reset
  run
  wrdata wake-$level-awake.dat v(clk) v(en) v(gray0) v(gray1) v(gray2) v(gray3) v(gray4)
  destroy all
  foreach start 20.5n 22n 23.5n
    alterparam enable_time = $start
    reset
    run
    wrdata wake-$level-$start.dat v(clk) v(en) v(gray0) v(gray1) v(gray2) v(gray3) v(gray4)
    destroy all
  end
end
.endc
.end
