* KUTAL cmloop: output common-mode loop gain by Tian's method at vcp, with the output common mode,
* the switch quad's gate overdrive and vcp itself at the operating point
.include ../spice/kutal_core.sp
.include ../spice/kutal_bias.sp
.include ../spice/kutal_cmfb.sp
.include ../spice/kutal_lna.sp
.include fixture.sp
.param vdd=1.2
Vdd vdd 0 {vdd}
Vemf emf 0 dc 0
Xlna inp inn outp outn trim2 trim1 trim0 vcpa vcpg vdd 0 kutal_lna_loop
Vt vcpg vcpa dc 0 ac 1
It 0 vcpa dc 0 ac 0
.control
op
let vcm_out = v(xlna.xsup.ctr)
let vcp_v = v(vcpa)
* the quad switch that is on: LO+ at vdd, source at outp
let quad_vov_v = v(vdd) - v(outp) - @n.xqa.nsg13_lv_nmos[vth]
print vcm_out quad_vov_v vcp_v

* run 1 injects a voltage, run 2 a current
ac dec 20 100 10e9
write cmloop_v.raw v(vcpa) v(vcpg) i(vt)
alter @vt[acmag] = 0
alter @it[acmag] = 1
ac dec 20 100 10e9
write cmloop_i.raw v(vcpa) v(vcpg) i(vt)
.endc
.end
