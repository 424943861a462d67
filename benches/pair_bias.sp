Coord pair bias at zero input
.include $ROOT/netlist/coord.spice
.param rangelevel={vdd}

* quiet 50 Ohm source at 0.6 V
vrf rfsrc 0 0.6
rsrc rfsrc rfin 50

* supply, detector, RANGE driver, reference and next stage
.include $ROOT/benches/coord_fixture.spi

* the pair and its gates inside the core, found by their nets (benches/probe_deck.py)
* probes in xdut.xcore
* probe m7 sg13_lv_nmos g=xrectifier_g7 s=x
* probe m8 sg13_lv_pmos g=xrectifier_g8 s=x
* node g7 xrectifier_g7
* node g8 xrectifier_g8

.control
save v(vdd) v(xdut.iq) v(%g7%) v(%g8%) %m7:save% %m8:save%
save @n.xdut.xbias.xmiq_a.nsg13_lv_pmos[ids] @n.xdut.xbias.xmiq_b.nsg13_lv_pmos[ids]

* settle from the operating point, no carrier
tran 200p 200n

* read the chain, the source and the pair over the last 50 ns
meas tran vdd_end avg v(vdd) from=150n to=200n
meas tran iq_end avg v(xdut.iq) from=150n to=200n
let gates = v(%g7%) - v(%g8%)
meas tran gates_end avg gates from=150n to=200n
let m7 = abs(%m7%)
let m8 = abs(%m8%)
let source = abs(@n.xdut.xbias.xmiq_a.nsg13_lv_pmos[ids]) + abs(@n.xdut.xbias.xmiq_b.nsg13_lv_pmos[ids])
meas tran m7_end avg m7 from=150n to=200n
meas tran m8_end avg m8 from=150n to=200n
meas tran source_end avg source from=150n to=200n

* The chain drives g7 through Rg7 and holds g8 at VSS, so V(g7) - V(g8) is VGS7 + VSG8.
let vgs7_vsg8_mv = gates_end * 1000
let iq_source_headroom_mv = (vdd_end - iq_end) * 1000
let pair_quiescent_ua = (m7_end + m8_end) * 1e6
let iq_ua = source_end * 1e6
print vgs7_vsg8_mv iq_source_headroom_mv pair_quiescent_ua iq_ua
.endc
.end
