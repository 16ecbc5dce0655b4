* KUTAL optable: the core's operating point and the reference (nref, its voltage across R0), for
* the datasheet (schematic, device probes)
.include ../spice/kutal_core.sp
.include ../spice/kutal_bias.sp
.include ../spice/kutal_cmfb.sp
.include ../spice/kutal_lna.sp
.include fixture.sp
.param vdd=1.2
Vdd vdd 0 {vdd}
Vemf emf 0 dc 0
Xlna inp inn outp outn trim2 trim1 trim0 vdd 0 kutal_lna
.control
op
let i1_ma = 1e3 * abs(@n.xlna.xloop.xcore.xcg.xm1p.nsg13_lv_pmos[ids])
let i2_ma = 1e3 * @n.xlna.xloop.xcore.xsum.xm2p.nsg13_lv_nmos[ids]
let i3_ma = 1e3 * @n.xlna.xloop.xcore.xsum.xm3p.nsg13_lv_nmos[ids]
let ip_ma = 1e3 * abs(@n.xlna.xloop.xcore.xsum.xmpp.nsg13_lv_pmos[ids])
let idd_ma = -1e3 * i(vdd)
let gm1_ms = 1e3 * @n.xlna.xloop.xcore.xcg.xm1p.nsg13_lv_pmos[gm]
let gmb1_ms = 1e3 * @n.xlna.xloop.xcore.xcg.xm1p.nsg13_lv_pmos[gmb]
let gm2_ms = 1e3 * @n.xlna.xloop.xcore.xsum.xm2p.nsg13_lv_nmos[gm]
let gm3_ms = 1e3 * @n.xlna.xloop.xcore.xsum.xm3p.nsg13_lv_nmos[gm]
let m1_vsd_v = v(inp) - v(xlna.xloop.xcore.xcg.xp)
let m1_vdsat_v = abs(@n.xlna.xloop.xcore.xcg.xm1p.nsg13_lv_pmos[vdss])
let m1c_vsd_v = v(xlna.xloop.xcore.xcg.xp) - v(xlna.xloop.xcore.dp)
let m1c_vdsat_v = abs(@n.xlna.xloop.xcore.xcg.xm1cp.nsg13_lv_pmos[vdss])
let mp_vsd_v = v(xlna.xloop.xcore.xsum.sp) - v(outp)
let mp_vdsat_v = abs(@n.xlna.xloop.xcore.xsum.xmpp.nsg13_lv_pmos[vdss])
let fbb_v = v(inp) - v(xlna.xloop.xcore.wp)
let vg_v = v(xlna.xloop.vg)
let vcas_v = v(xlna.xloop.vcas)
let vb2_v = v(xlna.xloop.vb2)
let vb3_v = v(xlna.xloop.vb3)
let dp_v = v(xlna.xloop.xcore.dp)
let vcmref_v = v(xlna.xloop.xsup.vcmref)
let ctr_v = v(xlna.xloop.xsup.ctr)
let vcp_v = v(xlna.vcp)
let nref_mv = 1e3 * v(xlna.xloop.xsup.xbias.nref)

* the bias block's own supply: what vdd gives less M1 (through the chokes), Mp and the CM amplifier
let i_m1 = abs(@n.xlna.xloop.xcore.xcg.xm1p.nsg13_lv_pmos[ids]) + abs(@n.xlna.xloop.xcore.xcg.xm1n.nsg13_lv_pmos[ids])
let i_mp = abs(@n.xlna.xloop.xcore.xsum.xmpp.nsg13_lv_pmos[ids]) + abs(@n.xlna.xloop.xcore.xsum.xmpn.nsg13_lv_pmos[ids])
let i_cm = abs(@n.xlna.xloop.xsup.xcmfb.xmpb.nsg13_lv_pmos[ids]) + abs(@n.xlna.xloop.xsup.xcmfb.xmt.nsg13_lv_pmos[ids]) + abs(@n.xlna.xloop.xsup.xcmfb.xm7.nsg13_lv_pmos[ids])
let icm_ua = 1e6 * i_cm
let ibias_ua = 1e6 * (-i(vdd) - i_m1 - i_mp - i_cm)
print i1_ma i2_ma i3_ma ip_ma idd_ma gm1_ms gmb1_ms gm2_ms gm3_ms m1_vsd_v m1_vdsat_v m1c_vsd_v m1c_vdsat_v mp_vsd_v mp_vdsat_v fbb_v vg_v vcas_v vb2_v vb3_v dp_v vcmref_v ctr_v vcp_v nref_mv icm_ua ibias_ua
.endc
.end
