* kutal_sum: noise-cancelling summing stage with its current sources and loads R_L
.subckt kutal_sum inp inn dp dn outp outn lp ln vb2 vb3 vcp vdd vss

* positive output: M2 from inp, M3 from dp
XM2p  outp g2p vss vss sg13_lv_nmos w=480u l=0.13u ng=96 ; 5.2 mA, gm2 67 mS (h = gm2*Rs = 1.7) at VGS 0.54 V: a larger h cuts M2's own noise share, h/(g+h)^2
XM3p  outp g3p vss vss sg13_lv_nmos w=100u l=0.13u ng=40 ; 1.34 mA, gm3 15.9 mS (g = gm3*R_D = 3.4 with R_D 215 ohm) at VGS 0.57 V, where its third-order term stays small; 2.5 um fingers
XC2p1 inp g2p cap_cmim w=52u l=52u ; C2 6 units, 24.4 pF: 8.5 % loss to M2's gate and Miller load at 400 MHz; R2's noise falls as 1/(R2*C2^2)
XC2p2 inp g2p cap_cmim w=52u l=52u
XC2p3 inp g2p cap_cmim w=52u l=52u
XC2p4 inp g2p cap_cmim w=52u l=52u
XC2p5 inp g2p cap_cmim w=52u l=52u
XC2p6 inp g2p cap_cmim w=52u l=52u
XC3p1 dp g3p cap_cmim w=9u l=149.6u ; C3 4.06 pF in two tall units, one beside each column's C2 over its M3 segment: k3 0.96 into M3's gate
XC3p2 dp g3p cap_cmim w=9u l=149.6u
XD2p  g2p vdd dpantenna w=0.78u l=0.78u ; protects M2's gate against the C2 plates (rule Ant.b)
XD3p  g3p vdd dpantenna w=0.78u l=0.78u ; protects M3's gate against the C3 plate (rule Ant.b)
XR2p  g2p vb2 vss rhigh w=1u l=4.55u ; 6.6 kohm: tau2 0.18 us at tt, 0.28 us at ss_cold, within the start-up chain
XR3p  g3p vb3 vss rhigh w=1u l=14u ; 20 kohm: with the negative output resistance of vb3 the CG drain's power-up kick on M3's gate settles by ramp + 2 us at ss_cold
XMpp  outp vcp sp vdd sg13_lv_pmos w=1920u l=0.13u ng=192 ; supplies M2 + M3 (6.4 mA at tt) with vcp at 0.26 V or more at every corner, crossing and code; 10 um fingers
XRpp  vdd sp vss rppd w=30u l=3u ; R_p 28 ohm: 0.18 V drop keeps Mp's noise near that of a resistor and leaves vcp its room; 0.3 mA/um at the highest current
XRLp  outp lp vss rppd w=24u l=8.4u ; R_L 100 ohm: sets the gain with the mixer load; carries no DC; 24 um wide so its terminal contacts stay within the 1 ohm wiring budget

* negative output: the mirror image
XM2n  outn g2n vss vss sg13_lv_nmos w=480u l=0.13u ng=96 ; as XM2p
XM3n  outn g3n vss vss sg13_lv_nmos w=100u l=0.13u ng=40 ; as XM3p
XC2n1 inn g2n cap_cmim w=52u l=52u ; as XC2p1
XC2n2 inn g2n cap_cmim w=52u l=52u
XC2n3 inn g2n cap_cmim w=52u l=52u
XC2n4 inn g2n cap_cmim w=52u l=52u
XC2n5 inn g2n cap_cmim w=52u l=52u
XC2n6 inn g2n cap_cmim w=52u l=52u
XC3n1 dn g3n cap_cmim w=9u l=149.6u ; as XC3p1
XC3n2 dn g3n cap_cmim w=9u l=149.6u
XD2n  g2n vdd dpantenna w=0.78u l=0.78u ; as XD2p
XD3n  g3n vdd dpantenna w=0.78u l=0.78u ; as XD3p
XR2n  g2n vb2 vss rhigh w=1u l=4.55u ; as XR2p
XR3n  g3n vb3 vss rhigh w=1u l=14u ; as XR3p
XMpn  outn vcp sn vdd sg13_lv_pmos w=1920u l=0.13u ng=192 ; as XMpp
XRpn  vdd sn vss rppd w=30u l=3u ; as XRpp
XRLn  outn ln vss rppd w=24u l=8.4u ; as XRLp
.ends kutal_sum
