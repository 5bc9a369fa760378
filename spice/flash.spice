* ==============================================================================
* flash.spice  fifteen trimmed comparators on the folded input
* ==============================================================================

* ------------------------------------------------------------------------------
* Trim unit of each comparator
* ------------------------------------------------------------------------------
* A higher code lowers the threshold. The unit length sets the step of each
* comparator at the ADC input, through the folding gain of its own level: the
* range at ss_cold 62.4 to 64.3 mV on the extracted folding stage and the
* largest step at ff_hot 7.16 mV, since the two budgets of 7 and 70 mV can't
* both hold. A longer input pair raises I/gm and every step with it, so
* comparators 8 to 15 take shorter units.
.param flash_unit_l_1=0.205 flash_unit_l_2=0.200 flash_unit_l_3=0.200 flash_unit_l_4=0.200 flash_unit_l_5=0.200
.param flash_unit_l_6=0.195 flash_unit_l_7=0.195 flash_unit_l_8=0.185 flash_unit_l_9=0.185 flash_unit_l_10=0.180
.param flash_unit_l_11=0.180 flash_unit_l_12=0.170 flash_unit_l_13=0.170 flash_unit_l_14=0.170 flash_unit_l_15=0.165
.param flash_unit_w=0.42

* ------------------------------------------------------------------------------
* Input pair length of each comparator
* ------------------------------------------------------------------------------
* The four equal input and aux devices set the offset. Each tail sees half
* the input, so the threshold takes the sum of both pairs' offsets, about
* twice one device's sigma. Length buys area without widening the gate-drain
* overlap that the kickback neutralisers cancel, but each pair loads fp and
* fn as the flash strobes, an inner comparator most, since both its pairs
* conduct at the inner level. Comparators 8 to 15, whose high pair's offset
* counts up to 1.4 times, take the longer pairs.
.param flash_pair_l_1=0.45 flash_pair_l_2=0.45 flash_pair_l_3=0.45 flash_pair_l_4=0.45 flash_pair_l_5=0.45
.param flash_pair_l_6=0.45 flash_pair_l_7=0.45 flash_pair_l_8=0.55 flash_pair_l_9=0.55 flash_pair_l_10=0.55
.param flash_pair_l_11=0.55 flash_pair_l_12=0.65 flash_pair_l_13=0.65 flash_pair_l_14=0.65 flash_pair_l_15=0.65
.param flash_pair_w=3

* ------------------------------------------------------------------------------
* One comparator with its trim banks
* ------------------------------------------------------------------------------
.subckt flash_slice fp fn taph tapl phi t0 t1 t2 t3 t4 q vdda vddd vss
+ unit_w=0.42 unit_l=0.15 pair_w=3 pair_l=0.45
xcomp   fp fn taph tapl phi x y q vdda vss flash_comp pair_w={pair_w} pair_l={pair_l}

* both banks, code drivers inside
xbank   x y t0 t1 t2 t3 t4 vddd vss trim_bank unit_w={unit_w} unit_l={unit_l}
.ends flash_slice

* ------------------------------------------------------------------------------
* Flash
* ------------------------------------------------------------------------------
.subckt flash fp fn phi tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13
+ tp14 tp15 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+ t1_0 t1_1 t1_2 t1_3 t1_4 t2_0 t2_1 t2_2 t2_3 t2_4 t3_0 t3_1 t3_2 t3_3 t3_4
+ t4_0 t4_1 t4_2 t4_3 t4_4 t5_0 t5_1 t5_2 t5_3 t5_4 t6_0 t6_1 t6_2 t6_3 t6_4
+ t7_0 t7_1 t7_2 t7_3 t7_4 t8_0 t8_1 t8_2 t8_3 t8_4 t9_0 t9_1 t9_2 t9_3 t9_4
+ t10_0 t10_1 t10_2 t10_3 t10_4 t11_0 t11_1 t11_2 t11_3 t11_4 t12_0 t12_1 t12_2
+ t12_3 t12_4 t13_0 t13_1 t13_2 t13_3 t13_4 t14_0 t14_1 t14_2 t14_3 t14_4 t15_0
+ t15_1 t15_2 t15_3 t15_4 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdda vddd vss

* input bus, estimate: 140 um of metal 2 at 0.15 fF/um
c_bus_p fp vss 21f
c_bus_n fn vss 21f

