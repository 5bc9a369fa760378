* trim_sign: sign comparator threshold at every trim code, tracking search
* ==============================================================================
* trim_sign.sp  sign comparator trim range and step at the ADC input
* ==============================================================================

.include $ROOT/benches/reference.spice

.param vcm  = {vdd/2}
.param hi   = {vdd}

* ------------------------------------------------------------------------------
* Supplies, references and ladder
* ------------------------------------------------------------------------------
vvdda  vdda  0  {vdd}
vvddd  vddd  0  {vdd}
vrefp  refp_source  0  {vcm + ref_half}
vrefn  refn_source  0  {vcm - ref_half}
rrefp  refp_source  refp  10
rrefn  refn_source  refn  10
vwake  wake_source  0  {hi}
rwake  wake_source  wake  100
xladder  refp refn wake mid
+ tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 0 ladder
vhalf  half  0  {vcm}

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
* flash clock load, estimate
cphi_f  phi_f  0  150f

* ------------------------------------------------------------------------------
* Tracking search
* ------------------------------------------------------------------------------
* The differential input level sits on cdac. Each period, 4.0 to 4.5 ns after
* clk, it moves by the scheduled step against the decision: down after a
* high sign_q, up after a low one. The window follows the latest sign
* register read of the converter (phi_f at ss_cold, about 4.1 ns); at 3.0 ns
* the search read the previous period's sign on the extracted stage. The steps halve from 8 mV to 0.0625 mV for
* every code, starting from the level that the code before ended on.
vstep  step  0  pwl(
+ 0 0.0m  4.70n 0.0m  4.75n 128m  9.70n 128m
+ 9.75n 64m  14.70n 64m  14.75n 32m  19.70n 32m
+ 19.75n 16m  24.70n 16m  24.75n 8m  29.70n 8m
+ 29.75n 4m  34.70n 4m  34.75n 2m  39.70n 2m
+ 39.75n 1m  44.70n 1m  44.75n 0.5m  49.70n 0.5m
+ 49.75n 0.25m  54.70n 0.25m  54.75n 0.125m  59.70n 0.125m
+ 59.75n 0.0625m  64.70n 0.0625m  64.75n 8m  69.70n 8m
+ 69.75n 4m  74.70n 4m  74.75n 2m  79.70n 2m
+ 79.75n 1m  84.70n 1m  84.75n 0.5m  89.70n 0.5m
+ 89.75n 0.25m  94.70n 0.25m  94.75n 0.125m  99.70n 0.125m
+ 99.75n 0.0625m  104.70n 0.0625m  104.75n 8m  109.70n 8m
+ 109.75n 4m  114.70n 4m  114.75n 2m  119.70n 2m
+ 119.75n 1m  124.70n 1m  124.75n 0.5m  129.70n 0.5m
+ 129.75n 0.25m  134.70n 0.25m  134.75n 0.125m  139.70n 0.125m
+ 139.75n 0.0625m  144.70n 0.0625m  144.75n 8m  149.70n 8m
+ 149.75n 4m  154.70n 4m  154.75n 2m  159.70n 2m
+ 159.75n 1m  164.70n 1m  164.75n 0.5m  169.70n 0.5m
+ 169.75n 0.25m  174.70n 0.25m  174.75n 0.125m  179.70n 0.125m
+ 179.75n 0.0625m  184.70n 0.0625m  184.75n 8m  189.70n 8m
+ 189.75n 4m  194.70n 4m  194.75n 2m  199.70n 2m
+ 199.75n 1m  204.70n 1m  204.75n 0.5m  209.70n 0.5m
+ 209.75n 0.25m  214.70n 0.25m  214.75n 0.125m  219.70n 0.125m
+ 219.75n 0.0625m  224.70n 0.0625m  224.75n 8m  229.70n 8m
+ 229.75n 4m  234.70n 4m  234.75n 2m  239.70n 2m
+ 239.75n 1m  244.70n 1m  244.75n 0.5m  249.70n 0.5m
+ 249.75n 0.25m  254.70n 0.25m  254.75n 0.125m  259.70n 0.125m
+ 259.75n 0.0625m  264.70n 0.0625m  264.75n 8m  269.70n 8m
+ 269.75n 4m  274.70n 4m  274.75n 2m  279.70n 2m
+ 279.75n 1m  284.70n 1m  284.75n 0.5m  289.70n 0.5m
+ 289.75n 0.25m  294.70n 0.25m  294.75n 0.125m  299.70n 0.125m
+ 299.75n 0.0625m  304.70n 0.0625m  304.75n 8m  309.70n 8m
+ 309.75n 4m  314.70n 4m  314.75n 2m  319.70n 2m
+ 319.75n 1m  324.70n 1m  324.75n 0.5m  329.70n 0.5m
+ 329.75n 0.25m  334.70n 0.25m  334.75n 0.125m  339.70n 0.125m
+ 339.75n 0.0625m  344.70n 0.0625m  344.75n 8m  349.70n 8m
+ 349.75n 4m  354.70n 4m  354.75n 2m  359.70n 2m
+ 359.75n 1m  364.70n 1m  364.75n 0.5m  369.70n 0.5m
+ 369.75n 0.25m  374.70n 0.25m  374.75n 0.125m  379.70n 0.125m
+ 379.75n 0.0625m  384.70n 0.0625m  384.75n 8m  389.70n 8m
+ 389.75n 4m  394.70n 4m  394.75n 2m  399.70n 2m
+ 399.75n 1m  404.70n 1m  404.75n 0.5m  409.70n 0.5m
+ 409.75n 0.25m  414.70n 0.25m  414.75n 0.125m  419.70n 0.125m
+ 419.75n 0.0625m  424.70n 0.0625m  424.75n 8m  429.70n 8m
+ 429.75n 4m  434.70n 4m  434.75n 2m  439.70n 2m
+ 439.75n 1m  444.70n 1m  444.75n 0.5m  449.70n 0.5m
+ 449.75n 0.25m  454.70n 0.25m  454.75n 0.125m  459.70n 0.125m
+ 459.75n 0.0625m  464.70n 0.0625m  464.75n 8m  469.70n 8m
+ 469.75n 4m  474.70n 4m  474.75n 2m  479.70n 2m
+ 479.75n 1m  484.70n 1m  484.75n 0.5m  489.70n 0.5m
+ 489.75n 0.25m  494.70n 0.25m  494.75n 0.125m  499.70n 0.125m
+ 499.75n 0.0625m  504.70n 0.0625m  504.75n 8m  509.70n 8m
+ 509.75n 4m  514.70n 4m  514.75n 2m  519.70n 2m
+ 519.75n 1m  524.70n 1m  524.75n 0.5m  529.70n 0.5m
+ 529.75n 0.25m  534.70n 0.25m  534.75n 0.125m  539.70n 0.125m
+ 539.75n 0.0625m  544.70n 0.0625m  544.75n 8m  549.70n 8m
+ 549.75n 4m  554.70n 4m  554.75n 2m  559.70n 2m
+ 559.75n 1m  564.70n 1m  564.75n 0.5m  569.70n 0.5m
+ 569.75n 0.25m  574.70n 0.25m  574.75n 0.125m  579.70n 0.125m
+ 579.75n 0.0625m  584.70n 0.0625m  584.75n 8m  589.70n 8m
+ 589.75n 4m  594.70n 4m  594.75n 2m  599.70n 2m
+ 599.75n 1m  604.70n 1m  604.75n 0.5m  609.70n 0.5m
+ 609.75n 0.25m  614.70n 0.25m  614.75n 0.125m  619.70n 0.125m
+ 619.75n 0.0625m  624.70n 0.0625m  624.75n 8m  629.70n 8m
+ 629.75n 4m  634.70n 4m  634.75n 2m  639.70n 2m
+ 639.75n 1m  644.70n 1m  644.75n 0.5m  649.70n 0.5m
+ 649.75n 0.25m  654.70n 0.25m  654.75n 0.125m  659.70n 0.125m
+ 659.75n 0.0625m  664.70n 0.0625m  664.75n 8m  669.70n 8m
+ 669.75n 4m  674.70n 4m  674.75n 2m  679.70n 2m
+ 679.75n 1m  684.70n 1m  684.75n 0.5m  689.70n 0.5m
+ 689.75n 0.25m  694.70n 0.25m  694.75n 0.125m  699.70n 0.125m
+ 699.75n 0.0625m  704.70n 0.0625m  704.75n 8m  709.70n 8m
+ 709.75n 4m  714.70n 4m  714.75n 2m  719.70n 2m
+ 719.75n 1m  724.70n 1m  724.75n 0.5m  729.70n 0.5m
+ 729.75n 0.25m  734.70n 0.25m  734.75n 0.125m  739.70n 0.125m
+ 739.75n 0.0625m  744.70n 0.0625m  744.75n 8m  749.70n 8m
+ 749.75n 4m  754.70n 4m  754.75n 2m  759.70n 2m
+ 759.75n 1m  764.70n 1m  764.75n 0.5m  769.70n 0.5m
+ 769.75n 0.25m  774.70n 0.25m  774.75n 0.125m  779.70n 0.125m
+ 779.75n 0.0625m  784.70n 0.0625m  784.75n 8m  789.70n 8m
+ 789.75n 4m  794.70n 4m  794.75n 2m  799.70n 2m
+ 799.75n 1m  804.70n 1m  804.75n 0.5m  809.70n 0.5m
+ 809.75n 0.25m  814.70n 0.25m  814.75n 0.125m  819.70n 0.125m
+ 819.75n 0.0625m  824.70n 0.0625m  824.75n 8m  829.70n 8m
+ 829.75n 4m  834.70n 4m  834.75n 2m  839.70n 2m
+ 839.75n 1m  844.70n 1m  844.75n 0.5m  849.70n 0.5m
+ 849.75n 0.25m  854.70n 0.25m  854.75n 0.125m  859.70n 0.125m
+ 859.75n 0.0625m  864.70n 0.0625m  864.75n 8m  869.70n 8m
+ 869.75n 4m  874.70n 4m  874.75n 2m  879.70n 2m
+ 879.75n 1m  884.70n 1m  884.75n 0.5m  889.70n 0.5m
+ 889.75n 0.25m  894.70n 0.25m  894.75n 0.125m  899.70n 0.125m
+ 899.75n 0.0625m  904.70n 0.0625m  904.75n 8m  909.70n 8m
+ 909.75n 4m  914.70n 4m  914.75n 2m  919.70n 2m
+ 919.75n 1m  924.70n 1m  924.75n 0.5m  929.70n 0.5m
+ 929.75n 0.25m  934.70n 0.25m  934.75n 0.125m  939.70n 0.125m
+ 939.75n 0.0625m  944.70n 0.0625m  944.75n 8m  949.70n 8m
+ 949.75n 4m  954.70n 4m  954.75n 2m  959.70n 2m
+ 959.75n 1m  964.70n 1m  964.75n 0.5m  969.70n 0.5m
+ 969.75n 0.25m  974.70n 0.25m  974.75n 0.125m  979.70n 0.125m
+ 979.75n 0.0625m  984.70n 0.0625m  984.75n 8m  989.70n 8m
+ 989.75n 4m  994.70n 4m  994.75n 2m  999.70n 2m
+ 999.75n 1m  1004.70n 1m  1004.75n 0.5m  1009.70n 0.5m
+ 1009.75n 0.25m  1014.70n 0.25m  1014.75n 0.125m  1019.70n 0.125m
+ 1019.75n 0.0625m  1024.70n 0.0625m  1024.75n 8m  1029.70n 8m
+ 1029.75n 4m  1034.70n 4m  1034.75n 2m  1039.70n 2m
+ 1039.75n 1m  1044.70n 1m  1044.75n 0.5m  1049.70n 0.5m
+ 1049.75n 0.25m  1054.70n 0.25m  1054.75n 0.125m  1059.70n 0.125m
+ 1059.75n 0.0625m  1064.70n 0.0625m  1064.75n 8m  1069.70n 8m
+ 1069.75n 4m  1074.70n 4m  1074.75n 2m  1079.70n 2m
+ 1079.75n 1m  1084.70n 1m  1084.75n 0.5m  1089.70n 0.5m
+ 1089.75n 0.25m  1094.70n 0.25m  1094.75n 0.125m  1099.70n 0.125m
+ 1099.75n 0.0625m  1104.70n 0.0625m  1104.75n 8m  1109.70n 8m
+ 1109.75n 4m  1114.70n 4m  1114.75n 2m  1119.70n 2m
+ 1119.75n 1m  1124.70n 1m  1124.75n 0.5m  1129.70n 0.5m
+ 1129.75n 0.25m  1134.70n 0.25m  1134.75n 0.125m  1139.70n 0.125m
+ 1139.75n 0.0625m  1144.70n 0.0625m  1144.75n 8m  1149.70n 8m
+ 1149.75n 4m  1154.70n 4m  1154.75n 2m  1159.70n 2m
+ 1159.75n 1m  1164.70n 1m  1164.75n 0.5m  1169.70n 0.5m
+ 1169.75n 0.25m  1174.70n 0.25m  1174.75n 0.125m  1179.70n 0.125m
+ 1179.75n 0.0625m  1184.70n 0.0625m  1184.75n 8m  1189.70n 8m
+ 1189.75n 4m  1194.70n 4m  1194.75n 2m  1199.70n 2m
+ 1199.75n 1m  1204.70n 1m  1204.75n 0.5m  1209.70n 0.5m
+ 1209.75n 0.25m  1214.70n 0.25m  1214.75n 0.125m  1219.70n 0.125m
+ 1219.75n 0.0625m  1224.70n 0.0625m  1224.75n 8m  1229.70n 8m
+ 1229.75n 4m  1234.70n 4m  1234.75n 2m  1239.70n 2m
+ 1239.75n 1m  1244.70n 1m  1244.75n 0.5m  1249.70n 0.5m
+ 1249.75n 0.25m  1254.70n 0.25m  1254.75n 0.125m  1259.70n 0.125m
+ 1259.75n 0.0625m  1264.70n 0.0625m  1264.75n 8m  1269.70n 8m
+ 1269.75n 4m  1274.70n 4m  1274.75n 2m  1279.70n 2m
+ 1279.75n 1m  1284.70n 1m  1284.75n 0.5m  1289.70n 0.5m
+ 1289.75n 0.25m  1294.70n 0.25m  1294.75n 0.125m  1299.70n 0.125m
+ 1299.75n 0.0625m)
vwindow  window  0  pulse(0 1 4.0n 10p 10p 0.49n 5n)
cdac    level  0  1p
* DC path for the operating point, 1 s against 1 pF
rdac    level  0  1t
bupdate 0  level  i = v(window) * v(step) * 1p / 0.5n * (v(sign_q) > v(half) ? -1 : 1)
binp  inp_source  0  v = v(half) + v(level)/2
binn  inn_source  0  v = v(half) - v(level)/2
vcalp  calp_source  0  {vcm}
vcaln  caln_source  0  {vcm}
rinp   inp_source   inp   50
rinn   inn_source   inn   50
rcalp  calp_source  calp  50
rcaln  caln_source  caln  50

