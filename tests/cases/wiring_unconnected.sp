* wiring_unconnected: the second C2p unit's plate is drawn but never joined to the gate route
.subckt kutal_core inp inn outp outn lp ln vg vw vcas vb2 vb3 vcp vdd vss
XC2a inp xsum_g2p__b1 cap_cmim l=52u w=52u
XC2b inp xsum_g2p__b2 cap_cmim l=52u w=52u
XM2a outp xsum_g2p__g1 vss vss sg13_lv_nmos w=5u l=0.13u
XM2b vss xsum_g2p__g2 outp vss sg13_lv_nmos w=5u l=0.13u
Rw1 xsum_g2p__b1 xsum_g2p 1
Rw2 xsum_g2p xsum_g2p__g1 2
Rw3 xsum_g2p__g1 xsum_g2p__g2 2
Rw4 xsum_g2p__b2 xsum_g2p__b3 0.5
.ends kutal_core
