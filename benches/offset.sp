Coord zero-input offset
.include $ROOT/netlist/coord_core.spice
.include $ROOT/netlist/coord.spice

* supply and detector
vdd vdd 0 {vdd}
xdut vdd 0 rfin range vref agnd dcout coord

* quiet 50 Ohm source at 0.6 V
vrf rfsrc 0 0.6
rsrc rfsrc rfin 50

* RANGE low from a CMOS driver
vrangein rangein 0 {vdd}
xdrvn range rangein 0 0 sg13_lv_nmos w=1u l=0.13u
xdrvp range rangein vdd vdd sg13_lv_pmos w=2u l=0.13u

* reference and next stage
vrefsrc refsrc 0 0.45
rref refsrc vref 1k
cnext dcout 0 0.5p
rnext dcout agnd 1meg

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
