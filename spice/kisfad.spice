* ==============================================================================
* kisfad.spice  converter top: analog core and conversion logic
* ==============================================================================
* The trim codes are pins until the calibration logic holds them; the bench
* ties them to the logic rails.
.subckt kisfad inp inn calp caln refp refn clk en rst_n
+ st0 st1 st2 st3 st4 t1_0 t1_1 t1_2 t1_3 t1_4 t2_0 t2_1 t2_2 t2_3 t2_4 t3_0
+ t3_1 t3_2 t3_3 t3_4 t4_0 t4_1 t4_2 t4_3 t4_4 t5_0 t5_1 t5_2 t5_3 t5_4 t6_0
+ t6_1 t6_2 t6_3 t6_4 t7_0 t7_1 t7_2 t7_3 t7_4 t8_0 t8_1 t8_2 t8_3 t8_4 t9_0
+ t9_1 t9_2 t9_3 t9_4 t10_0 t10_1 t10_2 t10_3 t10_4 t11_0 t11_1 t11_2 t11_3
+ t11_4 t12_0 t12_1 t12_2 t12_3 t12_4 t13_0 t13_1 t13_2 t13_3 t13_4 t14_0
+ t14_1 t14_2 t14_3 t14_4 t15_0 t15_1 t15_2 t15_3 t15_4
+ gray0 gray1 gray2 gray3 gray4 vdda vddd vss

* ------------------------------------------------------------------------------
* Conversion logic
* ------------------------------------------------------------------------------
* The port order is Yosys's.
xlogic clk en rst_n phi_f sign_q
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ gray0 gray1 gray2 gray3 gray4 clk_gated ladder_on track_enable strobe_enable
+ awake vddd vss kisfad_convert

* ------------------------------------------------------------------------------
* Analog core
* ------------------------------------------------------------------------------
* cal is held low: the input path samples until the calibration logic exists.
xcore inp inn calp caln refp refn clk_gated ladder_on track_enable strobe_enable vss
+ st0 st1 st2 st3 st4 t1_0 t1_1 t1_2 t1_3 t1_4 t2_0 t2_1 t2_2 t2_3 t2_4 t3_0
+ t3_1 t3_2 t3_3 t3_4 t4_0 t4_1 t4_2 t4_3 t4_4 t5_0 t5_1 t5_2 t5_3 t5_4 t6_0
+ t6_1 t6_2 t6_3 t6_4 t7_0 t7_1 t7_2 t7_3 t7_4 t8_0 t8_1 t8_2 t8_3 t8_4 t9_0
+ t9_1 t9_2 t9_3 t9_4 t10_0 t10_1 t10_2 t10_3 t10_4 t11_0 t11_1 t11_2 t11_3
+ t11_4 t12_0 t12_1 t12_2 t12_3 t12_4 t13_0 t13_1 t13_2 t13_3 t13_4 t14_0
+ t14_1 t14_2 t14_3 t14_4 t15_0 t15_1 t15_2 t15_3 t15_4
+ sign_q q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 phi_f vdda vddd
+ vss
+ kisfad_core
.ends kisfad
