* kutal_lna: the whole LNA
.include coil_q10.sp

* bias, common-mode loop and peaking coils around the core
.subckt kutal_support inp inn lp ln vg vw vcas vb2 vb3 vcp trim2 trim1 trim0 vdd vss
Xbias vdd vss inp inn trim2 trim1 trim0 vg vw vcas vb2 vb3 ibn vcmref kutal_bias
Xcmfb vdd vss ctr vcmref ibn vcp kutal_cmfb
XLp  lp ctr coil_q10 l=3n ; shunt peaking against the output and mixer capacitance
XLn  ln ctr coil_q10 l=3n ; as XLp
XWct ctr vss cparasitic c=20f ; centre-tap route to the common-mode amplifier
.ends kutal_support

* the common-mode loop's one crossing, vcp, as two ports for the loop-gain bench
.subckt kutal_lna_loop inp inn outp outn trim2 trim1 trim0 vcpa vcpg vdd vss
Xcore inp inn outp outn lp ln vg vw vcas vb2 vb3 vcpg vdd vss kutal_core
Xsup  inp inn lp ln vg vw vcas vb2 vb3 vcpa trim2 trim1 trim0 vdd vss kutal_support
.ends kutal_lna_loop

.subckt kutal_lna inp inn outp outn trim2 trim1 trim0 vdd vss
Xloop inp inn outp outn trim2 trim1 trim0 vcp vcp vdd vss kutal_lna_loop
.ends kutal_lna
