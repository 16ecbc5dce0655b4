* KUTAL iip3: two tones of {pin_dbm} available power each at {f1} and {f1} + 20 MHz
* A bias that did not start would pass the tones nearly linearly and read a high IIP3, so no raw
* file is written (and the row fails) unless the operating point draws at least 1 mA.
.include ../spice/kutal_core.sp
.include ../spice/kutal_bias.sp
.include ../spice/kutal_cmfb.sp
.include ../spice/kutal_lna.sp
.include fixture.sp
.options klu
.param vdd=1.2
.param f1=400e6
.param pin_dbm=-30
* the IIP3 script's window is the last 100 ns
.param tstop=350n
.csparam tstop={tstop}
.param vtone={sqrt(8 * 50 * 1e-3 * 10**(pin_dbm/10))}
* largest step: 36 points a cycle of the upper IM3 product, within the IIP3 script's 1/32
.param tmax={1 / (36 * (f1 + 40e6))}
.csparam tmax={tmax}
Vdd vdd 0 {vdd}
Vemf emf e2 dc 0 sin(0 {vtone} {f1})
Vemf2 e2 0 dc 0 sin(0 {vtone} {f1 + 20e6})
Xlna inp inn outp outn trim2 trim1 trim0 vdd 0 kutal_lna
.control
op
let idd_op = -i(vdd)
echo "supply current at the operating point: $&idd_op A"
if idd_op < 1e-3
  echo "no raw written: the operating point draws less than 1 mA, so the bias did not start there"
else
  tran $&tmax $&tstop 0 $&tmax
  let vout = v(outp) - v(outn)
  write iip3.raw vout
end
.endc
.end