* ------------------------------------------------------------------------------
* Trim codes 0 to 31
* ------------------------------------------------------------------------------
vst0  st0_source  0  pwl(
+ 0 0  64.70n 0  64.75n {hi}
+ 104.70n {hi}  104.75n 0  144.70n 0  144.75n {hi}
+ 184.70n {hi}  184.75n 0  224.70n 0  224.75n {hi}
+ 264.70n {hi}  264.75n 0  304.70n 0  304.75n {hi}
+ 344.70n {hi}  344.75n 0  384.70n 0  384.75n {hi}
+ 424.70n {hi}  424.75n 0  464.70n 0  464.75n {hi}
+ 504.70n {hi}  504.75n 0  544.70n 0  544.75n {hi}
+ 584.70n {hi}  584.75n 0  624.70n 0  624.75n {hi}
+ 664.70n {hi}  664.75n 0  704.70n 0  704.75n {hi}
+ 744.70n {hi}  744.75n 0  784.70n 0  784.75n {hi}
+ 824.70n {hi}  824.75n 0  864.70n 0  864.75n {hi}
+ 904.70n {hi}  904.75n 0  944.70n 0  944.75n {hi}
+ 984.70n {hi}  984.75n 0  1024.70n 0  1024.75n {hi}
+ 1064.70n {hi}  1064.75n 0  1104.70n 0  1104.75n {hi}
+ 1144.70n {hi}  1144.75n 0  1184.70n 0  1184.75n {hi}
+ 1224.70n {hi}  1224.75n 0  1264.70n 0  1264.75n {hi})
rst0  st0_source  st0  100
vst1  st1_source  0  pwl(
+ 0 0  104.70n 0  104.75n {hi}
+ 184.70n {hi}  184.75n 0  264.70n 0  264.75n {hi}
+ 344.70n {hi}  344.75n 0  424.70n 0  424.75n {hi}
+ 504.70n {hi}  504.75n 0  584.70n 0  584.75n {hi}
+ 664.70n {hi}  664.75n 0  744.70n 0  744.75n {hi}
+ 824.70n {hi}  824.75n 0  904.70n 0  904.75n {hi}
+ 984.70n {hi}  984.75n 0  1064.70n 0  1064.75n {hi}
+ 1144.70n {hi}  1144.75n 0  1224.70n 0  1224.75n {hi})
rst1  st1_source  st1  100
vst2  st2_source  0  pwl(
+ 0 0  184.70n 0  184.75n {hi}
+ 344.70n {hi}  344.75n 0  504.70n 0  504.75n {hi}
+ 664.70n {hi}  664.75n 0  824.70n 0  824.75n {hi}
+ 984.70n {hi}  984.75n 0  1144.70n 0  1144.75n {hi})
rst2  st2_source  st2  100
vst3  st3_source  0  pwl(
+ 0 0  344.70n 0  344.75n {hi}
+ 664.70n {hi}  664.75n 0  984.70n 0  984.75n {hi})
rst3  st3_source  st3  100
vst4  st4_source  0  pwl(
+ 0 0  664.70n 0  664.75n {hi})
rst4  st4_source  st4  100

