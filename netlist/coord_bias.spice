* coord_bias: constant-gm bias with start-up
.subckt coord_bias vdd vss vgn icn icp isrv iq iamp iag vref

* set the reference with a 1:4 beta multiplier
xmn1 vn vn vss vss sg13_lv_nmos w=10u l=2u ; weak inversion at 1.25 uA, L of 2 um holds DIBL down
xmn2a vp vn ns vss sg13_lv_nmos w=10u l=2u
xmn2b vp vn ns vss sg13_lv_nmos w=10u l=2u
xmn2c vp vn ns vss sg13_lv_nmos w=10u l=2u
xmn2d vp vn ns vss sg13_lv_nmos w=10u l=2u
xrb ns vss vss rppd w=1u l=175u ; sets 1.25 uA

* mirror it at the top
xmp1 vn vp vdd vdd sg13_lv_pmos w=10u l=2u
xmp2 vp vp vdd vdd sg13_lv_pmos w=10u l=2u

* start the loop
xmpu su vn vdd vdd sg13_lv_pmos w=0.15u l=10u ; weak pull-up, throttled by vn once running
xmsense su vn vss vss sg13_lv_nmos w=10u l=2u ; pulls su low once the loop runs
xmsu vp su vn vss sg13_lv_nmos w=1u l=1u ; start-up device, reverse biased by vn when running

* source the outputs
xmcas icn vp vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ; four times xmp1
xmsrv isrv vp vdd vdd sg13_lv_pmos w=10u l=2u ; one unit, the servo tail needs no more
xmag iag vp vdd vdd sg13_lv_pmos w=10u l=2u ; one unit, the ground buffer mirrors it one to one

* sink the PMOS cascode bias
xmicp icp vn vss vss sg13_lv_nmos w=22u l=2u ; DIBL at its higher VDS makes up the rest of 5 uA

* set M1n's gate from a constant-gm loop of short devices
* xmrep is a 1/80 copy of M1n with 80 x Rsn, and xmdense has its size and four times its current.
* M1n, on the same gate voltage, then keeps gm Rs near 1.5 at every corner.
* The loop devices are small, so their mismatch moves M1n's current by about 23% sigma.
xmrep nrep vgn srep vss sg13_lv_nmos w=0.25u l=0.13u ; 1/80 keeps the loop near 11 uA
xrrep srep vss vss rppd w=0.25u l=44.8u ; 80 x Rsn
xmdense vgn vgn vss vss sg13_lv_nmos w=0.25u l=0.13u ; same width as xmrep, so narrow-width shifts cancel
xmprep nrep nrep vdd vdd sg13_lv_pmos w=2u l=4u
xmpdense_a vgn nrep vdd vdd sg13_lv_pmos w=2u l=4u
xmpdense_b vgn nrep vdd vdd sg13_lv_pmos w=2u l=4u
xmpdense_c vgn nrep vdd vdd sg13_lv_pmos w=2u l=4u
xmpdense_d vgn nrep vdd vdd sg13_lv_pmos w=2u l=4u

* start the replica loop
xmpu_rep su_rep vn vdd vdd sg13_lv_pmos w=0.15u l=10u
xmsense_rep su_rep vgn vss vss sg13_lv_nmos w=0.5u l=0.13u ; short, so it holds off until vgn nears its running level
xmsu_rep nrep su_rep vgn vss sg13_lv_nmos w=0.5u l=1u

* force VREF across an rppd, so Iq goes as 1/Rs
xmtail tail vn vss vss sg13_lv_nmos w=5u l=2u ; 0.65 uA
xmin_ref ogate vref tail vss sg13_lv_nmos w=10u l=2u
xmin_fb dfb vr tail vss sg13_lv_nmos w=10u l=2u
xmload_ref ogate dfb vdd vdd sg13_lv_pmos w=4u l=2u
xmload_fb dfb dfb vdd vdd sg13_lv_pmos w=4u l=2u
xccomp ogate vdd cap_cmim w=26u l=26u ; 1 pF
xmvi vr ogate vdd vdd sg13_lv_pmos w=40u l=4u ng=4 ; deep weak inversion, so the Iq copies saturate near 0.1 V
xriq vr vss vss rppd w=0.5u l=577u ; 300 kOhm, 1.5 uA
xmiq_a iq ogate vdd vdd sg13_lv_pmos w=40u l=4u ng=4
xmiq_b iq ogate vdd vdd sg13_lv_pmos w=40u l=4u ng=4

* bias the X amplifier from VREF/R too, so its gain holds over the corners
* Four copies of xmvi give 6 uA. The beta multiplier's copy ran 3.3 to 7.4 uA over the corners.
xmamp_a iamp ogate vdd vdd sg13_lv_pmos w=40u l=4u ng=4
xmamp_b iamp ogate vdd vdd sg13_lv_pmos w=40u l=4u ng=4
xmamp_c iamp ogate vdd vdd sg13_lv_pmos w=40u l=4u ng=4
xmamp_d iamp ogate vdd vdd sg13_lv_pmos w=40u l=4u ng=4
.ends coord_bias
