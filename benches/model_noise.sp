* KUTAL model noise: input-referred noise at 400 MHz, code 100, for the model's NF
.include ../spice/kutal_lna.sp
.include fixture.sp
.options sparse
Vdd vdd 0 {vdd}
Vemf emf 0 dc 0 ac 1
Xlna inp inn outp outn trim2 trim1 trim0 vdd 0 kutal_lna
.control
op
let idd_op = -i(vdd)
echo "supply current at the operating point: $&idd_op A"
if idd_op < 1e-3
  echo "no raw written: the operating point draws less than 1 mA, so the bias did not start"
  quit 1
end
noise v(outp,outn) vemf lin 1 400e6 400e6
setplot noise1
write model_noise.raw frequency inoise_spectrum onoise_spectrum
.endc
