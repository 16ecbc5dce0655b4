* kutal_cg: body-driven, capacitively cross-coupled common-gate pMOS input stage
.subckt kutal_cg inp inn dp dn wp wn vg vw vcas vdd vss

* positive half: source on inp, gate and well driven from inn
XM1p  xp gp inp wp sg13_lv_pmos w=200u l=0.13u ng=40 ; 1.53 mA: gm 16.9 mS and gmb 3.2 mS give Gm 39 mS with k_g 0.96 and k_w 0.93 (25 ohm match); minimum L for fT
XM1cp dp vcas xp wp sg13_lv_pmos w=300u l=0.13u ng=60 ; cascode at 1.5 times M1's width: VDSAT 0.19 V at ss_hot with code 111 (0.28 V at 80 um), so M1 and M1c each keep 67 mV above VDSAT at every corner, crossing and code
XCgp1 inn gp cap_cmim w=52u l=52u ; C_g 3 units, 12.2 pF: k_g 0.95 against M1's gate load; 52 um units stay within MIM.g
XCgp2 inn gp cap_cmim w=52u l=52u
XCgp3 inn gp cap_cmim w=52u l=52u
XCwp1 inn wp cap_cmim w=52u l=52u ; C_w 3 units, 12.2 pF: k_w 0.96 against the well and junction load
XCwp2 inn wp cap_cmim w=52u l=52u
XCwp3 inn wp cap_cmim w=52u l=52u
XDgp  gp vdd dpantenna w=0.78u l=0.78u ; protects M1's gate: the C_g plates on gp hold 1.7 times the metal that rule Ant.b allows without a diode; p+ in an n-well at vdd, since the kit's dantenna stalls ngspice's transient
XRgp  gp vg vss rhigh w=1u l=8u ; 11.5 kohm: tau_g 0.16 us at tt, 0.24 us at ss_cold, within the start-up chain; its noise cancels with M1's
XRwp  wp vw vss rhigh w=1u l=8.4u ; 12 kohm: tau 0.16 us at tt, 0.25 us at ss_cold; carries the nA forward well current
XRDp  dp vss vss rppd w=8u l=6.12u ; R_D 215 ohm: I1*R_D = 0.33 V at tt leaves the stack 0.14 V above the two VDSATs at ff_hot_lowv_fastpas with code 111 (237 ohm at ss_hot); g = gm3*R_D stays 3.4 with M3 at 100 um

* negative half: the mirror image
XM1n  xn gn inn wn sg13_lv_pmos w=200u l=0.13u ng=40 ; as XM1p
XM1cn dn vcas xn wn sg13_lv_pmos w=300u l=0.13u ng=60 ; as XM1cp
XCgn1 inp gn cap_cmim w=52u l=52u ; as XCgp1
XCgn2 inp gn cap_cmim w=52u l=52u
XCgn3 inp gn cap_cmim w=52u l=52u
XCwn1 inp wn cap_cmim w=52u l=52u ; as XCwp1
XCwn2 inp wn cap_cmim w=52u l=52u
XCwn3 inp wn cap_cmim w=52u l=52u
XDgn  gn vdd dpantenna w=0.78u l=0.78u ; as XDgp
XRgn  gn vg vss rhigh w=1u l=8u ; as XRgp
XRwn  wn vw vss rhigh w=1u l=8.4u ; as XRwp
XRDn  dn vss vss rppd w=8u l=6.12u ; as XRDp
.ends kutal_cg
