* wiring_core: a small drawn core in the extractor's form, every budgeted path on both sides
.subckt kutal_core inp inn outp outn lp ln vg vw vcas vb2 vb3 vcp vdd vss

* pin to M1 sources: p two parallel legs, n a line with a finger at each end
XM1a xcg_xp xcg_gp__g1 inp__s1 wp__w sg13_lv_pmos w=5u l=0.13u
XM1b inp__s2 xcg_gp__g2 xcg_xp wp__w sg13_lv_pmos w=5u l=0.13u
XM1c xcg_xn xcg_gn__g1 inn__s1 wn__w sg13_lv_pmos w=5u l=0.13u
XM1d xcg_xn xcg_gn__g2 inn__s2 wn__w sg13_lv_pmos
+ w=5u l=0.13u
Rw1 inp inp__s1 0.2
Rw2 inp inp__s2 0.4
Rw3 inn inn__s1 0.1
Rw4 inn__s1 inn__s2 0.1

* cascodes, their bulks on a second well node on p
XM1cp dp__m vcas xcg_xp wp__w2 sg13_lv_pmos w=5u l=0.13u
XM1cn xcg_xn vcas dn__m wn__w sg13_lv_pmos w=5u l=0.13u

* C2 plates to M2 gates: p a line with a finger at each end, n a star
XC2a inp__c xsum_g2p__b1 cap_cmim l=52u w=52u
XC2b inp__c xsum_g2p__b2 cap_cmim l=52u w=52u
XC2c inn__c xsum_g2n__b1 cap_cmim l=52u w=52u
XC2d inn__c xsum_g2n__b2 cap_cmim l=52u w=52u
XM2a outp__d1 xsum_g2p__g1 vss vss sg13_lv_nmos w=5u l=0.13u
XM2b vss xsum_g2p__g2 outp__d1 vss sg13_lv_nmos w=5u l=0.13u
XM2c outn__d1 xsum_g2n__g1 vss vss sg13_lv_nmos w=5u l=0.13u
XM2d outn__d2 xsum_g2n__g2 vss vss sg13_lv_nmos w=5u l=0.13u
Rw5 xsum_g2p__b1 xsum_g2p 1
Rw6 xsum_g2p__b2 xsum_g2p 1
Rw7 xsum_g2p xsum_g2p__g1 2
Rw8 xsum_g2p__g1 xsum_g2p__g2 2
Rw9 xsum_g2n__b1 xsum_g2n 0.5
Rw10 xsum_g2n__b2 xsum_g2n 0.5
Rw11 xsum_g2n xsum_g2n__g1 1
Rw12 xsum_g2n xsum_g2n__g2 1
Rw13 inp inp__c 1
Rw14 inn inn__c 1

* C3 plate to M3 gate: two resistors in series each side
XC3p dp__c xsum_g3p__b cap_cmim l=52u w=52u
XC3n dn__c xsum_g3n__b cap_cmim l=52u w=52u
XM3p outp__d3 xsum_g3p__g vss vss sg13_lv_nmos w=2.5u l=0.13u
XM3n outn__d3 xsum_g3n__g vss vss sg13_lv_nmos w=2.5u l=0.13u
XR3p xsum_g3p vb3 vss rhigh l=14u w=1u
XD3p xsum_g3p vdd dpantenna l=0.78u w=0.78u
Rw15 xsum_g3p__b xsum_g3p 1.0
Rw16 xsum_g3p xsum_g3p__g 1.2
Rw17 xsum_g3n__b xsum_g3n 1.0
Rw18 xsum_g3n xsum_g3n__g 1.5
Rw19 dp dp__c 1
Rw20 dp dp__m 1
Rw21 dn dn__c 1
Rw22 dn dn__m 1

* C_g plate to M1 gates
XCgp inn__t xcg_gp__b cap_cmim l=52u w=52u
XCgn inp__t xcg_gn__b cap_cmim l=52u w=52u
Rw23 xcg_gp__b xcg_gp 1
Rw24 xcg_gp xcg_gp__g1 1
Rw25 xcg_gp xcg_gp__g2 1
Rw26 xcg_gn__b xcg_gn 1
Rw27 xcg_gn xcg_gn__g1 1.1
Rw28 xcg_gn xcg_gn__g2 1.1
Rw29 inp inp__t 1
Rw30 inn inn__t 1

* C_w plate to the well ring; the rhigh well contact hangs on its own leg
XCwp inn__t wp__b cap_cmim l=52u w=52u
XCwn inp__t wn__b cap_cmim l=52u w=52u
XRwp wp__t vw vss rhigh l=8.4u w=1u
Rw31 wp__b wp 4
Rw32 wp wp__w 2
Rw33 wp__w wp__w2 0.3
Rw34 wp wp__t 10
Rw35 wn__b wn 2
Rw36 wn wn__w 2

* output node to R_L: p two M2 fingers share a drain
XMpp outp__d4 vcp xsum_sp vdd sg13_lv_pmos w=10u l=0.13u
XMpn outn__d4 vcp xsum_sn vdd sg13_lv_pmos w=10u l=0.13u
XRpp vdd xsum_sp vss rppd l=3u w=15u
XRLa outp__r1 lp__r1 vss rppd l=2.8u w=4u
XRLb lp__r2 outp__r2 vss rppd l=2.8u w=4u
XRLc outn__r1 ln__r1 vss rppd l=2.8u w=4u
XRLd outn__r2 ln__r2 vss rppd l=2.8u w=4u
Rw37 outp__d1 outp 0.4
Rw38 outp__d3 outp 0.4
Rw39 outp__d4 outp 0.4
Rw40 outp outp__r1 0.2
Rw41 outp outp__r2 0.2
Rw42 outn__d1 outn 0.4
Rw43 outn__d2 outn 0.4
Rw44 outn__d3 outn 0.4
Rw45 outn__d4 outn 0.4
Rw46 outn outn__r1 0.1
Rw47 outn outn__r2 0.1

* R_L to lp and ln; a zero-ohm piece on n
Rw48 lp__r1 lp__h 400m
Rw49 lp__r2 lp__h 1.2
Rw50 lp__h lp 0.5
Rw51 ln__r1 ln__x 0
Rw52 ln__x ln 0.4
Rw53 ln__r2 ln 0.4

* couplings and floating metal
Cw0 xsum_g2p__g1 outp__d1 1.5e-15
Cw1 net_3_5_10 xsum_g3n 2e-16
Rfloat0 net_3_5_10 0 1e15
Rfloat1 net_n3_5_10 0 1e15
* n-well to substrate, ddnwpsub junction figures
Cwell_wp wp vss 1.2e-13
Cwell_wn wn vss 1.2e-13
.ends kutal_core
