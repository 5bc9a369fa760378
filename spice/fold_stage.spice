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
* Four units a side, 409 fF at tt and 354 fF at ff_hot with cap low. The
* dummies and junctions of the sampling switches add to them in hold, so the
* gain stays near the 0.8 that the ladder taps are set for, against about
* 200 fF of flash and chopper load, and the track settles within the 0.69 ns
* window at ff_hot. Larger units raise the gain at tt past the taps.
xcs_positive_1  csp vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcs_positive_2  csp vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcs_positive_3  csp vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcs_positive_4  csp vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcs_negative_1  csn vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcs_negative_2  csn vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcs_negative_3  csn vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcs_negative_4  csn vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1

* ------------------------------------------------------------------------------
* Sign comparator and its trim
* ------------------------------------------------------------------------------
xsign  csp csn mid phi_s sign_x sign_y dp dn sign_q vdda vss sign_comp

* Longer units than the flash's, since no folding gain stands in front. The
* length sets about 64 mV of range at ss_cold.
xtrim_x  sign_x st0     st1     st2     st3     st4     vss trim_bank unit_w=0.42 unit_l=0.38
xtrim_y  sign_y st0_bar st1_bar st2_bar st3_bar st4_bar vss trim_bank unit_w=0.42 unit_l=0.38

* code complements
xcode_0  st0 vss vss vddd vddd st0_bar sky130_fd_sc_hd__inv_1
xcode_1  st1 vss vss vddd vddd st1_bar sky130_fd_sc_hd__inv_1
xcode_2  st2 vss vss vddd vddd st2_bar sky130_fd_sc_hd__inv_1
xcode_3  st3 vss vss vddd vddd st3_bar sky130_fd_sc_hd__inv_1
xcode_4  st4 vss vss vddd vddd st4_bar sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Chopper and flash input reset
* ------------------------------------------------------------------------------
xchopper  csp csn fp fn dp dn rst rstb vdda vss chopper

.ends fold_stage
