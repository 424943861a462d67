Coord model comparison, extracted core at one test amplitude
.include $ROOT/netlist/coord.spice

* 50 Ohm source standing for an LNA output at 0.6 V
vrf rfsrc 0 dc 0.6 sin(0.6 {amp} 2.4g)
rsrc rfsrc rfin 50

* supply, detector, RANGE driver, reference and next stage
.include $ROOT/benches/coord_fixture.spi

.control
save v(dcout) v(agnd)
tran 10p 220n 0 10p
wrdata run.txt v(dcout)-v(agnd)
.endc
.end
