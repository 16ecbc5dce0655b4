* KUTAL power: average supply power with no signal, 3 to 4 us after a 0.1 us supply ramp
* A bias that never started would draw little and pass the maximum, so no figure is printed unless
* the operating point is the running one (at least 1 mA) and the transient agrees with it to 2 %.
.include ../spice/kutal_core.sp
.include ../spice/kutal_bias.sp
.include ../spice/kutal_cmfb.sp
.include ../spice/kutal_lna.sp
.include fixture.sp
.param vdd=1.2
Vdd vdd 0 dc {vdd} pwl(0 0 0.1u {vdd})
Vemf emf 0 dc 0
Xlna inp inn outp outn trim2 trim1 trim0 vdd 0 kutal_lna
.control
op
let idd_op = -i(vdd)
setplot const
let idd_op = op1.idd_op

tran 1n 4u 0 5n uic
meas tran idd_avg avg i(vdd) from=3u to=4u
let idd_run = -idd_avg
let dev_pct = 100 * abs(idd_run / const.idd_op - 1)
echo "supply current: operating point $&const.idd_op A, transient 3-4 us $&idd_run A, apart $&dev_pct %"
if const.idd_op < 1e-3
  echo "no figure: the operating point draws less than 1 mA, so the bias did not start there"
else
  if dev_pct > 2
    echo "no figure: the transient's supply current is more than 2% from the operating point's"
  else
    let power_mw = idd_run * v(vdd)[length(v(vdd)) - 1] * 1e3
    print power_mw
  end
end
.endc
.end
