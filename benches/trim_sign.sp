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
* The differential input level sits on cdac. Each period, 3.0 to 3.5 ns after
* clk, it moves by the scheduled step against the decision: down after a
* high sign_q, up after a low one. The steps halve from 8 mV to 0.0625 mV for
* every code, starting from the level that the code before ended on.
vstep  step  0  pwl(
+ 0 0.0m  3.70n 0.0m  3.75n 128m  8.70n 128m
+ 8.75n 64m  13.70n 64m  13.75n 32m  18.70n 32m
+ 18.75n 16m  23.70n 16m  23.75n 8m  28.70n 8m
+ 28.75n 4m  33.70n 4m  33.75n 2m  38.70n 2m
+ 38.75n 1m  43.70n 1m  43.75n 0.5m  48.70n 0.5m
+ 48.75n 0.25m  53.70n 0.25m  53.75n 0.125m  58.70n 0.125m
+ 58.75n 0.0625m  63.70n 0.0625m  63.75n 8m  68.70n 8m
+ 68.75n 4m  73.70n 4m  73.75n 2m  78.70n 2m
+ 78.75n 1m  83.70n 1m  83.75n 0.5m  88.70n 0.5m
+ 88.75n 0.25m  93.70n 0.25m  93.75n 0.125m  98.70n 0.125m
+ 98.75n 0.0625m  103.70n 0.0625m  103.75n 8m  108.70n 8m
+ 108.75n 4m  113.70n 4m  113.75n 2m  118.70n 2m
+ 118.75n 1m  123.70n 1m  123.75n 0.5m  128.70n 0.5m
+ 128.75n 0.25m  133.70n 0.25m  133.75n 0.125m  138.70n 0.125m
+ 138.75n 0.0625m  143.70n 0.0625m  143.75n 8m  148.70n 8m
+ 148.75n 4m  153.70n 4m  153.75n 2m  158.70n 2m
+ 158.75n 1m  163.70n 1m  163.75n 0.5m  168.70n 0.5m
+ 168.75n 0.25m  173.70n 0.25m  173.75n 0.125m  178.70n 0.125m
+ 178.75n 0.0625m  183.70n 0.0625m  183.75n 8m  188.70n 8m
+ 188.75n 4m  193.70n 4m  193.75n 2m  198.70n 2m
+ 198.75n 1m  203.70n 1m  203.75n 0.5m  208.70n 0.5m
+ 208.75n 0.25m  213.70n 0.25m  213.75n 0.125m  218.70n 0.125m
+ 218.75n 0.0625m  223.70n 0.0625m  223.75n 8m  228.70n 8m
+ 228.75n 4m  233.70n 4m  233.75n 2m  238.70n 2m
+ 238.75n 1m  243.70n 1m  243.75n 0.5m  248.70n 0.5m
+ 248.75n 0.25m  253.70n 0.25m  253.75n 0.125m  258.70n 0.125m
+ 258.75n 0.0625m  263.70n 0.0625m  263.75n 8m  268.70n 8m
+ 268.75n 4m  273.70n 4m  273.75n 2m  278.70n 2m
+ 278.75n 1m  283.70n 1m  283.75n 0.5m  288.70n 0.5m
+ 288.75n 0.25m  293.70n 0.25m  293.75n 0.125m  298.70n 0.125m
+ 298.75n 0.0625m  303.70n 0.0625m  303.75n 8m  308.70n 8m
+ 308.75n 4m  313.70n 4m  313.75n 2m  318.70n 2m
+ 318.75n 1m  323.70n 1m  323.75n 0.5m  328.70n 0.5m
+ 328.75n 0.25m  333.70n 0.25m  333.75n 0.125m  338.70n 0.125m
+ 338.75n 0.0625m  343.70n 0.0625m  343.75n 8m  348.70n 8m
+ 348.75n 4m  353.70n 4m  353.75n 2m  358.70n 2m
+ 358.75n 1m  363.70n 1m  363.75n 0.5m  368.70n 0.5m
+ 368.75n 0.25m  373.70n 0.25m  373.75n 0.125m  378.70n 0.125m
+ 378.75n 0.0625m  383.70n 0.0625m  383.75n 8m  388.70n 8m
+ 388.75n 4m  393.70n 4m  393.75n 2m  398.70n 2m
+ 398.75n 1m  403.70n 1m  403.75n 0.5m  408.70n 0.5m
+ 408.75n 0.25m  413.70n 0.25m  413.75n 0.125m  418.70n 0.125m
+ 418.75n 0.0625m  423.70n 0.0625m  423.75n 8m  428.70n 8m
+ 428.75n 4m  433.70n 4m  433.75n 2m  438.70n 2m
+ 438.75n 1m  443.70n 1m  443.75n 0.5m  448.70n 0.5m
+ 448.75n 0.25m  453.70n 0.25m  453.75n 0.125m  458.70n 0.125m
+ 458.75n 0.0625m  463.70n 0.0625m  463.75n 8m  468.70n 8m
+ 468.75n 4m  473.70n 4m  473.75n 2m  478.70n 2m
+ 478.75n 1m  483.70n 1m  483.75n 0.5m  488.70n 0.5m
+ 488.75n 0.25m  493.70n 0.25m  493.75n 0.125m  498.70n 0.125m
+ 498.75n 0.0625m  503.70n 0.0625m  503.75n 8m  508.70n 8m
+ 508.75n 4m  513.70n 4m  513.75n 2m  518.70n 2m
+ 518.75n 1m  523.70n 1m  523.75n 0.5m  528.70n 0.5m
+ 528.75n 0.25m  533.70n 0.25m  533.75n 0.125m  538.70n 0.125m
+ 538.75n 0.0625m  543.70n 0.0625m  543.75n 8m  548.70n 8m
+ 548.75n 4m  553.70n 4m  553.75n 2m  558.70n 2m
+ 558.75n 1m  563.70n 1m  563.75n 0.5m  568.70n 0.5m
+ 568.75n 0.25m  573.70n 0.25m  573.75n 0.125m  578.70n 0.125m
+ 578.75n 0.0625m  583.70n 0.0625m  583.75n 8m  588.70n 8m
+ 588.75n 4m  593.70n 4m  593.75n 2m  598.70n 2m
+ 598.75n 1m  603.70n 1m  603.75n 0.5m  608.70n 0.5m
+ 608.75n 0.25m  613.70n 0.25m  613.75n 0.125m  618.70n 0.125m
+ 618.75n 0.0625m  623.70n 0.0625m  623.75n 8m  628.70n 8m
+ 628.75n 4m  633.70n 4m  633.75n 2m  638.70n 2m
+ 638.75n 1m  643.70n 1m  643.75n 0.5m  648.70n 0.5m
+ 648.75n 0.25m  653.70n 0.25m  653.75n 0.125m  658.70n 0.125m
+ 658.75n 0.0625m  663.70n 0.0625m  663.75n 8m  668.70n 8m
+ 668.75n 4m  673.70n 4m  673.75n 2m  678.70n 2m
+ 678.75n 1m  683.70n 1m  683.75n 0.5m  688.70n 0.5m
+ 688.75n 0.25m  693.70n 0.25m  693.75n 0.125m  698.70n 0.125m
+ 698.75n 0.0625m  703.70n 0.0625m  703.75n 8m  708.70n 8m
+ 708.75n 4m  713.70n 4m  713.75n 2m  718.70n 2m
+ 718.75n 1m  723.70n 1m  723.75n 0.5m  728.70n 0.5m
+ 728.75n 0.25m  733.70n 0.25m  733.75n 0.125m  738.70n 0.125m
+ 738.75n 0.0625m  743.70n 0.0625m  743.75n 8m  748.70n 8m
+ 748.75n 4m  753.70n 4m  753.75n 2m  758.70n 2m
+ 758.75n 1m  763.70n 1m  763.75n 0.5m  768.70n 0.5m
+ 768.75n 0.25m  773.70n 0.25m  773.75n 0.125m  778.70n 0.125m
+ 778.75n 0.0625m  783.70n 0.0625m  783.75n 8m  788.70n 8m
+ 788.75n 4m  793.70n 4m  793.75n 2m  798.70n 2m
+ 798.75n 1m  803.70n 1m  803.75n 0.5m  808.70n 0.5m
+ 808.75n 0.25m  813.70n 0.25m  813.75n 0.125m  818.70n 0.125m
+ 818.75n 0.0625m  823.70n 0.0625m  823.75n 8m  828.70n 8m
+ 828.75n 4m  833.70n 4m  833.75n 2m  838.70n 2m
+ 838.75n 1m  843.70n 1m  843.75n 0.5m  848.70n 0.5m
+ 848.75n 0.25m  853.70n 0.25m  853.75n 0.125m  858.70n 0.125m
+ 858.75n 0.0625m  863.70n 0.0625m  863.75n 8m  868.70n 8m
+ 868.75n 4m  873.70n 4m  873.75n 2m  878.70n 2m
+ 878.75n 1m  883.70n 1m  883.75n 0.5m  888.70n 0.5m
+ 888.75n 0.25m  893.70n 0.25m  893.75n 0.125m  898.70n 0.125m
+ 898.75n 0.0625m  903.70n 0.0625m  903.75n 8m  908.70n 8m
+ 908.75n 4m  913.70n 4m  913.75n 2m  918.70n 2m
+ 918.75n 1m  923.70n 1m  923.75n 0.5m  928.70n 0.5m
+ 928.75n 0.25m  933.70n 0.25m  933.75n 0.125m  938.70n 0.125m
+ 938.75n 0.0625m  943.70n 0.0625m  943.75n 8m  948.70n 8m
+ 948.75n 4m  953.70n 4m  953.75n 2m  958.70n 2m
+ 958.75n 1m  963.70n 1m  963.75n 0.5m  968.70n 0.5m
+ 968.75n 0.25m  973.70n 0.25m  973.75n 0.125m  978.70n 0.125m
+ 978.75n 0.0625m  983.70n 0.0625m  983.75n 8m  988.70n 8m
+ 988.75n 4m  993.70n 4m  993.75n 2m  998.70n 2m
+ 998.75n 1m  1003.70n 1m  1003.75n 0.5m  1008.70n 0.5m
+ 1008.75n 0.25m  1013.70n 0.25m  1013.75n 0.125m  1018.70n 0.125m
+ 1018.75n 0.0625m  1023.70n 0.0625m  1023.75n 8m  1028.70n 8m
+ 1028.75n 4m  1033.70n 4m  1033.75n 2m  1038.70n 2m
+ 1038.75n 1m  1043.70n 1m  1043.75n 0.5m  1048.70n 0.5m
+ 1048.75n 0.25m  1053.70n 0.25m  1053.75n 0.125m  1058.70n 0.125m
+ 1058.75n 0.0625m  1063.70n 0.0625m  1063.75n 8m  1068.70n 8m
+ 1068.75n 4m  1073.70n 4m  1073.75n 2m  1078.70n 2m
+ 1078.75n 1m  1083.70n 1m  1083.75n 0.5m  1088.70n 0.5m
+ 1088.75n 0.25m  1093.70n 0.25m  1093.75n 0.125m  1098.70n 0.125m
+ 1098.75n 0.0625m  1103.70n 0.0625m  1103.75n 8m  1108.70n 8m
+ 1108.75n 4m  1113.70n 4m  1113.75n 2m  1118.70n 2m
+ 1118.75n 1m  1123.70n 1m  1123.75n 0.5m  1128.70n 0.5m
+ 1128.75n 0.25m  1133.70n 0.25m  1133.75n 0.125m  1138.70n 0.125m
+ 1138.75n 0.0625m  1143.70n 0.0625m  1143.75n 8m  1148.70n 8m
+ 1148.75n 4m  1153.70n 4m  1153.75n 2m  1158.70n 2m
+ 1158.75n 1m  1163.70n 1m  1163.75n 0.5m  1168.70n 0.5m
+ 1168.75n 0.25m  1173.70n 0.25m  1173.75n 0.125m  1178.70n 0.125m
+ 1178.75n 0.0625m  1183.70n 0.0625m  1183.75n 8m  1188.70n 8m
+ 1188.75n 4m  1193.70n 4m  1193.75n 2m  1198.70n 2m
+ 1198.75n 1m  1203.70n 1m  1203.75n 0.5m  1208.70n 0.5m
+ 1208.75n 0.25m  1213.70n 0.25m  1213.75n 0.125m  1218.70n 0.125m
+ 1218.75n 0.0625m  1223.70n 0.0625m  1223.75n 8m  1228.70n 8m
+ 1228.75n 4m  1233.70n 4m  1233.75n 2m  1238.70n 2m
+ 1238.75n 1m  1243.70n 1m  1243.75n 0.5m  1248.70n 0.5m
+ 1248.75n 0.25m  1253.70n 0.25m  1253.75n 0.125m  1258.70n 0.125m
+ 1258.75n 0.0625m  1263.70n 0.0625m  1263.75n 8m  1268.70n 8m
+ 1268.75n 4m  1273.70n 4m  1273.75n 2m  1278.70n 2m
+ 1278.75n 1m  1283.70n 1m  1283.75n 0.5m  1288.70n 0.5m
+ 1288.75n 0.25m  1293.70n 0.25m  1293.75n 0.125m  1298.70n 0.125m
+ 1298.75n 0.0625m)
vwindow  window  0  pulse(0 1 3.0n 10p 10p 0.49n 5n)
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
+ 0 0  63.70n 0  63.75n {hi}
+ 103.70n {hi}  103.75n 0  143.70n 0  143.75n {hi}
+ 183.70n {hi}  183.75n 0  223.70n 0  223.75n {hi}
+ 263.70n {hi}  263.75n 0  303.70n 0  303.75n {hi}
+ 343.70n {hi}  343.75n 0  383.70n 0  383.75n {hi}
+ 423.70n {hi}  423.75n 0  463.70n 0  463.75n {hi}
+ 503.70n {hi}  503.75n 0  543.70n 0  543.75n {hi}
+ 583.70n {hi}  583.75n 0  623.70n 0  623.75n {hi}
+ 663.70n {hi}  663.75n 0  703.70n 0  703.75n {hi}
+ 743.70n {hi}  743.75n 0  783.70n 0  783.75n {hi}
+ 823.70n {hi}  823.75n 0  863.70n 0  863.75n {hi}
+ 903.70n {hi}  903.75n 0  943.70n 0  943.75n {hi}
+ 983.70n {hi}  983.75n 0  1023.70n 0  1023.75n {hi}
+ 1063.70n {hi}  1063.75n 0  1103.70n 0  1103.75n {hi}
+ 1143.70n {hi}  1143.75n 0  1183.70n 0  1183.75n {hi}
+ 1223.70n {hi}  1223.75n 0  1263.70n 0  1263.75n {hi})
rst0  st0_source  st0  100
vst1  st1_source  0  pwl(
+ 0 0  103.70n 0  103.75n {hi}
+ 183.70n {hi}  183.75n 0  263.70n 0  263.75n {hi}
+ 343.70n {hi}  343.75n 0  423.70n 0  423.75n {hi}
+ 503.70n {hi}  503.75n 0  583.70n 0  583.75n {hi}
+ 663.70n {hi}  663.75n 0  743.70n 0  743.75n {hi}
+ 823.70n {hi}  823.75n 0  903.70n 0  903.75n {hi}
+ 983.70n {hi}  983.75n 0  1063.70n 0  1063.75n {hi}
+ 1143.70n {hi}  1143.75n 0  1223.70n 0  1223.75n {hi})
rst1  st1_source  st1  100
vst2  st2_source  0  pwl(
+ 0 0  183.70n 0  183.75n {hi}
+ 343.70n {hi}  343.75n 0  503.70n 0  503.75n {hi}
+ 663.70n {hi}  663.75n 0  823.70n 0  823.75n {hi}
+ 983.70n {hi}  983.75n 0  1143.70n 0  1143.75n {hi})
rst2  st2_source  st2  100
vst3  st3_source  0  pwl(
+ 0 0  343.70n 0  343.75n {hi}
+ 663.70n {hi}  663.75n 0  983.70n 0  983.75n {hi})
rst3  st3_source  st3  100
vst4  st4_source  0  pwl(
+ 0 0  663.70n 0  663.75n {hi})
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
.save v(level) v(sign_q)
* At the default 1e-3 the integration nodes carry about 2 mV of solver error,
* which moved single thresholds by up to 4 mV at ff_hot.
.option reltol=1e-4
.tran 100p 1305n

