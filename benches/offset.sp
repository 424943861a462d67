Coord zero-input offset
.include $ROOT/netlist/coord.spice
.param rangelevel={vdd}

* quiet 50 Ohm source at 0.6 V
vrf rfsrc 0 0.6
rsrc rfsrc rfin 50

* supply, detector, RANGE driver, reference and next stage
.include $ROOT/benches/coord_fixture.spi

.control
save v(dcout) v(agnd) v(xdut.xcore.x)

* short transient from the operating point, no carrier
tran 100p 100n
meas tran dcout_end find v(dcout) at=100n
meas tran agnd_end find v(agnd) at=100n
meas tran x_dc_v find v(xdut.xcore.x) at=100n
let zero_input_mv = (dcout_end - agnd_end) * 1000
let x_dc_mv = x_dc_v * 1000
print zero_input_mv x_dc_mv
.endc
.end
