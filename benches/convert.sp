* convert: whole converter, untrimmed ramp and near-Nyquist sine
* ==============================================================================
* convert.sp  whole-converter ramp and sine, code for code
* ==============================================================================
.include $ROOT/spice/kisfad_ip.spice
.include $ROOT/spice/kisfad_core.spice
.include $ROOT/spice/flash.spice
.include $ROOT/build/logic/kisfad_convert.spice
.include $ROOT/build/logic/kisfad_logic.spice
.include $ROOT/benches/reference.spice

.param period    = 5n
.param amplitude = 0.472
.param frequency = {13/30/period}
.param sine_start = 357.5n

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
* Input: 64-step ramp, then a sine at 13/30 of the sample rate
* ------------------------------------------------------------------------------
* Each ramp step changes at a clock fall, half an LSB apart, so every sample
* lies a quarter LSB from the nearest threshold.
vcommon_p  common_p 0 {vdd/2}
vramp_p    ramp_p common_p pwl(
+ 0n 0  37.5n 0.000000  37.6n -0.246094  42.5n -0.246094
+ 42.6n -0.238281  47.5n -0.238281  47.6n -0.230469  52.5n -0.230469
+ 52.6n -0.222656  57.5n -0.222656  57.6n -0.214844  62.5n -0.214844
+ 62.6n -0.207031  67.5n -0.207031  67.6n -0.199219  72.5n -0.199219
+ 72.6n -0.191406  77.5n -0.191406  77.6n -0.183594  82.5n -0.183594
+ 82.6n -0.175781  87.5n -0.175781  87.6n -0.167969  92.5n -0.167969
+ 92.6n -0.160156  97.5n -0.160156  97.6n -0.152344  102.5n -0.152344
+ 102.6n -0.144531  107.5n -0.144531  107.6n -0.136719  112.5n -0.136719
+ 112.6n -0.128906  117.5n -0.128906  117.6n -0.121094  122.5n -0.121094
+ 122.6n -0.113281  127.5n -0.113281  127.6n -0.105469  132.5n -0.105469
+ 132.6n -0.097656  137.5n -0.097656  137.6n -0.089844  142.5n -0.089844
+ 142.6n -0.082031  147.5n -0.082031  147.6n -0.074219  152.5n -0.074219
+ 152.6n -0.066406  157.5n -0.066406  157.6n -0.058594  162.5n -0.058594
+ 162.6n -0.050781  167.5n -0.050781  167.6n -0.042969  172.5n -0.042969
+ 172.6n -0.035156  177.5n -0.035156  177.6n -0.027344  182.5n -0.027344
+ 182.6n -0.019531  187.5n -0.019531  187.6n -0.011719  192.5n -0.011719
+ 192.6n -0.003906  197.5n -0.003906  197.6n 0.003906  202.5n 0.003906
+ 202.6n 0.011719  207.5n 0.011719  207.6n 0.019531  212.5n 0.019531
+ 212.6n 0.027344  217.5n 0.027344  217.6n 0.035156  222.5n 0.035156
+ 222.6n 0.042969  227.5n 0.042969  227.6n 0.050781  232.5n 0.050781
+ 232.6n 0.058594  237.5n 0.058594  237.6n 0.066406  242.5n 0.066406
+ 242.6n 0.074219  247.5n 0.074219  247.6n 0.082031  252.5n 0.082031
+ 252.6n 0.089844  257.5n 0.089844  257.6n 0.097656  262.5n 0.097656
+ 262.6n 0.105469  267.5n 0.105469  267.6n 0.113281  272.5n 0.113281
+ 272.6n 0.121094  277.5n 0.121094  277.6n 0.128906  282.5n 0.128906
+ 282.6n 0.136719  287.5n 0.136719  287.6n 0.144531  292.5n 0.144531
+ 292.6n 0.152344  297.5n 0.152344  297.6n 0.160156  302.5n 0.160156
+ 302.6n 0.167969  307.5n 0.167969  307.6n 0.175781  312.5n 0.175781
+ 312.6n 0.183594  317.5n 0.183594  317.6n 0.191406  322.5n 0.191406
+ 322.6n 0.199219  327.5n 0.199219  327.6n 0.207031  332.5n 0.207031
+ 332.6n 0.214844  337.5n 0.214844  337.6n 0.222656  342.5n 0.222656
+ 342.6n 0.230469  347.5n 0.230469  347.6n 0.238281  352.5n 0.238281
+ 352.6n 0.246094  357.5n 0.246094  357.6n 0.000000 )
vsine_p    source_p ramp_p sin(0 {amplitude/2} {frequency} {sine_start})
rsource_p  source_p inp 50
vcommon_n  common_n 0 {vdd/2}
vramp_n    ramp_n common_n pwl(
+ 0n 0  37.5n -0.000000  37.6n 0.246094  42.5n 0.246094
+ 42.6n 0.238281  47.5n 0.238281  47.6n 0.230469  52.5n 0.230469
+ 52.6n 0.222656  57.5n 0.222656  57.6n 0.214844  62.5n 0.214844
+ 62.6n 0.207031  67.5n 0.207031  67.6n 0.199219  72.5n 0.199219
+ 72.6n 0.191406  77.5n 0.191406  77.6n 0.183594  82.5n 0.183594
+ 82.6n 0.175781  87.5n 0.175781  87.6n 0.167969  92.5n 0.167969
+ 92.6n 0.160156  97.5n 0.160156  97.6n 0.152344  102.5n 0.152344
+ 102.6n 0.144531  107.5n 0.144531  107.6n 0.136719  112.5n 0.136719
+ 112.6n 0.128906  117.5n 0.128906  117.6n 0.121094  122.5n 0.121094
+ 122.6n 0.113281  127.5n 0.113281  127.6n 0.105469  132.5n 0.105469
+ 132.6n 0.097656  137.5n 0.097656  137.6n 0.089844  142.5n 0.089844
+ 142.6n 0.082031  147.5n 0.082031  147.6n 0.074219  152.5n 0.074219
+ 152.6n 0.066406  157.5n 0.066406  157.6n 0.058594  162.5n 0.058594
+ 162.6n 0.050781  167.5n 0.050781  167.6n 0.042969  172.5n 0.042969
+ 172.6n 0.035156  177.5n 0.035156  177.6n 0.027344  182.5n 0.027344
+ 182.6n 0.019531  187.5n 0.019531  187.6n 0.011719  192.5n 0.011719
+ 192.6n 0.003906  197.5n 0.003906  197.6n -0.003906  202.5n -0.003906
+ 202.6n -0.011719  207.5n -0.011719  207.6n -0.019531  212.5n -0.019531
+ 212.6n -0.027344  217.5n -0.027344  217.6n -0.035156  222.5n -0.035156
+ 222.6n -0.042969  227.5n -0.042969  227.6n -0.050781  232.5n -0.050781
+ 232.6n -0.058594  237.5n -0.058594  237.6n -0.066406  242.5n -0.066406
+ 242.6n -0.074219  247.5n -0.074219  247.6n -0.082031  252.5n -0.082031
+ 252.6n -0.089844  257.5n -0.089844  257.6n -0.097656  262.5n -0.097656
+ 262.6n -0.105469  267.5n -0.105469  267.6n -0.113281  272.5n -0.113281
+ 272.6n -0.121094  277.5n -0.121094  277.6n -0.128906  282.5n -0.128906
+ 282.6n -0.136719  287.5n -0.136719  287.6n -0.144531  292.5n -0.144531
+ 292.6n -0.152344  297.5n -0.152344  297.6n -0.160156  302.5n -0.160156
+ 302.6n -0.167969  307.5n -0.167969  307.6n -0.175781  312.5n -0.175781
+ 312.6n -0.183594  317.5n -0.183594  317.6n -0.191406  322.5n -0.191406
+ 322.6n -0.199219  327.5n -0.199219  327.6n -0.207031  332.5n -0.207031
+ 332.6n -0.214844  337.5n -0.214844  337.6n -0.222656  342.5n -0.222656
+ 342.6n -0.230469  347.5n -0.230469  347.6n -0.238281  352.5n -0.238281
+ 352.6n -0.246094  357.5n -0.246094  357.6n -0.000000 )
vsine_n    source_n ramp_n sin(0 {-amplitude/2} {frequency} {sine_start})
rsource_n  source_n inn 50

