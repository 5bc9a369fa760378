* ==============================================================================
* shuffled_levels.spice  input of the shuffled-levels bench (generated)
* ==============================================================================
* Written by scripts/shuffled_levels.py (seed 20); edit the script, not
* this file. Each side carries half the differential level around vdd/2.
* Steps between samples: 1.5 to 28.5 LSB, median 10.8 LSB; 52 of 64 move 4 LSB or more.
vlevel_p level_p common_p pwl(
+ 0.0n 0.207031  40.1n 0.207031  40.2n -0.082031  45.1n -0.082031
+ 45.2n 0.082031  50.1n 0.082031  50.2n -0.230469  55.1n -0.230469
+ 55.2n -0.160156  60.1n -0.160156  60.2n -0.113281  65.1n -0.113281
+ 65.2n 0.214844  70.1n 0.214844  70.2n 0.121094  75.1n 0.121094
+ 75.2n 0.144531  80.1n 0.144531  80.2n 0.175781  85.1n 0.175781
+ 85.2n 0.011719  90.1n 0.011719  90.2n -0.207031  95.1n -0.207031
+ 95.2n -0.128906  100.1n -0.128906  100.2n 0.097656  105.1n 0.097656
+ 105.2n 0.160156  110.1n 0.160156  110.2n -0.175781  115.1n -0.175781
+ 115.2n -0.214844  120.1n -0.214844  120.2n 0.003906  125.1n 0.003906
+ 125.2n -0.136719  130.1n -0.136719  130.2n -0.097656  135.1n -0.097656
+ 135.2n 0.058594  140.1n 0.058594  140.2n -0.066406  145.1n -0.066406
+ 145.2n 0.019531  150.1n 0.019531  150.2n -0.042969  155.1n -0.042969
+ 155.2n 0.042969  160.1n 0.042969  160.2n -0.035156  165.1n -0.035156
+ 165.2n 0.199219  170.1n 0.199219  170.2n -0.089844  175.1n -0.089844
+ 175.2n 0.246094  180.1n 0.246094  180.2n -0.144531  185.1n -0.144531
+ 185.2n -0.246094  190.1n -0.246094  190.2n 0.105469  195.1n 0.105469
+ 195.2n -0.019531  200.1n -0.019531  200.2n 0.230469  205.1n 0.230469
+ 205.2n -0.050781  210.1n -0.050781  210.2n -0.222656  215.1n -0.222656
+ 215.2n 0.222656  220.1n 0.222656  220.2n -0.074219  225.1n -0.074219
+ 225.2n -0.121094  230.1n -0.121094  230.2n 0.113281  235.1n 0.113281
+ 235.2n -0.167969  240.1n -0.167969  240.2n 0.191406  245.1n 0.191406
+ 245.2n 0.035156  250.1n 0.035156  250.2n 0.074219  255.1n 0.074219
+ 255.2n -0.238281  260.1n -0.238281  260.2n -0.027344  265.1n -0.027344
+ 265.2n -0.058594  270.1n -0.058594  270.2n 0.128906  275.1n 0.128906
+ 275.2n 0.183594  280.1n 0.183594  280.2n -0.191406  285.1n -0.191406
+ 285.2n 0.050781  290.1n 0.050781  290.2n 0.238281  295.1n 0.238281
+ 295.2n -0.152344  300.1n -0.152344  300.2n -0.183594  305.1n -0.183594
+ 305.2n 0.066406  310.1n 0.066406  310.2n 0.027344  315.1n 0.027344
+ 315.2n -0.199219  320.1n -0.199219  320.2n 0.152344  325.1n 0.152344
+ 325.2n -0.003906  330.1n -0.003906  330.2n -0.105469  335.1n -0.105469
+ 335.2n 0.136719  340.1n 0.136719  340.2n 0.167969  345.1n 0.167969
+ 345.2n -0.011719  350.1n -0.011719  350.2n 0.089844  355.1n 0.089844
+ 355.2n 0.207031
+ )
vlevel_n level_n common_n pwl(
+ 0.0n -0.207031  40.1n -0.207031  40.2n 0.082031  45.1n 0.082031
+ 45.2n -0.082031  50.1n -0.082031  50.2n 0.230469  55.1n 0.230469
+ 55.2n 0.160156  60.1n 0.160156  60.2n 0.113281  65.1n 0.113281
+ 65.2n -0.214844  70.1n -0.214844  70.2n -0.121094  75.1n -0.121094
+ 75.2n -0.144531  80.1n -0.144531  80.2n -0.175781  85.1n -0.175781
+ 85.2n -0.011719  90.1n -0.011719  90.2n 0.207031  95.1n 0.207031
+ 95.2n 0.128906  100.1n 0.128906  100.2n -0.097656  105.1n -0.097656
+ 105.2n -0.160156  110.1n -0.160156  110.2n 0.175781  115.1n 0.175781
+ 115.2n 0.214844  120.1n 0.214844  120.2n -0.003906  125.1n -0.003906
+ 125.2n 0.136719  130.1n 0.136719  130.2n 0.097656  135.1n 0.097656
+ 135.2n -0.058594  140.1n -0.058594  140.2n 0.066406  145.1n 0.066406
+ 145.2n -0.019531  150.1n -0.019531  150.2n 0.042969  155.1n 0.042969
+ 155.2n -0.042969  160.1n -0.042969  160.2n 0.035156  165.1n 0.035156
+ 165.2n -0.199219  170.1n -0.199219  170.2n 0.089844  175.1n 0.089844
+ 175.2n -0.246094  180.1n -0.246094  180.2n 0.144531  185.1n 0.144531
+ 185.2n 0.246094  190.1n 0.246094  190.2n -0.105469  195.1n -0.105469
+ 195.2n 0.019531  200.1n 0.019531  200.2n -0.230469  205.1n -0.230469
+ 205.2n 0.050781  210.1n 0.050781  210.2n 0.222656  215.1n 0.222656
+ 215.2n -0.222656  220.1n -0.222656  220.2n 0.074219  225.1n 0.074219
+ 225.2n 0.121094  230.1n 0.121094  230.2n -0.113281  235.1n -0.113281
+ 235.2n 0.167969  240.1n 0.167969  240.2n -0.191406  245.1n -0.191406
+ 245.2n -0.035156  250.1n -0.035156  250.2n -0.074219  255.1n -0.074219
+ 255.2n 0.238281  260.1n 0.238281  260.2n 0.027344  265.1n 0.027344
+ 265.2n 0.058594  270.1n 0.058594  270.2n -0.128906  275.1n -0.128906
+ 275.2n -0.183594  280.1n -0.183594  280.2n 0.191406  285.1n 0.191406
+ 285.2n -0.050781  290.1n -0.050781  290.2n -0.238281  295.1n -0.238281
+ 295.2n 0.152344  300.1n 0.152344  300.2n 0.183594  305.1n 0.183594
+ 305.2n -0.066406  310.1n -0.066406  310.2n -0.027344  315.1n -0.027344
+ 315.2n 0.199219  320.1n 0.199219  320.2n -0.152344  325.1n -0.152344
+ 325.2n 0.003906  330.1n 0.003906  330.2n 0.105469  335.1n 0.105469
+ 335.2n -0.136719  340.1n -0.136719  340.2n -0.167969  345.1n -0.167969
+ 345.2n 0.011719  350.1n 0.011719  350.2n -0.089844  355.1n -0.089844
+ 355.2n -0.207031
+ )
