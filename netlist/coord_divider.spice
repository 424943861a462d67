* coord_divider: range-switched input divider
.subckt coord_divider rfin gate vgn range vdd vss

* series and fixed shunt caps, 0.75 of RFIN at the gate in the low range
xcs rfin gate cap_cmim w=8.37u l=8.37u          ; 105 fF, sets Cin with the gate node
xcp gate vss cap_cmim w=2.0u l=2.0u             ; 6 fF trim, gate parasitics make up the rest of 35 fF

* switched shunt for the high range, 0.375 of RFIN
xcsw gate bottom cap_cmim w=10.46u l=10.46u     ; 164 fF doubles the gate-node total with its parasitics
xmsw bottom range_on vss vss sg13_lv_nmos w=8u l=0.13u ng=4   ; about 100 Ohm on, small drain cap when off
xmpd bottom range_off vss vss sg13_lv_nmos w=0.3u l=0.13u     ; keeps the bottom plate from floating in the low range

* range buffer, two stages so the switch is on when RANGE is high
xinv1n range_off range vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv1p range_off range vdd vdd sg13_lv_pmos w=1u l=0.13u
xinv2n range_on range_off vss vss sg13_lv_nmos w=1u l=0.13u
xinv2p range_on range_off vdd vdd sg13_lv_pmos w=2u l=0.13u

* gate bias from the M1 replica, 100 kOhm keeps the corner near 11 MHz
xrb vgn gate vss rhigh w=0.5u l=36.8u
.ends coord_divider
