* wiring_missing: M3p with its wiring but no C3p unit, and R_L's far end with no bare lp piece
.subckt kutal_core inp inn outp outn lp ln vg vw vcas vb2 vb3 vcp vdd vss
XM3p outp__d3 xsum_g3p__g vss vss sg13_lv_nmos w=2.5u l=0.13u
XR3p xsum_g3p vb3 vss rhigh l=14u w=1u
Rw1 xsum_g3p xsum_g3p__g 1.2
XRLa outp lp__r1 vss rppd l=2.8u w=4u
Rw2 lp__r1 lp__h 0.4
.ends kutal_core
