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
let gate_ratio_low = mag(v(xdut.xcore.gate))
print low_ff gate_ratio_low

* high range
alterparam rangelevel=0
reset
ac lin 1 2.4g 2.4g
let high_ff = imag(-i(vrf)) / (2 * pi * 2.4e9) * 1e15
let gate_ratio_high = mag(v(xdut.xcore.gate))
let range_ratio = gate_ratio_high / ac1.gate_ratio_low
print high_ff gate_ratio_high range_ratio
.endc
.end
