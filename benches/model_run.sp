Coord model run at one amplitude and frequency

* supply and model
vdd vdd 0 {vdd}
ncoord vdd 0 rfin range vref agnd dcout coord_fitted

* 50 Ohm source at 0.6 V, static RANGE, reference and next stage
vrf rfsrc 0 dc 0.6 sin(0.6 {amp} {freq})
rsrc rfsrc rfin 50
vrange range 0 {rangelevel}
vrefsrc refsrc 0 0.45
rref refsrc vref 1k
cnext dcout 0 0.5p
rnext dcout agnd 1meg

.control
pre_osdi @osdi@
tran 10p @stop@ 0 10p
let supply = -i(vdd)
wrdata run.txt v(dcout)-v(agnd) supply
.endc
.end
