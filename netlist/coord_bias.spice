* coord_bias: constant-gm bias with start-up
.subckt coord_bias vdd vss vgn icn icp isrv iq iamp iag

* set the reference with a 1:4 beta multiplier
xmn1 vn vn vss vss sg13_lv_nmos w=10u l=2u ; weak to moderate inversion at 5 uA, L of 2 um holds DIBL down
xmn2a vp vn ns vss sg13_lv_nmos w=10u l=2u
xmn2b vp vn ns vss sg13_lv_nmos w=10u l=2u
xmn2c vp vn ns vss sg13_lv_nmos w=10u l=2u
xmn2d vp vn ns vss sg13_lv_nmos w=10u l=2u
xrb ns vss vss rppd w=1u l=52u ; sets 5 uA, reference tracks 1/Rb

* mirror it at the top, every 5 uA output a copy of xmp1
xmp1 vn vp vdd vdd sg13_lv_pmos w=20u l=4u ng=2 ; moderate inversion, long for output resistance
xmp2 vp vp vdd vdd sg13_lv_pmos w=20u l=4u ng=2

* start the loop
xmpu su vn vdd vdd sg13_lv_pmos w=0.15u l=10u ; weak pull-up, throttled by vn once running
xmsense su vn vss vss sg13_lv_nmos w=10u l=2u ; pulls su low once the loop runs
xmsu vp su vn vss sg13_lv_nmos w=1u l=1u ; start-up device, reverse biased by vn when running

* source the 5 uA outputs
xmgm vgn vp vdd vdd sg13_lv_pmos w=20u l=4u ng=2
xmcas icn vp vdd vdd sg13_lv_pmos w=20u l=4u ng=2
xmsrv isrv vp vdd vdd sg13_lv_pmos w=20u l=4u ng=2
xmamp iamp vp vdd vdd sg13_lv_pmos w=20u l=4u ng=2
xmag iag vp vdd vdd sg13_lv_pmos w=20u l=4u ng=2

* source iq from its own weak-inversion diode
* The iq pin can sit 0.12 V below VDD, so its mirror runs at a lower current density than the others.
xmqn1 vq vn q1 vss sg13_lv_nmos w=10u l=2u ; four xmn1 units in series carry 1/4 of the reference
xmqn2 q1 vn q2 vss sg13_lv_nmos w=10u l=2u
xmqn3 q2 vn q3 vss sg13_lv_nmos w=10u l=2u
xmqn4 q3 vn vss vss sg13_lv_nmos w=10u l=2u
xmqd vq vq vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ; low density, saturated from about 0.15 V
xmqa iq vq vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ; four units, 5 uA
xmqb iq vq vdd vdd sg13_lv_pmos w=40u l=2u ng=4
xmqc iq vq vdd vdd sg13_lv_pmos w=40u l=2u ng=4
xmqe iq vq vdd vdd sg13_lv_pmos w=40u l=2u ng=4

* sink the PMOS cascode bias
xmicp icp vn vss vss sg13_lv_nmos w=10u l=2u

* M1n gate bias from a 1/40 replica at 5 uA
xm1r vgn vgn srcr vss sg13_lv_nmos w=0.5u l=0.13u
xrsr srcr vss vss rppd w=0.5u l=44.8u ; 40 x Rs
.ends coord_bias
