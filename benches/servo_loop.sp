Coord Y servo loop gain by Tian's method, zero-input and peak-current bias
* Include the core's block files, because the deck opens the loop between coord_gm's two
* halves and the drawn core is simulated flat elsewhere. benches/servo_loop.py puts the
* extracted core's wiring in place of the wire loads line.
.include $ROOT/netlist/coord_gm.spice
.include $ROOT/netlist/coord_divider.spice
.include $ROOT/netlist/coord_rectifier.spice
.include $ROOT/netlist/coord_ivfilter.spice
.param shift=0 rangelevel=0

vdd vdd 0 {vdd}

* bias, the outputs that no block here takes into their consumer diodes
xbias vdd 0 vgn icn icp isrv iq iamp iag vref coord_bias
vrefsrc refsrc 0 0.45
rref refsrc vref 1k
xag iag iag 0 0 sg13_lv_nmos w=2.5u l=2u

* gate bias shifted so that M1n carries its peak current at the top amplitude
vshift vgn_shift vgn dc {shift}

* 50 Ohm source at RFIN, RANGE held low for the low range
vrf rfsrc 0 dc 0.6
rsrc rfsrc rfin 50
vrange range 0 dc {rangelevel}
xdivider rfin gate vgn_shift range vdd 0 coord_divider

* transconductor, loop opened between Y and the servo input
xstage gate y x servo icn icp vdd 0 coord_gm_stage
xservo sense servo isrv vdd 0 coord_gm_servo
vprobe y sense dc 0 ac 1
iprobe 0 y dc 0 ac 0

* rectifier, I-to-V filter and next stage on a fixed AGND
xrectifier x a iq iamp vdd 0 coord_rectifier
xfilter a dcout agnd 0 coord_ivfilter
vagnd agnd 0 dc 0.45
cnext dcout 0 0.5p
rnext dcout agnd 1meg

* wiring of the drawn core
* wire loads

.control
save all @n.xstage.xm1n.nsg13_lv_nmos[ids]
* The AC runs are referred to by plot name (ac1 to ac4), so the order below must stay.

* zero-input bias
op
let branch_zero_ua = @n.xstage.xm1n.nsg13_lv_nmos[ids] * 1e6
let y_zero_mv = v(y) * 1000
print branch_zero_ua y_zero_mv
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 40 10 10g
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 10 10g
let loop_gain = -1 / (1 - 1 / (2 * (ac1.i(vprobe) * ac2.v(y) - ac1.v(y) * ac2.i(vprobe)) + ac1.v(y) + ac2.i(vprobe)))
wrdata loop_zero.dat loop_gain

* peak-current bias, the gate held at its peak at the top amplitude
alterparam shift=0.11
reset
op
let branch_peak_ua = @n.xstage.xm1n.nsg13_lv_nmos[ids] * 1e6
let y_peak_mv = v(y) * 1000
print branch_peak_ua y_peak_mv
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 40 10 10g
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 10 10g
let loop_gain = -1 / (1 - 1 / (2 * (ac3.i(vprobe) * ac4.v(y) - ac3.v(y) * ac4.i(vprobe)) + ac3.v(y) + ac4.i(vprobe)))
wrdata loop_peak.dat loop_gain
.endc
.end