* comparators, taps k*12.5 mV about mid
xslice1  fp fn tp1  tn1  phi t1_0 t1_1 t1_2 t1_3 t1_4 q1  vdda vddd vss flash_slice
+ unit_w={flash_unit_w} unit_l={flash_unit_l_1} pair_w={flash_pair_w} pair_l={flash_pair_l_1}
xslice2  fp fn tp2  tn2  phi t2_0 t2_1 t2_2 t2_3 t2_4 q2  vdda vddd vss flash_slice
+ unit_w={flash_unit_w} unit_l={flash_unit_l_2} pair_w={flash_pair_w} pair_l={flash_pair_l_2}
xslice3  fp fn tp3  tn3  phi t3_0 t3_1 t3_2 t3_3 t3_4 q3  vdda vddd vss flash_slice
+ unit_w={flash_unit_w} unit_l={flash_unit_l_3} pair_w={flash_pair_w} pair_l={flash_pair_l_3}
xslice4  fp fn tp4  tn4  phi t4_0 t4_1 t4_2 t4_3 t4_4 q4  vdda vddd vss flash_slice
+ unit_w={flash_unit_w} unit_l={flash_unit_l_4} pair_w={flash_pair_w} pair_l={flash_pair_l_4}
xslice5  fp fn tp5  tn5  phi t5_0 t5_1 t5_2 t5_3 t5_4 q5  vdda vddd vss flash_slice
+ unit_w={flash_unit_w} unit_l={flash_unit_l_5} pair_w={flash_pair_w} pair_l={flash_pair_l_5}
xslice6  fp fn tp6  tn6  phi t6_0 t6_1 t6_2 t6_3 t6_4 q6  vdda vddd vss flash_slice
+ unit_w={flash_unit_w} unit_l={flash_unit_l_6} pair_w={flash_pair_w} pair_l={flash_pair_l_6}
xslice7  fp fn tp7  tn7  phi t7_0 t7_1 t7_2 t7_3 t7_4 q7  vdda vddd vss flash_slice
+ unit_w={flash_unit_w} unit_l={flash_unit_l_7} pair_w={flash_pair_w} pair_l={flash_pair_l_7}
xslice8  fp fn tp8  tn8  phi t8_0 t8_1 t8_2 t8_3 t8_4 q8  vdda vddd vss flash_slice
+ unit_w={flash_unit_w} unit_l={flash_unit_l_8} pair_w={flash_pair_w} pair_l={flash_pair_l_8}
xslice9  fp fn tp9  tn9  phi t9_0 t9_1 t9_2 t9_3 t9_4 q9  vdda vddd vss flash_slice
+ unit_w={flash_unit_w} unit_l={flash_unit_l_9} pair_w={flash_pair_w} pair_l={flash_pair_l_9}
xslice10 fp fn tp10 tn10 phi t10_0 t10_1 t10_2 t10_3 t10_4 q10 vdda vddd vss flash_slice
+ unit_w={flash_unit_w} unit_l={flash_unit_l_10} pair_w={flash_pair_w} pair_l={flash_pair_l_10}
xslice11 fp fn tp11 tn11 phi t11_0 t11_1 t11_2 t11_3 t11_4 q11 vdda vddd vss flash_slice
+ unit_w={flash_unit_w} unit_l={flash_unit_l_11} pair_w={flash_pair_w} pair_l={flash_pair_l_11}
xslice12 fp fn tp12 tn12 phi t12_0 t12_1 t12_2 t12_3 t12_4 q12 vdda vddd vss flash_slice
+ unit_w={flash_unit_w} unit_l={flash_unit_l_12} pair_w={flash_pair_w} pair_l={flash_pair_l_12}
xslice13 fp fn tp13 tn13 phi t13_0 t13_1 t13_2 t13_3 t13_4 q13 vdda vddd vss flash_slice
+ unit_w={flash_unit_w} unit_l={flash_unit_l_13} pair_w={flash_pair_w} pair_l={flash_pair_l_13}
xslice14 fp fn tp14 tn14 phi t14_0 t14_1 t14_2 t14_3 t14_4 q14 vdda vddd vss flash_slice
+ unit_w={flash_unit_w} unit_l={flash_unit_l_14} pair_w={flash_pair_w} pair_l={flash_pair_l_14}
xslice15 fp fn tp15 tn15 phi t15_0 t15_1 t15_2 t15_3 t15_4 q15 vdda vddd vss flash_slice
+ unit_w={flash_unit_w} unit_l={flash_unit_l_15} pair_w={flash_pair_w} pair_l={flash_pair_l_15}
.ends flash
