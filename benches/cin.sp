Coord input capacitance at 2.4 GHz
.include $ROOT/netlist/coord_core.spice
.include $ROOT/netlist/coord.spice
.param rangelevel={vdd}

* supply and detector
vdd vdd 0 {vdd}
xdut vdd 0 rfin range vref agnd dcout coord

* small-signal drive at RFIN on 0.6 V
vrf rfin 0 dc 0.6 ac 1

* RANGE from a CMOS driver, rangelevel 0 selects the high range
vrangein rangein 0 {rangelevel}
xdrvn range rangein 0 0 sg13_lv_nmos w=1u l=0.13u
xdrvp range rangein vdd vdd sg13_lv_pmos w=2u l=0.13u

* reference and next stage
vrefsrc refsrc 0 0.45
rref refsrc vref 1k
cnext dcout 0 0.5p
rnext dcout agnd 1meg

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
