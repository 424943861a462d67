Coord input capacitance at 2.4 GHz
.include $ROOT/netlist/coord.spice
.param rangelevel={vdd}

* small-signal drive at RFIN on 0.6 V
vrf rfin 0 dc 0.6 ac 1

* supply, detector, RANGE driver, reference and next stage
.include $ROOT/benches/coord_fixture.spi

.control
* low range
ac lin 1 2.4g 2.4g
let low_ff = imag(-i(vrf)) / (2 * pi * 2.4e9) * 1e15
print low_ff

* high range
alterparam rangelevel=0
reset
ac lin 1 2.4g 2.4g
let high_ff = imag(-i(vrf)) / (2 * pi * 2.4e9) * 1e15
print high_ff
.endc
.end
