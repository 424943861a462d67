Saturation voltage floor of the kit's short-channel devices
* One NMOS and one PMOS of 10/0.13 um in deep weak inversion at 0.3 V across. PSP's vdss
* sets the headroom table's margins, and in weak inversion it no longer falls with the current.
vdd vdd 0 {vdd}
vdn dn 0 0.3
vdp dp 0 {vdd - 0.3}
vgn gn 0 0.15
vgp gp 0 {vdd - 0.15}
xn dn gn 0 0 sg13_lv_nmos w=10u l=0.13u ng=4
xp dp gp vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4

.control
op
let nmos_vdss_mv = @n.xn.nsg13_lv_nmos[vdss] * 1e3
let pmos_vdss_mv = @n.xp.nsg13_lv_pmos[vdss] * 1e3
let nmos_na = @n.xn.nsg13_lv_nmos[ids] * 1e9
let pmos_na = @n.xp.nsg13_lv_pmos[ids] * 1e9
print nmos_vdss_mv pmos_vdss_mv nmos_na pmos_na

* halve the gate drive, to show the floor
alter vgn dc=0.075
let gate_p = v(vdd) - 0.075
alter vgp dc=$&gate_p
op
let nmos_vdss_half_mv = @n.xn.nsg13_lv_nmos[vdss] * 1e3
let pmos_vdss_half_mv = @n.xp.nsg13_lv_pmos[vdss] * 1e3
print nmos_vdss_half_mv pmos_vdss_half_mv

* sweep the NMOS drain, to show the floor is flat in VDS
alter vgn dc=0.15
save @n.xn.nsg13_lv_nmos[vdss]
dc vdn 0.05 0.6 0.05
let floor = @n.xn.nsg13_lv_nmos[vdss] * 1e3
let nmos_vdss_span_mv = vecmax(floor) - vecmin(floor)
let sweep_points = length(floor)
print nmos_vdss_span_mv sweep_points
.endc
.end
