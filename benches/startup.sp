coord_bias start-up from a VDD ramp and from a held dead state, against a forced start

* consumer loads, each behind a 0 V ammeter
.subckt bias_loads vgn icn icp isrv iq iamp iag vdd vss
vicn icn icn_in 0
xcn icn_in icn_in cn_src vss sg13_lv_nmos w=0.5u l=0.13u
xrcn cn_src vss vss rppd w=0.5u l=192u
vicp icp_in icp 0
xcp icp_in icp_in vdd vdd sg13_lv_pmos w=0.5u l=2u
visrv isrv isrv_in 0
xsrv isrv_in isrv_in vss vss sg13_lv_nmos w=1u l=2u
viq iq iq_in 0
xqn iq_in iq_in q_mid vss sg13_lv_nmos w=2u l=0.13u
xqp q_mid vss vss vdd sg13_lv_pmos w=2u l=0.13u
viamp iamp iamp_in 0
xamp iamp_in iamp_in vss vss sg13_lv_nmos w=0.5u l=0.13u
viag iag iag_in 0
xag iag_in iag_in vss vss sg13_lv_nmos w=2u l=2u
xrgate vgn gate vss rhigh w=0.5u l=36.8u
xm1n vdd gate m1_src vss sg13_lv_nmos w=20u l=0.13u ng=8
xrsn m1_src vss vss rppd w=4u l=9u
.ends bias_loads

* reference from its 1 kOhm source, present before the supply
vref_source vref_src 0 0.45
rref vref_src vref 1k

* ramped supply
vramp vdd_ramp 0 pwl(0 0 {ramp} {vdd})
xramp vdd_ramp 0 vgn_r icn_r icp_r isrv_r iq_r iamp_r iag_r vref coord_bias
xloads_r vgn_r icn_r icp_r isrv_r iq_r iamp_r iag_r vdd_ramp 0 bias_loads

* forced start, loop gates held near the running state for the operating point
vforce vdd_force 0 {vdd}
xforce vdd_force 0 vgn_f icn_f icp_f isrv_f iq_f iamp_f iag_f vref coord_bias
xloads_f vgn_f icn_f icp_f isrv_f iq_f iamp_f iag_f vdd_force 0 bias_loads
.ic v(xforce.vn)=0.22 v(xforce.vp)=0.77 v(vgn_f)=0.67 v(xforce.nrep)=0.53

* held start, loops kept at zero current until the ramp ends
* Switches hold the loop nodes, because .ic at the zero-current point fails the operating point at slow
* and ngspice then starts from the running state. Their off state adds at most about 1 fA to a node.
xhold vdd_ramp 0 vgn_h icn_h icp_h isrv_h iq_h iamp_h iag_h vref coord_bias
xloads_h vgn_h icn_h icp_h isrv_h iq_h iamp_h iag_h vdd_ramp 0 bias_loads
vhold hold 0 pwl(0 1 {ramp} 1 {ramp + 10n} 0)
shold_vn xhold.vn 0 hold 0 hold_switch
shold_vp xhold.vp vdd_ramp hold 0 hold_switch
shold_vgn vgn_h 0 hold 0 hold_switch
shold_nrep xhold.nrep vdd_ramp hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.2 ron=1 roff=1e15

* Raise the DC iteration limit, because with three copies the operating point at slow otherwise
* falls back to a transient one.
.option itl1=1000

.tran {min(ramp / 200, 50n)} {ramp + 10u}

.control
save @n.xramp.xmn1.nsg13_lv_nmos[ids] @n.xramp.xmp1.nsg13_lv_pmos[ids]
save @n.xforce.xmn1.nsg13_lv_nmos[ids] @n.xforce.xmp1.nsg13_lv_pmos[ids]
save @n.xramp.xmrep.nsg13_lv_nmos[ids] @n.xramp.xmsu_rep.nsg13_lv_nmos[ids]
save @n.xforce.xmrep.nsg13_lv_nmos[ids] @n.xforce.xmsu_rep.nsg13_lv_nmos[ids]
save @n.xhold.xmn1.nsg13_lv_nmos[ids] @n.xhold.xmp1.nsg13_lv_pmos[ids]
save @n.xhold.xmrep.nsg13_lv_nmos[ids] @n.xhold.xmsu_rep.nsg13_lv_nmos[ids]
save v(vdd_ramp) i(v.xloads_r.vicn) i(v.xloads_f.vicn) i(v.xloads_r.viq)
run

* reference is the xmn1 diode current, start-up current enters the same node
let iref_r = @n.xramp.xmn1.nsg13_lv_nmos[ids]
let isu_r = iref_r - abs(@n.xramp.xmp1.nsg13_lv_pmos[ids])
let iref_f = @n.xforce.xmn1.nsg13_lv_nmos[ids]
let isu_f = iref_f - abs(@n.xforce.xmp1.nsg13_lv_pmos[ids])
* the replica loop that sets M1n's gate, and its own start-up device
let irep_r = @n.xramp.xmrep.nsg13_lv_nmos[ids]
let isurep_r = @n.xramp.xmsu_rep.nsg13_lv_nmos[ids]
let irep_f = @n.xforce.xmrep.nsg13_lv_nmos[ids]
let isurep_f = @n.xforce.xmsu_rep.nsg13_lv_nmos[ids]
* the held copy's reference and replica loops
let iref_h = @n.xhold.xmn1.nsg13_lv_nmos[ids]
let isu_h = iref_h - abs(@n.xhold.xmp1.nsg13_lv_pmos[ids])
let irep_h = @n.xhold.xmrep.nsg13_lv_nmos[ids]
let isurep_h = @n.xhold.xmsu_rep.nsg13_lv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata startup.dat iref_r isu_r iref_f isu_f v(vdd_ramp) i(v.xloads_r.vicn) i(v.xloads_r.viq) irep_r isurep_r irep_f isurep_f iref_h isu_h irep_h isurep_h
.endc
.end
