* ==============================================================================
* fold_circuit.spice  folding stage, ladder and flash of the fold benches
* ==============================================================================
.include $ROOT/spice/flash.spice
.include $ROOT/benches/reference.spice

.param vcm   = {vdd/2}
.param lsb   = 31.25m
.param fs    = 0.5
.param hi    = {vdd}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vvdda  vdda  0  {vdd}
vvddd  vddd  0  {vdd}
vrefp  refp_source  0  {vcm + ref_half}
vrefn  refn_source  0  {vcm - ref_half}
rrefp  refp_source  refp  10
rrefn  refn_source  refn  10
vwake  wake_source  0  {hi}
rwake  wake_source  wake  100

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
* Input sources' resistance and calibration inputs
* ------------------------------------------------------------------------------
* Each bench drives inp_source and inn_source.
vcalp  calp_source  0  {vcm}
vcaln  caln_source  0  {vcm}
rinp   inp_source   inp   50
rinn   inn_source   inn   50
rcalp  calp_source  calp  50
rcaln  caln_source  caln  50

* ------------------------------------------------------------------------------
* Trim codes at mid-code
* ------------------------------------------------------------------------------
vcode_high  code_high  0  {hi}
vcode_low   code_low   0  0

* ------------------------------------------------------------------------------
* Ladder, folding stage and flash
* ------------------------------------------------------------------------------
xladder  refp refn wake mid
+ tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 0 ladder

xfold  inp inn calp caln trk trkb ctrk ctrkb rst rstb phi_s mid
+ code_low code_low code_low code_low code_high fp fn sign_q vdda vddd 0 fold_stage

xflash  fp fn phi_f
+ tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+ code_low code_low code_low code_low code_high  code_low code_low code_low code_low code_high
+ code_low code_low code_low code_low code_high  code_low code_low code_low code_low code_high
+ code_low code_low code_low code_low code_high  code_low code_low code_low code_low code_high
+ code_low code_low code_low code_low code_high  code_low code_low code_low code_low code_high
+ code_low code_low code_low code_low code_high  code_low code_low code_low code_low code_high
+ code_low code_low code_low code_low code_high  code_low code_low code_low code_low code_high
+ code_low code_low code_low code_low code_high  code_low code_low code_low code_low code_high
+ code_low code_low code_low code_low code_high
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdda vddd 0 flash

* ------------------------------------------------------------------------------
* Read levels and solver
* ------------------------------------------------------------------------------
vhalf  half  0  {vdd/2}
vlow   low   0  {0.05*vdd}
* Margins are read at this tolerance: at the default 1e-3 single thresholds
* moved by up to 4 mV between runs of the same deck.
.option reltol=1e-4
* KLU runs this circuit in about half the time of the default solver with
* the same figures (an earlier 80 ns fold deck at ss_cold: 4.3 minutes
* against 8.0).
.options klu
* Cs and the flash input float in the sign phase at t = 0; a planted chopper
* fault left the operating point without a solution from there. Only ports of
* the stage are named: the faulted layout extracts Cs under other names, and
* a nodeset on a missing node is an error.
.nodeset v(fp)={vcm} v(fn)={vcm}
