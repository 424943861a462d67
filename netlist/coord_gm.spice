* coord_gm: degenerated transconductor with servoed load
.subckt coord_gm gate y x icn icp isrv vdd vss

* input device and degeneration, Gm near 1 mS at 200 uA
xm1 mid gate src vss sg13_lv_nmos w=20u l=0.13u ng=8    ; gm/ID about 12, gate load stays near 17 fF
xrs src vss vss rppd w=4u l=9u                         ; 583 Ohm, 1 + gm Rs near 2.4
xm2 y icn mid vss sg13_lv_nmos w=6u l=0.13u ng=2       ; narrow cascode keeps Y light

* cascode bias, M2 source near 0.5 V so M1 keeps its VDS at the peak
xm2r icn icn cas_bottom vss sg13_lv_nmos w=0.15u l=0.13u  ; 1/40 of M2
xcbc icn vss cap_cmim w=25.8u l=25.8u         ; 1 pF AC ground for the cascode gate
xrc cas_bottom vss vss rppd w=0.5u l=192u              ; 100 kOhm, tracks the bias current

* main load, 180 uA mirrored from a replica branch
xm1l load_ref gate srcl vss sg13_lv_nmos w=0.5u l=0.13u
xrsl srcl vss vss rppd w=0.5u l=44.8u
xmlr load_ref load_ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; short, so the load array adds little to Y
xcbl load_ref vdd cap_cmim w=25.8u l=25.8u     ; 1 pF holds the load gates still, else Cgd feeds Y back as a 3.5 kOhm loss
xmload1 y load_ref vdd vdd sg13_lv_pmos w=4.2u l=0.13u   ; four slices near 180 uA
xmload2 y load_ref vdd vdd sg13_lv_pmos w=4.2u l=0.13u
xmload3 y load_ref vdd vdd sg13_lv_pmos w=4.2u l=0.13u
xmload4 y load_ref vdd vdd sg13_lv_pmos w=4.2u l=0.13u

* servo trim source, about 20 uA of a 50 uA range
xmtrim y servo vdd vdd sg13_lv_pmos w=3u l=0.5u          ; low gm keeps the servo loop slow

* servo bias, isrv diode, reference sink and tail
xms0 isrv isrv vss vss sg13_lv_nmos w=1u l=2u
xms1 yref isrv vss vss sg13_lv_nmos w=0.5u l=2u          ; 2.5 uA
xms2 tail isrv vss vss sg13_lv_nmos w=0.5u l=2u          ; 2.5 uA
xrref vdd yref vss rppd w=0.5u l=234u                  ; 120 kOhm, Y target VDD - 0.3 V

* servo amplifier, Y on the diode side so the loop is negative
xrf y yf vss rhigh w=0.5u l=73.5u                      ; 200 kOhm keeps the carrier off the servo input
xms3 diode yf tail vss sg13_lv_nmos w=1u l=1u
xms4 servo yref tail vss sg13_lv_nmos w=1u l=1u
xms5 diode diode vdd vdd sg13_lv_pmos w=1u l=1u
xms6 servo diode vdd vdd sg13_lv_pmos w=1u l=1u
xcg servo vdd cap_cmim w=40u l=40u                     ; 2.4 pF dominant pole, well below the Y pole

* coupling to the rectifier node
xc2 y x cap_cmim w=18.3u l=18.3u                       ; 0.5 pF

* PMOS cascode bias sink, unused by this load
xmicp icp icp vdd vdd sg13_lv_pmos w=0.5u l=2u
.ends coord_gm
