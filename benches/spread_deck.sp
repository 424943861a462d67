Coord corner spread, $range range, $models models
.include "$header"
.include "$netlist"
.include coord_core.spice
.include coord.spice
.param amp=0.2 freq=2.4g

* supply and detector
vdd vdd 0 {vdd}
xdut vdd 0 rfin range vref agnd dcout coord

* 50 Ohm source standing for an LNA output at 0.6 V
vrf rfsrc 0 dc 0.6 sin(0.6 {amp} {freq})
rsrc rfsrc rfin 50

* RANGE $range from a CMOS driver
vrangein rangein 0 $range_input
xdrvn range rangein 0 0 sg13_lv_nmos w=1u l=0.13u
xdrvp range rangein vdd vdd sg13_lv_pmos w=2u l=0.13u

* reference and next stage
vrefsrc refsrc 0 0.45
rref refsrc vref 1k
cnext dcout 0 0.5p
rnext dcout agnd 1meg

.control
save v(dcout) v(agnd) v(vdd)
tran 10p 220n 0 10p
wrdata $wave v(dcout)-v(agnd) v(vdd)
.endc
.end
