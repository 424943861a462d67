* coord_divider: range-switched input divider
.subckt coord_divider rfin gate vgn range vdd vss

* series cap, 0.59 of RFIN at the gate in the low range
* The gate node has no shunt cap of its own, because M1n, M1p through Cgp and the wiring
* already come to about 70 fF.
* Its bottom plate is on RFIN, where the 50 Ohm source hides the plate's parasitic.
xcs gate rfin cap_cmim w=7.96u l=7.96u          ; 90 fF, holds the extracted cin_high under 80 fF at cap wcs

* switched shunt for the high range, half the low-range ratio
xcsw gate bottom cap_cmim w=11.1u l=11.1u       ; 209 fF, trimmed on the extracted gate node for 2:1
xmsw bottom range_on vss vss sg13_lv_nmos w=8u l=0.13u ng=4   ; about 100 Ohm on, small drain cap when off

* hold the bottom plate in the low range
* The pull-down must stay weak, because a strong one puts part of Csw back on the gate node.
xmpd bottom range_off vss vss sg13_lv_nmos w=0.15u l=1u

* range buffer, two stages so the switch is on when RANGE is high
xinv1n range_off range vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv1p range_off range vdd vdd sg13_lv_pmos w=1u l=0.13u
xinv2n range_on range_off vss vss sg13_lv_nmos w=1u l=0.13u
xinv2p range_on range_off vdd vdd sg13_lv_pmos w=2u l=0.13u

* gate bias from the M1 replica, 100 kOhm keeps the corner near 11 MHz
xrb vgn gate vss rhigh w=0.5u l=18.035u b=1
.ends coord_divider
