Coord rectifier node, floor of CN/(1 + A) from the amplifier at two currents
* Finding D1: CN/(1 + A) = Cfloat + Cground/(1 + A). The floating part (the pair's Cgs, the
* amplifier's Cgd, X's coupling to the amplifier's output and the pair gates) sees the whole
* gate swing and counts at its full value whatever the gain; the grounded part of Y and X is
* divided by 1 + A. Two runs with the same widths and the amplifier's bias raised by half give
* two points of CN/(1 + A) against 1/(1 + A), and the line through them reads both parts. The gain
* is printed in real and imaginary parts too: a gain in quadrature with X makes the pair's own
* conductance a reactance at X, which the line does not model.
* signoff sim budget/coord_budget.toml rectifier_floor --corner tt

* supply, bias and ground buffer from its 1 kOhm reference
vdd vdd 0 {vdd}
xbias vdd 0 vgn icn icp isrv iq iamp iag vref coord_bias
vrefsrc refsrc 0 0.45
rref refsrc vref 1k
xagnd vdd 0 vref agnd agnd iag coord_agnd

* quiet 50 Ohm source at 0.6 V, low range
vrf rfsrc 0 dc 0.6 ac 0
rsrc rfsrc rfin 50
vrange range 0 0

* signal path and next stage
xcore rfin range agnd dcout vdd 0 vgn icn icp isrv iq iamp coord_core
cnext dcout 0 0.5p
rnext dcout agnd 1meg

* small-signal current into X, and the extra amplifier bias of the second run
ix 0 xcore.x dc 0 ac 1
iadd vdd iamp dc 0
chold %ampout% 0 1e-18

* the amplifier's devices inside the core (benches/probe_deck.py)
* probes in xcore
* probe ma sg13_lv_nmos g=xrectifier_ampin d=xrectifier_ampout
* probe mar sg13_lv_nmos g=iamp d=iamp
* node ampout xrectifier_ampout

.control
save v(xcore.x) v(%ampout%) %ma:save% %mar:save%

* run at the bias generator's current, then with the amplifier's bias half as large again
foreach extra 0 3u
  alter iadd dc = $extra
  op
  let amp_ua = (%ma% + %mar%) * 1e6
  ac lin 5 2.0g 2.8g
  let cn = imag(1 / v(xcore.x)) / (2 * pi * frequency) * 1e15
  let gain = v(%ampout%) / v(xcore.x)
  let gain_magnitude = mag(gain)
  let gain_re = real(gain)
  let gain_im = imag(gain)
  meas ac cn_ff find cn at=2.8g
  meas ac gain_2g8 find gain_magnitude at=2.8g
  meas ac gain_re_2g8 find gain_re at=2.8g
  meas ac gain_im_2g8 find gain_im at=2.8g
end

* hold the amplifier's output at AC ground: X's whole capacitance, the gates' included
alter chold c = 100p
ac lin 5 2.0g 2.8g
let cn = imag(1 / v(xcore.x)) / (2 * pi * frequency) * 1e15
meas ac cn_held_ff find cn at=2.8g

* gather both runs from their plots
let amp_ua_1 = op1.amp_ua
let amp_ua_2 = op2.amp_ua
let gain_1 = ac1.gain_2g8
let gain_2 = ac2.gain_2g8
let gain_re_1 = ac1.gain_re_2g8
let gain_im_1 = ac1.gain_im_2g8
let gain_re_2 = ac2.gain_re_2g8
let gain_im_2 = ac2.gain_im_2g8
let cn_1 = ac1.cn_ff
let cn_2 = ac2.cn_ff
let cn_held = ac3.cn_held_ff

* read the line through (1/(1 + A), CN/(1 + A))
let u_1 = 1 / (1 + gain_1)
let u_2 = 1 / (1 + gain_2)
let cn_effective_1_ff = cn_1 * u_1
let cn_effective_2_ff = cn_2 * u_2
let grounded_ff = (cn_effective_1_ff - cn_effective_2_ff) / (u_1 - u_2)
let floor_ff = cn_effective_1_ff - grounded_ff * u_1
print cn_held amp_ua_1 amp_ua_2 gain_1 gain_2 gain_re_1 gain_im_1 gain_re_2 gain_im_2 cn_1 cn_2 cn_effective_1_ff cn_effective_2_ff floor_ff grounded_ff
.endc
.end
