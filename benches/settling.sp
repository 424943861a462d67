Coord settling after 6 dB steps
.include $ROOT/netlist/coord.spice
.param low=0.1 high=0.2 rangelevel={vdd}

* carrier whose amplitude steps up at 220 ns and back down at 440 ns, on zero crossings
vamp amp 0 pwl(0 {low} 220n {low} 220.01n {high} 440n {high} 440.01n {low})
brf rfsrc 0 v = 0.6 + v(amp) * sin(2 * pi * 2.4e9 * time)
rsrc rfsrc rfin 50

* supply, detector, RANGE driver, reference and next stage
.include $ROOT/benches/coord_fixture.spi

.control
* Saves are given after each reset, which clears the save list.

* low range, half to full scale
alterparam low=0.1
alterparam high=0.2
reset
save v(dcout) v(agnd) v(xdut.xcore.y)
tran 10p 660n 0 10p
wrdata low-full.txt v(dcout)-v(agnd) v(xdut.xcore.y)

* low range, bottom of the range
alterparam low=0.02
alterparam high=0.04
reset
save v(dcout) v(agnd) v(xdut.xcore.y)
tran 10p 660n 0 10p
wrdata low-bottom.txt v(dcout)-v(agnd) v(xdut.xcore.y)

* high range, half to full scale
alterparam low=0.2
alterparam high=0.4
alterparam rangelevel=0
reset
save v(dcout) v(agnd) v(xdut.xcore.y)
tran 10p 660n 0 10p
wrdata high-full.txt v(dcout)-v(agnd) v(xdut.xcore.y)

* high range, bottom of the range
alterparam low=0.04
alterparam high=0.08
reset
save v(dcout) v(agnd) v(xdut.xcore.y)
tran 10p 660n 0 10p
wrdata high-bottom.txt v(dcout)-v(agnd) v(xdut.xcore.y)
.endc
.end