.meas tran threshold_0  find v(level) at=64.0n
.meas tran threshold_1  find v(level) at=104.0n
.meas tran threshold_2  find v(level) at=144.0n
.meas tran threshold_3  find v(level) at=184.0n
.meas tran threshold_4  find v(level) at=224.0n
.meas tran threshold_5  find v(level) at=264.0n
.meas tran threshold_6  find v(level) at=304.0n
.meas tran threshold_7  find v(level) at=344.0n
.meas tran threshold_8  find v(level) at=384.0n
.meas tran threshold_9  find v(level) at=424.0n
.meas tran threshold_10 find v(level) at=464.0n
.meas tran threshold_11 find v(level) at=504.0n
.meas tran threshold_12 find v(level) at=544.0n
.meas tran threshold_13 find v(level) at=584.0n
.meas tran threshold_14 find v(level) at=624.0n
.meas tran threshold_15 find v(level) at=664.0n
.meas tran threshold_16 find v(level) at=704.0n
.meas tran threshold_17 find v(level) at=744.0n
.meas tran threshold_18 find v(level) at=784.0n
.meas tran threshold_19 find v(level) at=824.0n
.meas tran threshold_20 find v(level) at=864.0n
.meas tran threshold_21 find v(level) at=904.0n
.meas tran threshold_22 find v(level) at=944.0n
.meas tran threshold_23 find v(level) at=984.0n
.meas tran threshold_24 find v(level) at=1024.0n
.meas tran threshold_25 find v(level) at=1064.0n
.meas tran threshold_26 find v(level) at=1104.0n
.meas tran threshold_27 find v(level) at=1144.0n
.meas tran threshold_28 find v(level) at=1184.0n
.meas tran threshold_29 find v(level) at=1224.0n
.meas tran threshold_30 find v(level) at=1264.0n
.meas tran threshold_31 find v(level) at=1304.0n

