* coord_agnd: analog ground buffer
.subckt coord_agnd vdd vss vref agnd sense iag

* mirror the 1.25 uA of iag
xmbias iag iag vss vss sg13_lv_nmos w=2.5u l=2u
xmsink_pb pbias iag vss vss sg13_lv_nmos w=2.5u l=2u
xmsink_ls gshunt iag vss vss sg13_lv_nmos w=2.5u l=2u
xmpdiode pbias pbias vdd vdd sg13_lv_pmos w=20u l=2u ng=2 ; weak inversion keeps VSD(sat) near 0.1 V
xmsrc_in gin pbias vdd vdd sg13_lv_pmos w=20u l=2u ng=2
xmsrc_fa fdrain pbias vdd vdd sg13_lv_pmos w=20u l=2u ng=2
xmsrc_fb fdrain pbias vdd vdd sg13_lv_pmos w=20u l=2u ng=2

* shift VREF up by one VGS
* xmin sits in its own well, tied to its source, so its drop does not move with VDD. Its
* inversion level matches that of xmfollow, so the two drops also track over temperature.
xmin vss vref gin gin sg13_lv_pmos w=8u l=4u ; weak inversion at 1.25 uA, VREF draws no DC current

* follow back down to AGND, 2.5 uA held by the loop
xmfollow fdrain gin sense vss sg13_lv_nmos w=0.625u l=0.5u ; short L raises Vth, which centres AGND on VREF

* shift the follower drain down to the shunt gate
* Without it the shunt VGS (0.23 V at fast and zero load) would pull the follower drain
* below AGND and the follower would leave saturation.
xmshift vdd fdrain gshunt vss sg13_lv_nmos w=0.5u l=4u ; about 0.45 V at 1.25 uA

* sink the follower current and the full-scale R3 current
xmshunt agnd gshunt vss vss sg13_lv_nmos w=5u l=0.5u ; VGS 0.23 to 0.48 V over load and corners

* set the dominant pole at the follower drain
xccomp fdrain vss cap_cmim w=40u l=40u ; 2.4 pF
.ends coord_agnd
