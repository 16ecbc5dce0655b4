* KUTAL ac: differential gain, input pins to mixer, and S11 from the pins' impedance
.include ../spice/kutal_core.sp
.include ../spice/kutal_bias.sp
.include ../spice/kutal_cmfb.sp
.include ../spice/kutal_lna.sp
.include fixture.sp
.param vdd=1.2
Vdd vdd 0 {vdd}
Vemf emf 0 dc 0 ac 1
Xlna inp inn outp outn trim2 trim1 trim0 vdd 0 kutal_lna
.control
* band rows on a 1 MHz grid, so that both band edges are sweep points
ac lin 829 54e6 882e6
let gain = db(v(outp,outn)/v(inp,inn))
let zin = 2*v(inp,inn)/(i(vip) - i(vin))
let s11 = db((zin - 50)/(zin + 50))
meas ac gain_min_db min gain
meas ac gain_400_db find gain at=400e6
meas ac s11_max_db max s11

* curves for the datasheet, and the upper -3 dB frequency (stretch, in may_fail)
ac dec 40 10e6 10e9
let gain = db(v(outp,outn)/v(inp,inn))
let zin = 2*v(inp,inn)/(i(vip) - i(vin))
let s11 = db((zin - 50)/(zin + 50))
write ac.raw gain s11
let g3 = gain - ac1.gain_400_db + 3
let fghz = frequency/1e9
setscale fghz
meas ac f3db_hi_ghz when g3=0 fall=1 from=0.4
.endc
.end
