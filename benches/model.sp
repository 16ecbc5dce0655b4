* KUTAL model: responses that the real-number model is fitted to
* Included by tools/modelbench.py after the corner's header and netlist, as is model_noise.sp,
* which runs apart because KLU breaks .noise. Nothing is written unless the operating point draws
* at least 1 mA.
.include ../spice/kutal_lna.sp
.include fixture.sp
.options klu
.param pin_dbm=-30
.param vtone={sqrt(8 * 50 * 1e-3 * 10**(pin_dbm/10))}
* largest step: 36 points a cycle of the upper IM3 product, within the IIP3 script's 1/32
.param tmax={1 / (36 * 440e6)}
.csparam tmax={tmax}
Vdd vdd 0 {vdd}
Vemf emf e2 dc 0 ac 1 sin(0 {vtone} 400e6)
Vemf2 e2 0 dc 0 sin(0 {vtone} 420e6)
Xlna inp inn outp outn trim2 trim1 trim0 vdd 0 kutal_lna
.control
op
let idd_op = -i(vdd)
echo "supply current at the operating point: $&idd_op A"
if idd_op < 1e-3
  echo "no raw written: the operating point draws less than 1 mA, so the bias did not start"
  quit 1
end

* band and edges, and the 400 MHz gain, at code 100
ac dec 40 1e6 10e9
let gain = v(outp,outn)/v(inp,inn)
write model_ac.raw gain
ac lin 1 400e6 400e6
let gain = v(outp,outn)/v(inp,inn)
write model_code4.raw gain

* two tones; 200 to 300 ns gave the 400 to 500 ns IIP3 within 0.06 dB at every corner
tran $&tmax 300n 0 $&tmax
let vout = v(outp) - v(outn)
write model_tran.raw vout

* 400 MHz gain at the other trim codes
* The plots are destroyed first, so that a code whose analysis fails writes no raw file rather
* than the previous code's gain.
foreach code 0 1 2 3 5 6 7
  alterparam code = $code
  reset
  destroy all
  ac lin 1 400e6 400e6
  let gain = v(outp,outn)/v(inp,inn)
  set raw = "model_code{$code}.raw"
  write $raw gain
end
.endc
