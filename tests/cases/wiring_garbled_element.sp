* wiring_garbled_element: an element the wiring table has no reading for
.subckt kutal_core inp inn outp outn lp ln vg vw vcas vb2 vb3 vcp vdd vss
XC3p dp xsum_g3p__b cap_cmim l=52u w=52u
XM3p outp xsum_g3p__g vss vss sg13_lv_nmos w=2.5u l=0.13u
Rw1 xsum_g3p__b xsum_g3p 1.0
L1 xsum_g3p xsum_g3p__g 1n
.ends kutal_core
