* kutal_core: input stage and summing stage with the loads R_L, the drawn core
.include kutal_cg.sp
.include kutal_sum.sp

.subckt kutal_core inp inn outp outn lp ln vg vw vcas vb2 vb3 vcp vdd vss
Xcg  inp inn dp dn wp wn vg vw vcas vdd vss kutal_cg
Xsum inp inn dp dn outp outn lp ln vb2 vb3 vcp vdd vss kutal_sum
.ends kutal_core
