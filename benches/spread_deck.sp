Coord corner spread, $range range at $amplitude V, $models models
.include "$header"
.include "$netlist"
.include coord.spice
.param amp=$amplitude freq=2.4g

* 50 Ohm source standing for an LNA output at 0.6 V
vrf rfsrc 0 dc 0.6 sin(0.6 {amp} {freq})
rsrc rfsrc rfin 50

* supply, detector, RANGE driver ($range range), reference and next stage
.param rangelevel=$range_input
.include "$fixture"

.control
save v(dcout) v(agnd) v(vdd)
tran 10p 220n 0 10p
wrdata $wave v(dcout)-v(agnd) v(vdd)
.endc
.end
