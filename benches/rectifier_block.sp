Coord rectifier block, node capacitance and amplifier gain

* supply, bias and ground
vdd vdd 0 {vdd}
xbias vdd 0 vgn icn icp isrv iq iamp iag coord_bias
xagnd iag 0 0 rppd w=0.5u l=5u
vagnd agnd 0 0.45

* transconductor with its gate held at the bias, so only Y and X move
xgm vgn y x icn icp isrv vdd 0 coord_gm
xrectifier x a iq iamp vdd 0 coord_rectifier
xfilter a dcout agnd 0 coord_ivfilter
cnext dcout 0 0.5p
rnext dcout agnd 1meg

* the core's wire-load estimates on Y and X
xwy y 0 cparasitic c=6f
xwx x 0 cparasitic c=4f

* small-signal drive into X
ix 0 x dc 0 ac 1

.control
op
let x_dc_mv = v(x) * 1000
print x_dc_mv

* capacitance at X, Y included through C2, and the amplifier gain
ac lin 3 2.0g 2.8g
let admittance = 1 / v(x)
let cn_fF = imag(admittance) / (2 * pi * frequency) * 1e15
let gain = v(xrectifier.ampout) / v(x)
let amp_gain = mag(gain)
let amp_phase = ph(gain) * 180 / pi
meas ac cn_x_ff find cn_fF at=2.8g
meas ac amp_gain_2g8 find amp_gain at=2.8g
meas ac amp_phase_deg find amp_phase at=2.8g
meas ac cn_x_ff_2g4 find cn_fF at=2.4g
meas ac amp_gain_2g4 find amp_gain at=2.4g
let cn_effective_ff = cn_x_ff / (1 + amp_gain_2g8)
print cn_effective_ff
.endc
.end