* ------------------------------------------------------------------------------
* Folding stage, flash input as its capacitance
* ------------------------------------------------------------------------------
xfold  inp inn calp caln trk trkb ctrk ctrkb rst rstb phi_s mid
+ st0 st1 st2 st3 st4 fp fn sign_q vdda vddd 0 fold_stage
* 160 fF a side, the flash input budget
xflash_p  fp  0  sky130_fd_pr__cap_mim_m3_1 W=8.85 L=8.85 MF=1 m=1
xflash_n  fn  0  sky130_fd_pr__cap_mim_m3_1 W=8.85 L=8.85 MF=1 m=1
* phi_s is high at t = 0, so the operating point finds the sign comparator
* deciding on a balanced input, its outputs near 0.77 V; start it decided low.
.nodeset v(xfold.dp)={hi} v(xfold.dn)=0

* ------------------------------------------------------------------------------
* Threshold at the end of each code
* ------------------------------------------------------------------------------
* scripts/trim_sign.py runs this circuit as four decks at once, each with a
* share of eight codes; a later share first searches the two codes before
* its own, widely and then tracking, and reads only its own: about 5 minutes
* at ss_cold against 17.8 for the whole search in one deck.
.save v(level) v(sign_q)
* At the default 1e-3 the integration nodes carry about 2 mV of solver error,
* which moved single thresholds by up to 4 mV at ff_hot.
.option reltol=1e-4
* KLU gave the same thresholds about a tenth faster.
.options klu
.tran 100p 1306n

