* ==============================================================================
* fold_stage.spice  sampling, sign decision and chopper of the folding stage
* ==============================================================================

.subckt fold_stage inp inn calp caln trk trkb ctrk ctrkb rst rstb phi_s mid
+ st0 st1 st2 st3 st4 fp fn sign_q vdda vddd vss

* ------------------------------------------------------------------------------
* Sampling switches
* ------------------------------------------------------------------------------
xsample_inp   inp   csp  trk   trkb   vdda vss sample_tg
xsample_inn   inn   csn  trk   trkb   vdda vss sample_tg
xsample_calp  calp  csp  ctrk  ctrkb  vdda vss sample_tg
xsample_caln  caln  csn  ctrk  ctrkb  vdda vss sample_tg

* ------------------------------------------------------------------------------
* Sampling capacitors
* ------------------------------------------------------------------------------
* Four units a side, about 535 fF at tt and 462 fF at ff_hot with cap low.
* The dummies and junctions of the sampling switches add to them in hold, so
* the inner gain stays above 0.75 at ss_cold against about 200 fF of flash and
* chopper load, and the track settles to 4.7 mV within the 0.69 ns window at
* ff_hot. 9 um units settle to 7.4 mV, too close to a quarter LSB.
xcs_positive_1  csp vss sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
xcs_positive_2  csp vss sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
xcs_positive_3  csp vss sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
xcs_positive_4  csp vss sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
xcs_negative_1  csn vss sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
xcs_negative_2  csn vss sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
xcs_negative_3  csn vss sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
xcs_negative_4  csn vss sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1

* ------------------------------------------------------------------------------
* Sign comparator and its trim
* ------------------------------------------------------------------------------
xsign  csp csn mid phi_s sign_x sign_y dp dn sign_q vdda vss sign_comp

* Larger units than the flash's, since no folding gain stands in front and
* about 18 fF of drawn wiring sits on each integration node. The width sets
* the range at ss_cold against the largest step at ff_hot: 0.95 um read 69.4
* mV and 8.2 mV (signoff sim signoff/kisfad.toml trim_sign, --corner ss_cold
* and --corner ff_hot); the 10 um tails of the comparator keep its decision
* within 0.4 ns with them.
xtrim  sign_x sign_y st0 st1 st2 st3 st4 vddd vss trim_bank unit_w=0.90 unit_l=0.38

* ------------------------------------------------------------------------------
* Chopper and flash input reset
* ------------------------------------------------------------------------------
xchopper  csp csn fp fn dp dn rst rstb vdda vss chopper

.ends fold_stage
