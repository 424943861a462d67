Coord X amplifier local loop, zero input and peak-current bias

* supply, bias and ground
vdd vdd 0 {vdd}
xbias vdd 0 vgn icn icp isrv iq iamp iag vref coord_bias
vrefsrc refsrc 0 0.45
rref refsrc vref 1k
xagnd iag 0 0 rppd w=0.5u l=5u
vagnd agnd 0 0.45

* transconductor with its gate held at the bias, so Y loads X through C2
xgm vgn y x icn icp isrv vdd 0 coord_gm

* rectifier with its loop opened between the amplifier output and the pair's coupling caps
xrectifier x a iq iamp vdd 0 ampout ampload g7return g8return coord_rectifier_open
vprobe ampout ampload dc 0 ac 1
iprobe 0 ampout dc 0 ac 0

* wiring of the drawn core
* wire loads

* filter and next stage
xfilter a dcout agnd 0 coord_ivfilter
cnext dcout 0 0.5p
rnext dcout agnd 1meg

* DC current into X stands for the signal peak
ix 0 x dc 0

* Shift the conducting device's gate, within 1.5 V, so that X stays at its zero-input level as it does at the carrier peak.
* The shift passes a 0.16 uHz low-pass, so it holds the bias and is absent from the loop.
vxref xref 0 dc 0.5
vgain7 gain7 0 dc 0
vgain8 gain8 0 dc 0
bshift7 shift7 0 v = max(-1.5, min(1.5, v(gain7) * (v(xref) - v(x))))
bshift8 shift8 0 v = max(-1.5, min(1.5, v(gain8) * (v(xref) - v(x))))
rhold7 shift7 held7 1meg
chold7 held7 0 1
rhold8 shift8 held8 1meg
chold8 held8 0 1
bg7 g7return 0 v = v(iq) + v(held7)
bg8 g8return 0 v = v(held8)

.control
* Each case writes the probe node and current under voltage and then current injection.
op
let xzero = v(x)
alter vxref dc=$&xzero

foreach case 0 150u -150u 200u -200u
  alter ix dc=$case
  alter vgain7 dc=0
  alter vgain8 dc=0
  if $case > 0
    alter vgain8 dc=1000
  end
  if $case < 0
    alter vgain7 dc=1000
  end
  op
  wrdata bias_{$case}.dat v(x) v(xrectifier.g7) v(xrectifier.g8)
  alter @vprobe[acmag]=1
  alter @iprobe[acmag]=0
  ac dec 40 1meg 100g
  wrdata voltage_{$case}.dat v(ampout) i(vprobe)
  alter @vprobe[acmag]=0
  alter @iprobe[acmag]=1
  ac dec 40 1meg 100g
  wrdata current_{$case}.dat v(ampout) i(vprobe)
end
.endc
.end
