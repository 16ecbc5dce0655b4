* KUTAL bias_nodes: least and greatest voltage of every internal node of kutal_bias through a supply ramp of {tramp}
* The whole LNA sits on the bench fixture, as in the start-up deck. A node must stay within -0.1 V
* and vdd + 0.1 V over the run; node_low_v and node_high_v are the worst of all nodes against those
* two bounds (negative when every node keeps inside).
.include ../spice/kutal_core.sp
.include ../spice/kutal_bias.sp
.include ../spice/kutal_cmfb.sp
.include ../spice/kutal_lna.sp
.include fixture.sp
.param vdd=1.2
.param tramp=1e-7
.csparam tramp={tramp}
Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vemf emf 0 dc 0
Xlna inp inn outp outn trim2 trim1 trim0 vdd 0 kutal_lna
.control
set nodes = ( vn np rs r4a r4b r4c t1 r2a t0 nref ns xr q yg vr sp sv ka ks wd wa wg wx t cd dd vc vb2r d2r f2 x2 vb3r d3r f3 x3 )
set saved = ( v(vdd) )
foreach n $nodes
  set saved = ( $saved v(xlna.xloop.xsup.xbias.$n) )
end
save $saved
let t_end = tramp + 2e-6

* 1 ns steps, so that a glitch of a few ns on the ramp is seen
tran 1n $&t_end 0 1n uic

