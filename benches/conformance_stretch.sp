Coord conformance, low range down to 10 mV
.include $ROOT/netlist/coord.spice
.param rangelevel={vdd}
.param amp=0.2 freq=2.4g

* 50 Ohm source standing for an LNA output at 0.6 V
vrf rfsrc 0 dc 0.6 sin(0.6 {amp} {freq})
rsrc rfsrc rfin 50

* supply, detector, RANGE driver, reference and next stage
.include $ROOT/benches/coord_fixture.spi

* devices and nodes inside the core, found by their nets (benches/probe_deck.py)
* probes in xdut.xcore
* probe c2 cap_cmim plus=y minus=x
* probe m1n sg13_lv_nmos g=gate s=xgm_xstage_src_n
* probe m1p sg13_lv_pmos g=xgm_xstage_pgate s=xgm_xstage_src_p
* probe m2n sg13_lv_nmos g=icn d=y
* probe m2p sg13_lv_pmos g=icp d=y
* node src_n xgm_xstage_src_n
* node mid_n xgm_xstage_mid_n
* node mid_p xgm_xstage_mid_p
* node src_p xgm_xstage_src_p

.control
* Saves are given after each reset, which drops the device currents from the save list.

* zero input, for the ground error
alterparam amp=0
reset
save v(dcout) v(agnd) v(vref) v(vdd) i(vdd) v(xdut.xcore.x) v(xdut.xcore.y) v(xdut.xcore.a) v(%src_n%) v(%mid_n%) v(%mid_p%) v(%src_p%) %c2:save% %m1n:save% %m1p:save% %m1n:vdss% %m2n:vdss% %m2p:vdss% %m1p:vdss%
tran 20p 60n
wrdata zero.txt v(agnd)-v(vref) v(dcout)-v(agnd)

* five amplitudes at 2.4 GHz
foreach a 0.01 0.0211 0.0447 0.0946 0.2
  alterparam amp=$a
  reset
  save v(dcout) v(agnd) v(vref) v(vdd) i(vdd) v(xdut.xcore.x) v(xdut.xcore.y) v(xdut.xcore.a) v(%src_n%) v(%mid_n%) v(%mid_p%) v(%src_p%) %c2:save% %m1n:save% %m1p:save% %m1n:vdss% %m2n:vdss% %m2p:vdss% %m1p:vdss%
  tran 10p 220n 0 10p
  wrdata f2.4g-{$a}.txt v(dcout)-v(agnd) i(vdd) v(xdut.xcore.x) v(%mid_n%)-v(%src_n%) v(xdut.xcore.y)-v(%mid_n%) v(%mid_p%)-v(xdut.xcore.y) v(%src_p%)-v(%mid_p%) v(agnd)-v(vref) v(vdd)-v(xdut.xcore.a) v(xdut.xcore.y) %c2% %m1n% %m1p% %m1n:vdss% %m2n:vdss% %m2p:vdss% %m1p:vdss%
end

.endc
.end
