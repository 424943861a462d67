Coord rectifier path with an injected current and a set Iq
* Run in place of rectifier_path, for example at tt over Iq:
* signoff sim signoff/coord.toml rectifier_path -D path_deck=rectifier_inject --at iqset=2u,3u,4u,5u,6u --corner tt -j 2
.param ipk=150u freq=2.4g

* supply, bias and ground buffer from its 1 kOhm reference
vdd vdd 0 {vdd}
xbias vdd 0 vgn icn icp isrv iq_unused iamp iag coord_bias
vrefsrc refsrc 0 0.45
rref refsrc vref 1k
xagnd vdd 0 vref agnd agnd iag coord_agnd

* quiet 50 Ohm source at 0.6 V, low range
vrf rfsrc 0 0.6
rsrc rfsrc rfin 50
vrange range 0 0

* Iq from the bench, iqset comes from --at; the bias generator's own iq goes to a dummy load
iiq vdd iq {iqset}
xiqload iq_unused 0 0 rppd w=0.5u l=20u

* carrier current into Y in place of the transconductor's, 15 to 150 uA over the five points
iinj 0 xcore.y dc 0 sin(0 {ipk} {freq})

* signal path and next stage
xcore rfin range agnd dcout vdd 0 vgn icn icp isrv iq iamp coord_core
cnext dcout 0 0.5p
rnext dcout agnd 1meg

* small-signal current into X, zero in the transients
ix 0 xcore.x dc 0 ac 1

* devices and nodes inside the core, found by their nets (benches/probe_deck.py)
* The transconductor's current is the sum of both halves, M1n's drain current and M1p's.
* probes in xcore
* probe c2 cap_cmim plus=y minus=x
* probe gm sg13_lv_nmos g=gate s=xgm_xstage_src_n
* probe gmp sg13_lv_pmos g=xgm_xstage_pgate s=xgm_xstage_src_p
* probe m7 sg13_lv_nmos g=xrectifier_g7 s=x
* probe m8 sg13_lv_pmos g=xrectifier_g8 s=x
* probe ma sg13_lv_nmos g=xrectifier_ampin d=xrectifier_ampout
* probe mar sg13_lv_nmos g=iamp d=iamp
* node ampout xrectifier_ampout
* node g7 xrectifier_g7
* node g8 xrectifier_g8

.control
save v(xcore.x) v(%ampout%)

* node capacitance at X and amplifier gain, zero input
op
let x_dc_mv = v(xcore.x) * 1000
let amp_supply_ua = (%ma% + %mar%) * 1e6
print x_dc_mv amp_supply_ua
ac lin 5 2.0g 2.8g
let admittance = 1 / v(xcore.x)
let cn = imag(admittance) / (2 * pi * frequency) * 1e15
let gain = v(%ampout%) / v(xcore.x)
let gain_magnitude = mag(gain)
let gain_phase = ph(gain) * 180 / pi
meas ac cn_x_ff find cn at=2.4g
meas ac amp_gain_2g8 find gain_magnitude at=2.8g
meas ac amp_phase_deg find gain_phase at=2.8g
meas ac amp_gain_2g0 find gain_magnitude at=2.0g
meas ac amp_phase_2g0_deg find gain_phase at=2.0g
meas ac amp_gain_2g4 find gain_magnitude at=2.4g
meas ac amp_phase_2g4_deg find gain_phase at=2.4g
let loop_factor = mag(1 - gain)
meas ac loop_factor_2g4 find loop_factor at=2.4g
let cn_effective_ff = cn_x_ff / (1 + amp_gain_2g8)
print cn_effective_ff

* pair current at zero input
alterparam ipk=0
reset
save v(xcore.x) %m7:save% %m8:save%
tran 10p 60n 40n 10p
wrdata zero.txt %m7% %m8% v(xcore.x)

* five amplitudes at 2.4 GHz, last 50 ns kept
foreach a 0.02 0.0356 0.0632 0.1125 0.2
  let ipk = $a * 7.5e-4
  alterparam ipk=$&ipk
  reset
  save v(xcore.x) v(xcore.y) v(dcout) v(agnd) i(vdd) v(%g7%) v(%g8%) %c2:save% %gm:save% %gmp:save%
  save %m7:save% %m8:save%
  tran 10p 150n 100n 10p
  let injected = $a * 7.5e-4 * sin(2 * pi * 2.4e9 * time)
  wrdata path-{$a}.txt %c2% injected %m7% %m8% v(xcore.x) v(xcore.y) v(dcout)-v(agnd) i(vdd) v(%g7%) v(%g8%)
end

* bottom and top at 240 MHz
alterparam freq=240meg
foreach a 0.02 0.2
  let ipk = $a * 7.5e-4
  alterparam ipk=$&ipk
  reset
  save v(xcore.x) v(xcore.y) v(dcout) v(agnd) i(vdd) v(%g7%) v(%g8%) %c2:save% %gm:save% %gmp:save%
  save %m7:save% %m8:save%
  tran 100p 300n 130n 100p
  let injected = $a * 7.5e-4 * sin(2 * pi * 2.4e8 * time)
  wrdata quasi-{$a}.txt %c2% injected %m7% %m8% v(xcore.x) v(xcore.y) v(dcout)-v(agnd) i(vdd) v(%g7%) v(%g8%)
end
.endc
.end
