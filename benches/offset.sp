Coord zero-input offset
.include $ROOT/netlist/coord.spice
.param rangelevel={vdd}

* quiet 50 Ohm source at 0.6 V
vrf rfsrc 0 0.6
rsrc rfsrc rfin 50

* supply, detector, RANGE driver, reference and next stage
.include $ROOT/benches/coord_fixture.spi

* the M6 diode units inside the core, found by their nets (benches/probe_deck.py)
* probes in xdut.xcore
* probe m6 sg13_lv_pmos g=xrectifier_d6 d=xrectifier_d6 s=vdd

.control
save v(dcout) v(agnd) v(xdut.xcore.x) @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] %m6:save%

* short transient from the operating point, no carrier
tran 100p 100n
meas tran dcout_end find v(dcout) at=100n
meas tran agnd_end find v(agnd) at=100n
meas tran x_dc_v find v(xdut.xcore.x) at=100n
meas tran iref_end find @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] at=100n
let m6 = %m6%
meas tran im6_end find m6 at=100n
let zero_input_mv = (dcout_end - agnd_end) * 1000
let x_dc_mv = x_dc_v * 1000
let iref_ua = iref_end * 1e6
let im6_ua = abs(im6_end) * 1e6
print zero_input_mv x_dc_mv iref_ua im6_ua
.endc
.end
