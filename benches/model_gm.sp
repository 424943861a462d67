Coord model block run, transconductor current against gate amplitude
.include $ROOT/netlist/coord.spice
.param rangelevel={vdd}

* 50 Ohm source at 0.6 V, low range
vrf rfsrc 0 dc 0.6 sin(0.6 {amp} {freq})
rsrc rfsrc rfin 50

* supply, detector, RANGE driver, reference and next stage
.include $ROOT/benches/coord_fixture.spi

* The transconductor's current is the sum of both halves, M1n's drain current and M1p's.
* probes in xdut.xcore
* probe m1n sg13_lv_nmos g=gate s=xgm_xstage_src_n
* probe m1p sg13_lv_pmos g=xgm_xstage_pgate s=xgm_xstage_src_p
* probe c2 cap_cmim plus=y minus=x

.control
save %m1n:save% %m1p:save% %c2:save% i(vdd) v(xdut.xcore.gate)
tran 10p @stop@ 0 10p
let signal = %m1n% - %m1p%
let into_x = %c2%
let supply = -i(vdd)
wrdata run.txt signal into_x v(xdut.xcore.gate) supply
.endc
.end
