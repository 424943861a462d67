* coord_rectifier: regulated class-AB full-wave rectifier
.subckt coord_rectifier x a iq iamp vdd vss

* pair bias chain tied to ground, X sits at VSG8
* M10 and M11 are 2 x 2 series-parallel copies of M7 and M8. W/L is the pair's, the area is four times it, and
* the lower half runs at low VDS, so the pair carries about 1.2 x iq at tt.
* M11 sits in wells tied to its sources and M8 in a well on b, the chain's copy of X, so only M7 and M10 keep
* a body effect and the chain needs 0.96 V at slow, which leaves the Iq source its 100 mV.
xm10a iq iq b10 vss sg13_lv_nmos w=7u l=0.35u ng=2
xm10b iq iq b10 vss sg13_lv_nmos w=7u l=0.35u ng=2
xm10c b10 iq b vss sg13_lv_nmos w=7u l=0.35u ng=2
xm10d b10 iq b vss sg13_lv_nmos w=7u l=0.35u ng=2
xm11a b11 vss b b sg13_lv_pmos w=6u l=0.13u ng=2
xm11b b11 vss b b sg13_lv_pmos w=6u l=0.13u ng=2
xm11c vss vss b11 b11 sg13_lv_pmos w=6u l=0.13u ng=2
xm11d vss vss b11 b11 sg13_lv_pmos w=6u l=0.13u ng=2

* class-AB pair on X, gates AC-coupled from the amplifier
* The longer M7 runs at a lower VGS (reverse short-channel effect) and less DIBL, so the pair current
* holds within 1.47 of tt at slow. Its larger gate takes a 100 fF coupler to keep the gate gain.
xm7 d6 g7 x vss sg13_lv_nmos w=7u l=0.35u ng=2          ; W/L of 20 for 150 uA peak, about 70 mV less VGS at slow than at 0.2 um
xm8 d13 g8 x b sg13_lv_pmos w=6u l=0.13u ng=2           ; own well on the chain's copy of X, a wider pair loads the amplifier more than it saves at X
xcb b vss cap_cmim w=11.6u l=11.6u                      ; 200 fF holds M8's well at AC ground, so the well's capacitance stays off X
xrg7 iq g7 vss rhigh w=0.5u l=18.035u b=1                     ; 100 kOhm, short to keep its body off the gate
xrg8 vss g8 vss rhigh w=0.5u l=18.035u b=1
xcc7 ampout g7 cap_cmim w=8.2u l=8.2u                   ; 100 fF, about 5 x the longer M7 gate
xcc8 ampout g8 cap_cmim w=5.8u l=5.8u

* inverting amplifier from X, NMOS and PMOS halves share one 108 uA branch
xmar iamp iamp vss vss sg13_lv_nmos w=0.39u l=0.13u      ; Ma runs near 18 x iamp with its higher VDS
xrai iamp ampin vss rhigh w=0.5u l=18.035u b=1                ; 100 kOhm
xcai x ampin cap_cmim w=11.6u l=11.6u                   ; 200 fF, about 8 x the Ma gate
xma ampout ampin vss vss sg13_lv_nmos w=4.8u l=0.13u ng=2  ; more current at Ma's density, gain 2.6 at 2.8 GHz at slow, the supply row sets the top
xmb ampout ampinp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xcaip x ampinp cap_cmim w=8u l=8u                       ; 96 fF, 10 x the Mb gate

* Mb is a diode below about 16 MHz, so the output sits at VDD - VSGb with no replica of its own.
xrbp ampout ampinp vss rhigh w=0.5u l=18.035u b=1

* straight half, M6 four units to one
xm6a d6 d6 vdd vdd sg13_lv_pmos w=40u l=1u ng=8         ; wide for VDS7 at the 200 uA peak, slow corner
xm6b d6 d6 vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xm6c d6 d6 vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xm6d d6 d6 vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xm12 a d6 vdd vdd sg13_lv_pmos w=40u l=1u ng=8

* inverted half, M13 four units to one, then M15 to M16 one to one
xm13a d13 d13 vss vss sg13_lv_nmos w=10u l=1u ng=2      ; wide for VSD8 at the 200 uA peak
xm13b d13 d13 vss vss sg13_lv_nmos w=10u l=1u ng=2
xm13c d13 d13 vss vss sg13_lv_nmos w=10u l=1u ng=2
xm13d d13 d13 vss vss sg13_lv_nmos w=10u l=1u ng=2
xm14 d15 d13 vss vss sg13_lv_nmos w=10u l=1u ng=2
xm15 d15 d15 vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xm16 a d15 vdd vdd sg13_lv_pmos w=20u l=1u ng=4
.ends coord_rectifier
