Coord model block run, rectifier driven by an injected current
.include $ROOT/netlist/coord.spice
.param rangelevel={vdd}

* quiet 50 Ohm source at 0.6 V
vrf rfsrc 0 0.6
rsrc rfsrc rfin 50

* supply, detector, RANGE driver, reference and next stage
.include $ROOT/benches/coord_fixture.spi

* carrier current into Y in place of the transconductor's
iinj 0 xdut.xcore.y dc 0 sin(0 {ipk} {freq})

* devices inside the core, found by their nets (benches/probe_deck.py)
* probes in xdut.xcore
* probe m12 sg13_lv_pmos d=a g=xrectifier_d6
* probe m16 sg13_lv_pmos d=a g=xrectifier_d15
* probe c2 cap_cmim plus=y minus=x

.control
save %m12:save% %m16:save% %c2:save% i(vdd)
tran 10p @stop@ 0 10p
let into_a = %m12% + %m16%
let into_x = %c2%
let supply = -i(vdd)
wrdata run.txt into_a into_x supply
.endc
.end