.meas tran threshold_0  find v(level) at=65.0n
.meas tran threshold_1  find v(level) at=105.0n
.meas tran threshold_2  find v(level) at=145.0n
.meas tran threshold_3  find v(level) at=185.0n
.meas tran threshold_4  find v(level) at=225.0n
.meas tran threshold_5  find v(level) at=265.0n
.meas tran threshold_6  find v(level) at=305.0n
.meas tran threshold_7  find v(level) at=345.0n
.meas tran threshold_8  find v(level) at=385.0n
.meas tran threshold_9  find v(level) at=425.0n
.meas tran threshold_10 find v(level) at=465.0n
.meas tran threshold_11 find v(level) at=505.0n
.meas tran threshold_12 find v(level) at=545.0n
.meas tran threshold_13 find v(level) at=585.0n
.meas tran threshold_14 find v(level) at=625.0n
.meas tran threshold_15 find v(level) at=665.0n
.meas tran threshold_16 find v(level) at=705.0n
.meas tran threshold_17 find v(level) at=745.0n
.meas tran threshold_18 find v(level) at=785.0n
.meas tran threshold_19 find v(level) at=825.0n
.meas tran threshold_20 find v(level) at=865.0n
.meas tran threshold_21 find v(level) at=905.0n
.meas tran threshold_22 find v(level) at=945.0n
.meas tran threshold_23 find v(level) at=985.0n
.meas tran threshold_24 find v(level) at=1025.0n
.meas tran threshold_25 find v(level) at=1065.0n
.meas tran threshold_26 find v(level) at=1105.0n
.meas tran threshold_27 find v(level) at=1145.0n
.meas tran threshold_28 find v(level) at=1185.0n
.meas tran threshold_29 find v(level) at=1225.0n
.meas tran threshold_30 find v(level) at=1265.0n
.meas tran threshold_31 find v(level) at=1305.0n

