* KUTAL startup: bias currents 2 us after a supply ramp of {tramp}, against their final values
* The core is built here from the kutal_cg and kutal_sum schematics, since no net separates the
* currents of M2 and M3; every other bench takes the core from kutal_core.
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
Xcg  inp inn dp dn wp wn vg vw vcas vdd 0 kutal_cg
Xsum inp inn dp dn outp outn lp ln vb2 vb3 vcp vdd 0 kutal_sum
Xsup inp inn lp ln vg vw vcas vb2 vb3 vcp trim2 trim1 trim0 vdd 0 kutal_support
.control
set probes = ( v(xsup.xbias.nref) @n.xcg.xm1p.nsg13_lv_pmos[ids] @n.xcg.xm1n.nsg13_lv_pmos[ids] @n.xsum.xm2p.nsg13_lv_nmos[ids] @n.xsum.xm2n.nsg13_lv_nmos[ids] @n.xsum.xm3p.nsg13_lv_nmos[ids] @n.xsum.xm3n.nsg13_lv_nmos[ids] @n.xsum.xmpp.nsg13_lv_pmos[ids] @n.xsum.xmpn.nsg13_lv_pmos[ids] i(vdd) )
save $probes

* operating point at the full supply: the running state
op
let idd_op = -i(vdd)
let op_x = vector(10)
let k = 0
foreach x $probes
  let op_x[k] = $x
  let k = k + 1
end
setplot const
let op_x = op1.op_x
let idd_op = op1.idd_op
let t_2 = tramp + 2e-6
let t_20 = tramp + 20e-6

* ramp from rest on a 10 ns grid, so that tramp + 2 us and tramp + 20 us are exact indices
tran 10n $&t_20 0 10n uic
linearize
write startup.raw v(xsup.xbias.nref) i(vdd)
let n2 = floor(const.t_2 / 1e-8 + 0.5)
let n20 = floor(const.t_20 / 1e-8 + 0.5)
let err = 0 * const.op_x
let dev = 0 * const.op_x
let k = 0
echo "probe: error at tramp + 2 us, and final against .op, both in %"
foreach x $probes
  let w = $x
  let err[k] = 100 * abs(w[n2] / w[n20] - 1)
  let dev[k] = 100 * abs(w[n20] / const.op_x[k] - 1)
  let e = err[k]
  let d = dev[k]
  echo "$x $&e $&d"
  let k = k + 1
end

* no figure from a bias that did not start or did not come back to its operating point
if const.idd_op < 1e-3
  echo "no figure: the operating point draws less than 1 mA, so the bias did not start there"
else
  if vecmax(dev) > 2
    echo "no figure: a current at tramp + 20 us is more than 2% from its .op value"
  else
    let settle_err_pct = vecmax(err)
    print settle_err_pct
  end
end
.endc
.end
