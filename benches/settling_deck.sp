Coord settling after 6 dB steps, $case
.include "$header"
.include "$netlist"
.include coord.spice
.param low=$low high=$high rangelevel=$range_input

* carrier whose amplitude steps up at 220 ns and back down at 370 ns, on zero crossings
vamp amp 0 pwl(0 {low} 220n {low} 220.01n {high} 370n {high} 370.01n {low})
brf rfsrc 0 v = 0.6 + v(amp) * sin(2 * pi * 2.4e9 * time)
rsrc rfsrc rfin 50

* supply, detector, RANGE driver, reference and next stage
.include "$fixture"

.control
save v(dcout) v(agnd) v(xdut.xcore.y)
tran 10p 520n 0 10p
wrdata $wave v(dcout)-v(agnd) v(xdut.xcore.y)
.endc
.end
