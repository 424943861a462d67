Coord model block run, divider ratio, input capacitance and output impedance
.include $ROOT/netlist/coord.spice
.param rangelevel={vdd}

* 50 Ohm source at 0.6 V
vrf rfsrc 0 dc 0.6 ac 1
rsrc rfsrc rfin 50

* supply, detector, RANGE driver, reference and next stage
.include $ROOT/benches/coord_fixture.spi

* small-signal current into node A, zero in the divider runs
ia 0 xdut.xcore.a dc 0 ac 0

.control
* divider ratio and input admittance in each range
ac lin 3 2.0g 2.8g
wrdata divider-low.txt v(xdut.xcore.gate) v(rfin) i(vrf)
alterparam rangelevel=0
reset
ac lin 3 2.0g 2.8g
wrdata divider-high.txt v(xdut.xcore.gate) v(rfin) i(vrf)

* output impedance at A, with the next stage attached
alterparam rangelevel=@vdd@
reset
alter vrf acmag=0
alter ia acmag=1
op
wrdata agnd.txt v(agnd)-v(vref)
ac dec 20 1k 10meg
wrdata output.txt v(xdut.xcore.a)-v(agnd) v(dcout)-v(agnd)
.endc
.end
