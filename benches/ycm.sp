* KUTAL ycm: common-mode input admittance of the pins, chokes removed
* One source drives both pins, so their DC comes from it at vdd. Ycm = (i(inp) + i(inn))/v, and the
* deck prints its least real part from 1 MHz to 10 GHz and the frequency where it falls.
.include ../spice/kutal_core.sp
.include ../spice/kutal_bias.sp
.include ../spice/kutal_cmfb.sp
.include ../spice/kutal_lna.sp
.param vdd=1.2
Vdd vdd 0 {vdd}
Vcm cm 0 dc {vdd} ac 1

* pin current probes
Vip cm inp 0
Vin cm inn 0

.include load.sp

Xlna inp inn outp outn trim2 trim1 trim0 vdd 0 kutal_lna
.control
ac dec 100 1e6 10e9
let ycm_re_ms = 1e3 * real((i(vip) + i(vin)) / v(cm))
let ycm_re_min_ms = vecmin(ycm_re_ms)
let ycm_re_min_mhz = vecmax((ycm_re_ms eq ycm_re_min_ms) * real(frequency)) / 1e6
print ycm_re_min_ms ycm_re_min_mhz
.endc
.end
