* KUTAL bias_out: output resistance of vb2 and vb3 at 10 kHz against the pair of gate resistors
* each drives, whose ratio must stay below 1 for the gate networks to be stable
.include ../spice/kutal_core.sp
.include ../spice/kutal_bias.sp
.include ../spice/kutal_cmfb.sp
.include ../spice/kutal_lna.sp
.include fixture.sp
.param vdd=1.2
Vdd vdd 0 {vdd}
Vemf emf 0 dc 0
Xlna inp inn outp outn trim2 trim1 trim0 vdd 0 kutal_lna
Ib2 0 xlna.xloop.vb2 dc 0 ac 1
Ib3 0 xlna.xloop.vb3 dc 0 ac 0

* copies of R2 and R3 in kutal_sum, fed 10 uA, give their resistance at this corner
Xr2 r2 0 0 rhigh w=1u l=4.55u
Ir2 0 r2 10u
Xr3 r3 0 0 rhigh w=1u l=14u
Ir3 0 r3 10u
.control
op
let r2_pair = v(r2) / 10u / 2
let r3_pair = v(r3) / 10u / 2
ac lin 1 1e4 1e4
let zb2 = real(v(xlna.xloop.vb2)) / 1e3
let r2 = -real(v(xlna.xloop.vb2)) / op1.r2_pair
alter @ib2[acmag] = 0
alter @ib3[acmag] = 1
ac lin 1 1e4 1e4
let zb3_kohm = real(v(xlna.xloop.vb3)) / 1e3
let ratio3 = -real(v(xlna.xloop.vb3)) / op1.r3_pair
let zb2_kohm = ac1.zb2
let ratio2 = ac1.r2
print zb2_kohm ratio2 zb3_kohm ratio3
.endc
.end