.meas tran range_low   param='abs(threshold_0 - threshold_16) * 1000'
.meas tran range_high  param='abs(threshold_31 - threshold_16) * 1000'
.meas tran range_mv    param='min(range_low, range_high)'
.meas tran step_group_0  param='max(max(max(abs(threshold_1 - threshold_0), abs(threshold_2 - threshold_1)), max(abs(threshold_3 - threshold_2), abs(threshold_4 - threshold_3))), max(max(abs(threshold_5 - threshold_4), abs(threshold_6 - threshold_5)), max(abs(threshold_7 - threshold_6), abs(threshold_8 - threshold_7))))'
.meas tran step_group_1  param='max(max(max(abs(threshold_9 - threshold_8), abs(threshold_10 - threshold_9)), max(abs(threshold_11 - threshold_10), abs(threshold_12 - threshold_11))), max(max(abs(threshold_13 - threshold_12), abs(threshold_14 - threshold_13)), max(abs(threshold_15 - threshold_14), abs(threshold_16 - threshold_15))))'
.meas tran step_group_2  param='max(max(max(abs(threshold_17 - threshold_16), abs(threshold_18 - threshold_17)), max(abs(threshold_19 - threshold_18), abs(threshold_20 - threshold_19))), max(max(abs(threshold_21 - threshold_20), abs(threshold_22 - threshold_21)), max(abs(threshold_23 - threshold_22), abs(threshold_24 - threshold_23))))'
.meas tran step_group_3  param='max(max(max(abs(threshold_25 - threshold_24), abs(threshold_26 - threshold_25)), max(abs(threshold_27 - threshold_26), abs(threshold_28 - threshold_27))), max(max(abs(threshold_29 - threshold_28), abs(threshold_30 - threshold_29)), abs(threshold_31 - threshold_30)))'
.meas tran step_mv     param='max(max(step_group_0, step_group_1), max(step_group_2, step_group_3)) * 1000'

.end
