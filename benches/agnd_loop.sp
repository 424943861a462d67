coord_agnd loop gain by Tian's method, zero and full-scale load
* coord_ivfilter comes from its own file, because the drawn core is simulated flat
.include $ROOT/netlist/coord_ivfilter.spice

vdd vdd 0 {vdd}

* bias, the other outputs into their consumer diodes
xbias vdd 0 vgn icn icp isrv iq iamp iag vref_in coord_bias
xcn icn icn cn_src 0 sg13_lv_nmos w=0.5u l=0.13u
xrcn cn_src 0 0 rppd w=0.5u l=192u
xcp icp icp vdd vdd sg13_lv_pmos w=0.5u l=2u
xsrv isrv isrv 0 0 sg13_lv_nmos w=1u l=2u
xqn iq iq q_mid 0 sg13_lv_nmos w=2u l=0.13u
xqp q_mid 0 0 vdd sg13_lv_pmos w=2u l=0.13u
xamp iamp iamp 0 0 sg13_lv_nmos w=0.5u l=0.13u

* reference through its source resistance
vref vref 0 0.45
rref vref vref_in 1k

* buffer, loop opened between the shunt drain and the follower source
xagnd vdd 0 vref_in agnd sense iag coord_agnd
vprobe agnd sense dc 0 ac 1
iprobe 0 agnd dc 0 ac 0

* I-to-V resistor and filter, detector current into node A, next stage
xfilter a dcout agnd 0 coord_ivfilter
iload 0 a dc 0
cnext dcout 0 0.5p
rnext dcout agnd 1meg

* copy of the filter and next stage with node A forced 0.4 V above the reference, for the full-scale load
xfilter_fs a_fs dcout_fs vref 0 coord_ivfilter
rnext_fs dcout_fs vref 1meg
vfullscale a_fs vref 0.4

.control
* The AC runs are referred to by plot name (ac1 to ac4), so the order below must stay.

* zero load
op
let agnd_error_zero_mv = (v(agnd) - v(vref)) * 1000
print agnd_error_zero_mv
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 40 10 10g
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 10 10g
let loop_gain = -1 / (1 - 1 / (2 * (ac1.i(vprobe) * ac2.v(agnd) - ac1.v(agnd) * ac2.i(vprobe)) + ac1.v(agnd) + ac2.i(vprobe)))
wrdata loop_zero.dat loop_gain

* full-scale load, the current that holds node A 0.4 V above ground
let load_fullscale = -op1.i(vfullscale)
let load_fullscale_ua = load_fullscale * 1e6
print load_fullscale_ua
alter iload dc = $&load_fullscale
op
let agnd_error_full_mv = (v(agnd) - v(vref)) * 1000
print agnd_error_full_mv
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 40 10 10g
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 10 10g
let loop_gain = -1 / (1 - 1 / (2 * (ac3.i(vprobe) * ac4.v(agnd) - ac3.v(agnd) * ac4.i(vprobe)) + ac3.v(agnd) + ac4.i(vprobe)))
wrdata loop_full.dat loop_gain
.endc
.end
