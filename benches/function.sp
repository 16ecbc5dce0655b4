* KUTAL function: the whole circuit from power-up, 400 MHz tone gain
* vdd ramps from 0 in 0.1 us; a -40 dBm tone (6.325 mV emf across 50 ohm) starts at 2.1 us, and the
* gain is the rms output over the rms input at the pins over 20 whole cycles from 2.2 us.
.include ../spice/kutal_lna.sp
.include fixture.sp
.param vdd=1.2
Vdd vdd 0 pwl(0 0 0.1u {vdd})
Vemf emf 0 dc 0 sin(0 6.325m 400e6 2.1u)
Xlna inp inn outp outn trim2 trim1 trim0 vdd 0 kutal_lna
.control
* steps left to the truncation-error control up to 1 ns: within 0.03 dB of 50 ps steps at tt,
* ss_cold and ff_hot, and four times faster on the extracted core
tran 100p 2.25u 0 1n uic
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
meas tran vout_rms rms vod from=2.2u to=2.25u
meas tran vin_rms rms vid from=2.2u to=2.25u
let gain_db = 20*log10(vout_rms/vin_rms)
print gain_db
.endc
.end
