* coord_rectifier: regulated class-AB full-wave rectifier
.subckt coord_rectifier x a iq iamp vdd vss

* pair bias chain tied to ground, X sits at VSG8 at Iq of 5 uA
xm10 iq iq b vss sg13_lv_nmos w=2u l=0.2u          ; replica of M7, L above minimum lowers the chain
xm11 b vss vss vdd sg13_lv_pmos w=3u l=0.13u            ; replica of M8

* class-AB pair on X, gates AC-coupled from the amplifier
xm7 d6 g7 x vss sg13_lv_nmos w=2u l=0.2u
xm8 d13 g8 x vdd sg13_lv_pmos w=3u l=0.13u
xrg7 iq g7 vss rhigh w=0.5u l=36.8u                    ; 100 kOhm, short to keep its body off the gate
xrg8 vss g8 vss rhigh w=0.5u l=36.8u
xcc7 ampout g7 cap_cmim w=5.8u l=5.8u                   ; 50 fF, 10 x the pair gate
xcc8 ampout g8 cap_cmim w=5.8u l=5.8u

* inverting amplifier from X, 80 uA
xmar iamp iamp vss vss sg13_lv_nmos w=0.5u l=0.13u        ; 1/16 of Ma at 5 uA
xrai iamp ampin vss rhigh w=0.5u l=36.8u                ; 100 kOhm
xcai x ampin cap_cmim w=11.6u l=11.6u                   ; 200 fF, 10 x the amplifier input
xma ampout ampin vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ; gm near 1 mS
xra vdd ampout vss rppd w=1u l=28.8u                    ; 7.5 kOhm, output near 0.6 V

* straight half, M6 four units to two
xm6a d6 d6 vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xm6b d6 d6 vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xm6c d6 d6 vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xm6d d6 d6 vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xm12a a d6 vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xm12b a d6 vdd vdd sg13_lv_pmos w=10u l=1u ng=2

* inverted half, M13 four units to two, then M15 to M16 one to one
xm13a d13 d13 vss vss sg13_lv_nmos w=5u l=1u
xm13b d13 d13 vss vss sg13_lv_nmos w=5u l=1u
xm13c d13 d13 vss vss sg13_lv_nmos w=5u l=1u
xm13d d13 d13 vss vss sg13_lv_nmos w=5u l=1u
xm14a d15 d13 vss vss sg13_lv_nmos w=5u l=1u
xm14b d15 d13 vss vss sg13_lv_nmos w=5u l=1u
xm15a d15 d15 vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xm15b d15 d15 vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xm16a a d15 vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xm16b a d15 vdd vdd sg13_lv_pmos w=10u l=1u ng=2
.ends coord_rectifier
