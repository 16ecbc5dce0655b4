* KUTAL opcheck: the operating point is a converged DC solution
* A transient started from the .op solution, with no signal, must stay where it began; a point
* that only looked solved would drift. The bias nodes, the CG drains and the output common mode are
* compared at 10 us. Only nets of the core's own level are probed, since the extracted core keeps
* no others.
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
set nodes = ( xlna.xloop.vg xlna.xloop.vw xlna.xloop.vcas xlna.xloop.vb2 xlna.xloop.vb3 xlna.vcp xlna.xloop.xsup.ctr xlna.xloop.xcore.dp xlna.xloop.xcore.dn xlna.xloop.xcore.wp xlna.xloop.xcore.wn outp outn )
op
let v_op = vector(14)
let k = 0
foreach x $nodes
  let v_op[k] = v($x)
  let k = k + 1
end
let rw_v = v(xlna.xloop.xcore.wp) - v(xlna.xloop.vw)
let idd_op = -i(vdd)
setplot const
let v_op = op1.v_op
let idd_op = op1.idd_op
echo "voltage across R_w at the .op: $&op1.rw_v V"

tran 10n 10u
let drift = 0 * const.v_op
let k = 0
foreach x $nodes
  let w = v($x)
  let drift[k] = abs(w[length(w) - 1] - const.v_op[k])
  let d = 1e3 * drift[k]
  echo "$x drift $&d mV"
  let k = k + 1
end
let op_drift_mv = 1e3 * vecmax(drift)
let iend = -i(vdd)
let idd_drift_pct = 100 * abs(iend[length(iend) - 1] / const.idd_op - 1)
* a dead operating point would not drift either
if const.idd_op < 1e-3
  echo "no figure: the operating point draws less than 1 mA, so the bias did not start there"
else
  print op_drift_mv idd_drift_pct
end
.endc
.end
