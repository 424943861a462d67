Coord core input capacitance at 2.4 GHz, high range

* supply and bench bias currents in place of coord_bias
vdd vdd 0 {vdd}
icn vdd icn 5u
icp icp 0 5u
isrv vdd isrv 1.25u
iq vdd iq 3u
iamp vdd iamp 6u

* M1n gate bias from a one-finger replica at 5 uA
igm vdd vgn 5u
xm1r vgn vgn srcr 0 sg13_lv_nmos w=2.5u l=0.13u
xrsr srcr 0 0 rppd w=0.5u l=11.2u

* ground, RANGE high for the high range, next stage
vagnd agnd 0 0.45
vrange range 0 {vdd}
cnext dcout 0 0.5p
rnext dcout agnd 1meg

* small-signal drive on 0.6 V
vrf rfin 0 dc 0.6 ac 1
xdut rfin range agnd dcout vdd 0 vgn icn icp isrv iq iamp coord_core

.control
ac lin 1 2.4g 2.4g
let high_ff = imag(-i(vrf)) / (2 * pi * 2.4e9) * 1e15
print high_ff
.endc
.end