* each node
meas tran vn_min_v min v(xlna.xloop.xsup.xbias.vn)
meas tran vn_max_v max v(xlna.xloop.xsup.xbias.vn)
meas tran np_min_v min v(xlna.xloop.xsup.xbias.np)
meas tran np_max_v max v(xlna.xloop.xsup.xbias.np)
meas tran rs_min_v min v(xlna.xloop.xsup.xbias.rs)
meas tran rs_max_v max v(xlna.xloop.xsup.xbias.rs)
meas tran r4a_min_v min v(xlna.xloop.xsup.xbias.r4a)
meas tran r4a_max_v max v(xlna.xloop.xsup.xbias.r4a)
meas tran r4b_min_v min v(xlna.xloop.xsup.xbias.r4b)
meas tran r4b_max_v max v(xlna.xloop.xsup.xbias.r4b)
meas tran r4c_min_v min v(xlna.xloop.xsup.xbias.r4c)
meas tran r4c_max_v max v(xlna.xloop.xsup.xbias.r4c)
meas tran t1_min_v min v(xlna.xloop.xsup.xbias.t1)
meas tran t1_max_v max v(xlna.xloop.xsup.xbias.t1)
meas tran r2a_min_v min v(xlna.xloop.xsup.xbias.r2a)
meas tran r2a_max_v max v(xlna.xloop.xsup.xbias.r2a)
meas tran t0_min_v min v(xlna.xloop.xsup.xbias.t0)
meas tran t0_max_v max v(xlna.xloop.xsup.xbias.t0)
meas tran nref_min_v min v(xlna.xloop.xsup.xbias.nref)
meas tran nref_max_v max v(xlna.xloop.xsup.xbias.nref)
meas tran ns_min_v min v(xlna.xloop.xsup.xbias.ns)
meas tran ns_max_v max v(xlna.xloop.xsup.xbias.ns)
meas tran xr_min_v min v(xlna.xloop.xsup.xbias.xr)
meas tran xr_max_v max v(xlna.xloop.xsup.xbias.xr)
meas tran q_min_v min v(xlna.xloop.xsup.xbias.q)
meas tran q_max_v max v(xlna.xloop.xsup.xbias.q)
meas tran yg_min_v min v(xlna.xloop.xsup.xbias.yg)
meas tran yg_max_v max v(xlna.xloop.xsup.xbias.yg)
meas tran wd_min_v min v(xlna.xloop.xsup.xbias.wd)
meas tran wd_max_v max v(xlna.xloop.xsup.xbias.wd)
meas tran wa_min_v min v(xlna.xloop.xsup.xbias.wa)
meas tran wa_max_v max v(xlna.xloop.xsup.xbias.wa)
meas tran wg_min_v min v(xlna.xloop.xsup.xbias.wg)
meas tran wg_max_v max v(xlna.xloop.xsup.xbias.wg)
meas tran wx_min_v min v(xlna.xloop.xsup.xbias.wx)
meas tran wx_max_v max v(xlna.xloop.xsup.xbias.wx)
meas tran dd_min_v min v(xlna.xloop.xsup.xbias.dd)
meas tran dd_max_v max v(xlna.xloop.xsup.xbias.dd)
meas tran vc_min_v min v(xlna.xloop.xsup.xbias.vc)
meas tran vc_max_v max v(xlna.xloop.xsup.xbias.vc)
meas tran vb2r_min_v min v(xlna.xloop.xsup.xbias.vb2r)
meas tran vb2r_max_v max v(xlna.xloop.xsup.xbias.vb2r)
meas tran d2r_min_v min v(xlna.xloop.xsup.xbias.d2r)
meas tran d2r_max_v max v(xlna.xloop.xsup.xbias.d2r)
meas tran f2_min_v min v(xlna.xloop.xsup.xbias.f2)
meas tran f2_max_v max v(xlna.xloop.xsup.xbias.f2)
meas tran x2_min_v min v(xlna.xloop.xsup.xbias.x2)
meas tran x2_max_v max v(xlna.xloop.xsup.xbias.x2)
meas tran vb3r_min_v min v(xlna.xloop.xsup.xbias.vb3r)
meas tran vb3r_max_v max v(xlna.xloop.xsup.xbias.vb3r)
meas tran d3r_min_v min v(xlna.xloop.xsup.xbias.d3r)
meas tran d3r_max_v max v(xlna.xloop.xsup.xbias.d3r)
meas tran f3_min_v min v(xlna.xloop.xsup.xbias.f3)
meas tran f3_max_v max v(xlna.xloop.xsup.xbias.f3)
meas tran x3_min_v min v(xlna.xloop.xsup.xbias.x3)
meas tran x3_max_v max v(xlna.xloop.xsup.xbias.x3)
meas tran vr_min_v min v(xlna.xloop.xsup.xbias.vr)
meas tran vr_max_v max v(xlna.xloop.xsup.xbias.vr)
meas tran sp_min_v min v(xlna.xloop.xsup.xbias.sp)
meas tran sp_max_v max v(xlna.xloop.xsup.xbias.sp)
meas tran sv_min_v min v(xlna.xloop.xsup.xbias.sv)
meas tran sv_max_v max v(xlna.xloop.xsup.xbias.sv)
meas tran ka_min_v min v(xlna.xloop.xsup.xbias.ka)
meas tran ka_max_v max v(xlna.xloop.xsup.xbias.ka)
meas tran ks_min_v min v(xlna.xloop.xsup.xbias.ks)
meas tran ks_max_v max v(xlna.xloop.xsup.xbias.ks)
meas tran t_min_v min v(xlna.xloop.xsup.xbias.t)
meas tran t_max_v max v(xlna.xloop.xsup.xbias.t)
meas tran cd_min_v min v(xlna.xloop.xsup.xbias.cd)
meas tran cd_max_v max v(xlna.xloop.xsup.xbias.cd)

* worst of all nodes against -0.1 V and vdd + 0.1 V
let vdd_end = v(vdd)[length(v(vdd)) - 1]
let node_low_v = -1
let node_high_v = -1
foreach n $nodes
  let node_low_v = max(node_low_v, -0.1 - vecmin(v(xlna.xloop.xsup.xbias.$n)))
  let node_high_v = max(node_high_v, vecmax(v(xlna.xloop.xsup.xbias.$n)) - vdd_end - 0.1)
end
print node_low_v node_high_v
.endc
.end
