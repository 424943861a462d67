* coord_gm: complementary current-reuse transconductor
.subckt coord_gm gate y x icn icp isrv vdd vss
xstage gate y x servo icn icp vdd vss coord_gm_stage
xservo y servo isrv vdd vss coord_gm_servo
.ends coord_gm

* signal stage, both halves in one 200 uA branch
.subckt coord_gm_stage gate y x servo icn icp vdd vss

* NMOS half, Gm near 1 mS
xm1n mid_n gate src_n vss sg13_lv_nmos w=20u l=0.13u ng=8   ; gm/ID about 12, 17 fF on the gate node
* Rsn and Rsp are four 1 um segments each, the width of R3, so that R3 over Rs follows no width error.
xrsna src_n vss vss rppd w=1u l=9u                         ; 596 Ohm for the four, 1 + gm Rs near 2.5
xrsnb src_n vss vss rppd w=1u l=9u
xrsnc src_n vss vss rppd w=1u l=9u
xrsnd src_n vss vss rppd w=1u l=9u
xm2n y icn mid_n vss sg13_lv_nmos w=6u l=0.13u ng=2        ; narrow for Y's capacitance, VDS(sat) near 0.12 V at the peak

* PMOS half, AC-coupled from the gate node
* two halves with opposite plates, so that the gate node and M1p's gate each carry one bottom plate
xcgpa gate pgate cap_cmim w=11.55u l=11.55u                ; 0.2 pF, bottom plate on pgate; 0.4 pF in all, about 10 x the M1p gate
xcgpb pgate gate cap_cmim w=11.55u l=11.55u                ; 0.2 pF, bottom plate on the gate node
xm1p mid_p pgate src_p vdd sg13_lv_pmos w=40u l=0.13u ng=16 ; widest that cin_high allows
xrspa vdd src_p vss rppd w=1u l=9u                         ; matches Rsn
xrspb vdd src_p vss rppd w=1u l=9u
xrspc vdd src_p vss rppd w=1u l=9u
xrspd vdd src_p vss rppd w=1u l=9u
xm2p y icp mid_p vdd sg13_lv_pmos w=8u l=0.13u ng=2          ; narrow for Y's capacitance

* M1p gate DC from the servo
xrgp servo pgate vss rhigh w=0.5u l=18.4u                   ; 50 kOhm, pole with Cgp above the loop crossover

* Miller capacitor of the servo loop
* It splits the Y pole from the servo pole. A grounded capacitor at the servo output
* would need hundreds of pF to keep the crossover below the Y pole.
xcc y servo cap_cmim w=18.3u l=18.3u                       ; 0.5 pF

* NMOS cascode bias
* Long resistors are bent (l a segment, b bends), so that each is drawn and extracted as one device.
xm2nr icn icn cas_n vss sg13_lv_nmos w=0.15u l=0.13u        ; 1/40 of M2n at 5 uA
xrcn cas_n vss vss rppd w=0.5u l=28.1u b=5                         ; 90 kOhm, M1n drain near 0.45 V
xcbn icn vss cap_cmim w=25.8u l=25.8u                      ; 1 pF holds the cascode gate at 2.4 GHz

* PMOS cascode bias
xm2pr icp icp cas_p vdd sg13_lv_pmos w=0.2u l=0.13u         ; 1/40 of M2p at 5 uA
xrcp vdd cas_p vss rppd w=0.5u l=28.1u b=5
xcbp icp vdd cap_cmim w=25.8u l=25.8u

* coupling to the rectifier node
* Two halves with opposite plates, so that Y and X each carry one bottom plate's 2.6 fF.
* At 2.4 GHz 0.4 pF in all is still a far lower impedance than Y's own capacitance, so the share that reaches X barely moves.
xc2a y x cap_cmim w=11.55u l=11.55u                        ; 0.2 pF, bottom plate on X
xc2b x y cap_cmim w=11.55u l=11.55u                        ; 0.2 pF, bottom plate on Y
.ends coord_gm_stage

* Y servo, holds Y at its reference by moving the M1p gate
.subckt coord_gm_servo sense servo isrv vdd vss

* Y reference at 0.52 of VDD
* The NMOS stack has less room than the PMOS one at 1.08 V and 85 C, so Y sits above half.
xrref1 vdd yref vss rppd w=0.5u l=23.165u b=29                     ; 372 kOhm
xrref2 yref vss vss rppd w=0.5u l=23.36u b=31                     ; 400 kOhm, 1.4 uA through both

* tail, mirrored one to one from isrv
xms0 isrv isrv vss vss sg13_lv_nmos w=0.5u l=2u
xms1 tail isrv vss vss sg13_lv_nmos w=0.5u l=2u

* amplifier, Y on the diode side so the loop is negative
xrf sense yf vss rhigh w=0.5u l=18.035u b=1                      ; 100 kOhm hides the pair gate from Y at 2.4 GHz
xms3 diode yf tail vss sg13_lv_nmos w=1u l=2u
xms4 servo yref tail vss sg13_lv_nmos w=1u l=2u
xms5 diode diode vdd vdd sg13_lv_pmos w=1u l=2u
xms6 servo diode vdd vdd sg13_lv_pmos w=1u l=2u
.ends coord_gm_servo
