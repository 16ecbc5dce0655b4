* KUTAL noise: .noise to the differential output, source 50 ohm differential at 290 K
.include ../spice/kutal_core.sp
.include ../spice/kutal_bias.sp
.include ../spice/kutal_cmfb.sp
.include ../spice/kutal_lna.sp
.include fixture.sp
* KLU breaks .noise
.options sparse
.param vdd=1.2
Vdd vdd 0 {vdd}
Vemf emf 0 dc 0 ac 1
Xlna inp inn outp outn trim2 trim1 trim0 vdd 0 kutal_lna
.control
noise v(outp,outn) vemf dec 40 50e6 1e9
setplot noise1
write noise.raw frequency inoise_spectrum onoise_spectrum
.endc
.end
