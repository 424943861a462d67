coord_bias tracking of M1n's transconductance and of Iq

* bias and ground buffer on their own supply, consumers on the main one
vdd vdd 0 {vdd}
vbias_supply vdd_bias 0 {vdd}
xbias vdd_bias 0 vgn icn icp isrv iq iamp iag vref coord_bias

* consumer diodes, each behind a 0 V ammeter
vicn icn icn_in 0
xcn icn_in icn_in cn_src 0 sg13_lv_nmos w=0.5u l=0.13u
xrcn cn_src 0 0 rppd w=0.5u l=192u
vicp icp_in icp 0
xcp icp_in icp_in vdd vdd sg13_lv_pmos w=0.5u l=2u
visrv isrv isrv_in 0
xsrv isrv_in isrv_in 0 0 sg13_lv_nmos w=1u l=2u
viq iq iq_in 0
xqn iq_in iq_in q_mid 0 sg13_lv_nmos w=7u l=0.35u ng=2
xqp q_mid 0 0 q_mid sg13_lv_pmos w=6u l=0.13u ng=2
viamp iamp iamp_in 0
xamp iamp_in iamp_in 0 0 sg13_lv_nmos w=0.5u l=0.13u

* ground buffer at zero load
vref vref_src 0 0.45
rref vref_src vref 1k
xagnd vdd_bias 0 vref agnd agnd iag coord_agnd

* M1n with Rsn, gate from vgn through the divider resistor
* The drain is held at 0.4 V, near its level under the cascode, because DIBL at 0.13 um
* moves the current by several percent between 0.4 V and VDD.
xrgate vgn gate_dc 0 rhigh w=0.5u l=36.8u
vgate gate gate_dc dc 0 ac 1
vdrain drain_level drain 0
vdrain_level drain_level 0 0.4
xm1 drain gate src 0 sg13_lv_nmos w=20u l=0.13u ng=8
xrs src 0 0 rppd w=4u l=9u

.control
save all @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[ids] @n.xbias.xmrep.nsg13_lv_nmos[ids] @n.xbias.xmn1.nsg13_lv_nmos[ids]
op

* M1n at the gate voltage from vgn
let id_m1_ua = @n.xm1.nsg13_lv_nmos[ids] * 1e6
let gm_m1_ms = @n.xm1.nsg13_lv_nmos[gm] * 1e3
let rs_ohm = v(src) / @n.xm1.nsg13_lv_nmos[ids]
let gm_rs = @n.xm1.nsg13_lv_nmos[gm] * rs_ohm
let vgn_v = v(vgn)
let replica_ua = @n.xbias.xmrep.nsg13_lv_nmos[ids] * 1e6
print id_m1_ua gm_m1_ms rs_ohm gm_rs vgn_v replica_ua

* outputs, reference and supply
let reference_ua = @n.xbias.xmn1.nsg13_lv_nmos[ids] * 1e6
let iq_ua = i(viq) * 1e6
let icn_ua = i(vicn) * 1e6
let icp_ua = i(vicp) * 1e6
let isrv_ua = i(visrv) * 1e6
let iamp_ua = i(viamp) * 1e6
let overhead_ua = -i(vbias_supply) * 1e6 + icp_ua
let overhead_without_iq_ua = overhead_ua - iq_ua
let agnd_error_mv = (v(agnd) - 0.45) * 1000
print reference_ua iq_ua icn_ua icp_ua isrv_ua iamp_ua overhead_ua overhead_without_iq_ua agnd_error_mv

* transconductance of the degenerated stage, body effect included
ac lin 1 1k 1k
let gm_stage_ms = real(i(vdrain)) * 1e3
let gm_stage_rs = gm_stage_ms * 1e-3 * op1.rs_ohm
print gm_stage_ms gm_stage_rs

* Iq again with the consumer chain 0.2 V lower, as the rectifier's larger bias devices will be
alter viq dc = -0.2
op
let iq_low_chain_ua = i(viq) * 1e6
let iq_pin_v = v(iq)
print iq_low_chain_ua iq_pin_v
.endc
.end
