* KUTAL function: the whole circuit from power-up, trim written by the control logic, 400 MHz tone gain
* vdd ramps from 0 in 0.1 us; a -40 dBm tone (6.325 mV emf across 50 ohm) starts at 2.1 us, and the
* gain is the rms output over the rms input at the pins over 20 whole cycles from 2.2 us.
.include ../spice/kutal_core.sp
.include ../spice/kutal_bias.sp
.include ../spice/kutal_cmfb.sp
.include ../spice/kutal_lna.sp
.include fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2
Vdd vdd 0 pwl(0 0 0.1u {vdd})
Vemf emf 0 dc 0 sin(0 6.325m 400e6 2.1u)

* The trim pins take the buffered register on nets of their own, so the tied trim sources of load.sp
* drive nothing here.
Xlna inp inn outp outn trim2_buffered trim1_buffered trim0_buffered vdd 0 kutal_lna

* serial port, 0.5 ns edges through 50 ohm
* reset from 0.1 to 0.5 us, then frame 00000110 at 50 MHz from 1.0 us
Vrst rst_n_drive 0 pwl(0 {vdd} 100n {vdd} 100.5n 0 500n 0 500.5n {vdd})
Vcsb csb_drive 0 pwl(0 {vdd} 1000n {vdd} 1000.5n 0 1170n 0 1170.5n {vdd})
Vsclk sclk_drive 0 pulse(0 {vdd} 1010n 0.5n 0.5n 9.5n 20n 8)
Vsdi sdi_drive 0 pwl(0 0 1100n 0 1100.5n {vdd} 1140n {vdd} 1140.5n 0)
Rrst rst_n_drive rst_n 50
Rcsb csb_drive csb 50
Rsclk sclk_drive sclk 50
Rsdi sdi_drive sdi 50
Xrst rst_n_buffered rst_n vdd 0 sg13g2_buf_1
Xcsb csb_buffered csb vdd 0 sg13g2_buf_1
Xsclk sclk_buffered sclk vdd 0 sg13g2_buf_1
Xsdi sdi_buffered sdi vdd 0 sg13g2_buf_1

* control logic
* The input bridge switches at one mid-supply level, because a bridge with a band passes X on an
* edge and the logic takes 0-X-1 as two edges.
Ain [sclk_buffered sdi_buffered csb_buffered rst_n_buffered] [sclk_logic sdi_logic csb_logic rst_n_logic] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
Actrl [sclk_logic sdi_logic csb_logic rst_n_logic] [sdo_logic trim2_logic trim1_logic trim0_logic] kutal_ctrl
.model kutal_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kutal_ctrl.vvp"]
Aout [sdo_logic trim2_logic trim1_logic trim0_logic] [sdo_register trim2_register trim1_register trim0_register] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd}

* trim drivers and sdo load
Xtrim2 trim2_buffered trim2_register vdd 0 sg13g2_buf_1
Xtrim1 trim1_buffered trim1_register vdd 0 sg13g2_buf_1
Xtrim0 trim0_buffered trim0_register vdd 0 sg13g2_buf_1
Xsdo sdo_buffered sdo_register vdd 0 sg13g2_buf_1

.control
* steps left to the truncation-error control up to 1 ns: within 0.03 dB of 50 ps steps at tt,
* ss_cold and ff_hot, and four times faster on the extracted core
* Restore trtol to its default of 7, because ngspice cuts it to 1 once XSPICE devices are present,
* which made the run 1.7 times longer and moved the gain 0.02 dB away from a run with the pins tied.
set xtrtol=7
save v(outp) v(outn) v(inp) v(inn) v(xlna.xloop.xsup.xbias.nref)
tran 100p 2.25u 0 1n uic
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
meas tran vout_rms rms vod from=2.2u to=2.25u
meas tran vin_rms rms vid from=2.2u to=2.25u
let gain_db = 20*log10(vout_rms/vin_rms)
* reference at code 100 before the frame, at code 110 once settled
meas tran nref_reset find v(xlna.xloop.xsup.xbias.nref) at=0.95u
meas tran nref_written find v(xlna.xloop.xsup.xbias.nref) at=2.1u
let trim_ratio = nref_written/nref_reset
print gain_db trim_ratio
.endc
.end
