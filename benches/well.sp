* KUTAL well: current in each input well's bias resistor, the greater of the two, in uA
.include ../spice/kutal_core.sp
.include ../spice/kutal_bias.sp
.include ../spice/kutal_cmfb.sp
.include ../spice/kutal_lna.sp
.include fixture.sp
.param vdd=1.2
Vdd vdd 0 {vdd}
Vemf emf 0 dc 0
Xlna inp inn outp outn trim2 trim1 trim0 vdd 0 kutal_lna

* a copy of the wells' rhigh (R_w in kutal_cg), fed 10 uA, gives its resistance at this corner
* from nets alone, since the extracted core renames its devices
Xrw rw 0 0 rhigh w=1u l=8.4u
Irw 0 rw 10u
.control
op
let rwell = v(rw) / 10u
let iwp = abs(v(xlna.xloop.vw) - v(xlna.xloop.xcore.wp)) / rwell
let iwn = abs(v(xlna.xloop.vw) - v(xlna.xloop.xcore.wn)) / rwell
let well_current_ua = 1e6 * max(iwp, iwn)
let idd_op = -i(vdd)
print rwell
* a bias that never started would leave the wells at no current and pass the maximum
if idd_op < 1e-3
  echo "no figure: the operating point draws less than 1 mA, so the bias did not start there"
else
  print well_current_ua
end
.endc
.end