* calibration level 0
rcal_p  common_p calp 50
rcal_n  common_n caln 50

* ------------------------------------------------------------------------------
* Converter, trim at mid-code
* ------------------------------------------------------------------------------
* rst_n sets every trim register to mid-code. cal_start, trim_write and the
* trim port stay low, so the search stays idle with its clock stopped.
xdut inp inn calp caln refp refn clk en rst_n 0
+ 0 0 0 0
+ 0 0 0 0 0 0
+ gray0 gray1 gray2 gray3 gray4 ready cal_sel0 cal_sel1 cal_sel2 cal_sel3
+ trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_miss vdda vddd 0 kisfad_ip

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.save v(source_p) v(source_n) v(clk) v(xdut.xcore.trk)
+ v(xdut.xcore.xfold.csp) v(xdut.xcore.xfold.csn)
+ v(gray0) v(gray1) v(gray2) v(gray3) v(gray4)
+ v(vdda) v(vddd) v(refp_source) v(refn_source)
+ i(vvdda) i(vvddd) i(vrefp) i(vrefn)
* Operating point: the flash input floats and the sign comparator resets
* its outputs high. Without these values source stepping failed at tt once
* the comparator had its x-y equaliser, and ngspice's transient operating
* point then ran past the bench's 30 minutes (wake_held at tt).
.nodeset v(xdut.xcore.fp)={vdd/2} v(xdut.xcore.fn)={vdd/2}
+ v(xdut.xcore.xfold.dp)={vdd} v(xdut.xcore.xfold.dn)={vdd}
* KLU solves this circuit about a third faster than the default solver.
.options klu
.tran 100p 516n

.control
run
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(source_p) v(source_n) v(clk) v(xdut.xcore.trk)
+ v(xdut.xcore.xfold.csp) v(xdut.xcore.xfold.csn)
+ v(gray0) v(gray1) v(gray2) v(gray3) v(gray4)
+ v(vdda) v(vddd) v(refp_source) v(refn_source)
+ i(vvdda) i(vvddd) i(vrefp) i(vrefn)
.endc
.end