.meas tran range_low   param='abs(threshold_0 - threshold_16) * 1000'
.meas tran range_high  param='abs(threshold_31 - threshold_16) * 1000'
.meas tran range_mv    param='min(range_low, range_high)'
.meas tran step_group_0  param='max(max(max(abs(threshold_1 - threshold_0), abs(threshold_2 - threshold_1)), max(abs(threshold_3 - threshold_2), abs(threshold_4 - threshold_3))), max(max(abs(threshold_5 - threshold_4), abs(threshold_6 - threshold_5)), max(abs(threshold_7 - threshold_6), abs(threshold_8 - threshold_7))))'
.meas tran step_group_1  param='max(max(max(abs(threshold_9 - threshold_8), abs(threshold_10 - threshold_9)), max(abs(threshold_11 - threshold_10), abs(threshold_12 - threshold_11))), max(max(abs(threshold_13 - threshold_12), abs(threshold_14 - threshold_13)), max(abs(threshold_15 - threshold_14), abs(threshold_16 - threshold_15))))'
.meas tran step_group_2  param='max(max(max(abs(threshold_17 - threshold_16), abs(threshold_18 - threshold_17)), max(abs(threshold_19 - threshold_18), abs(threshold_20 - threshold_19))), max(max(abs(threshold_21 - threshold_20), abs(threshold_22 - threshold_21)), max(abs(threshold_23 - threshold_22), abs(threshold_24 - threshold_23))))'
.meas tran step_group_3  param='max(max(max(abs(threshold_25 - threshold_24), abs(threshold_26 - threshold_25)), max(abs(threshold_27 - threshold_26), abs(threshold_28 - threshold_27))), max(max(abs(threshold_29 - threshold_28), abs(threshold_30 - threshold_29)), abs(threshold_31 - threshold_30)))'
.meas tran step_mv     param='max(max(step_group_0, step_group_1), max(step_group_2, step_group_3)) * 1000'

.end
