* Coord whole-detector test fixture

* supply and detector
vdd vdd 0 {vdd}
xdut vdd 0 rfin range vref agnd dcout coord

* RANGE from a CMOS driver, rangelevel at vdd selects the low range and 0 the high range
vrangein rangein 0 {rangelevel}
xdrvn range rangein 0 0 sg13_lv_nmos w=1u l=0.13u
xdrvp range rangein vdd vdd sg13_lv_pmos w=2u l=0.13u

* reference and next stage
vrefsrc refsrc 0 0.45
rref refsrc vref 1k
cnext dcout 0 0.5p
rnext dcout agnd 1meg
