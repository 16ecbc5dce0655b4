* kutal_bias: bias generator of the KUTAL LNA
.subckt kutal_bias vdd vss inp inn trim2 trim1 trim0 vg vw vcas vb2 vb3 ibn vcmref
* constant-gm reference
XMN1 vn vn vss vss sg13_lv_nmos w=8u l=1u ng=8 ; 1x diode: 8 unit fingers at 2.4 uA, moderate inversion (VGS 0.36 V)
XMN2 np vn rs vss sg13_lv_nmos w=32u l=1u ng=32 ; K = 4: I*R = 82 mV across the ladder at tt sets I_ref
XMP1 np np vdd vdd sg13_lv_pmos w=16u l=1u ng=8 ; mirror diode at 19 uA; np gates every pMOS source, 2 um fingers at 2.4 uA each
XMP2 vn np vdd vdd sg13_lv_pmos w=16u l=1u ng=8 ; mirror output into XMN1

* trim ladder
XR4a rs r4a vss rppd w=2u l=1.54u ; 4r segment, unit 1 of 4 (units in series for ratio matching)
XR4b r4a r4b vss rppd w=2u l=1.54u ; 4r, unit 2
XR4c r4b r4c vss rppd w=2u l=1.54u ; 4r, unit 3
XR4d r4c t1 vss rppd w=2u l=1.54u ; 4r, unit 4
XR2a t1 r2a vss rppd w=2u l=1.54u ; 2r, unit 1
XR2b r2a t0 vss rppd w=2u l=1.54u ; 2r, unit 2
XR1a t0 nref vss rppd w=2u l=1.54u ; r
XR0 nref vss vss rppd w=1u l=13.3u ; R0: with 3r in series (code 100) sets I_ref = 19 uA; its top, nref, is the reference probe
XS2 rs trim2 t1 vss sg13_lv_nmos w=5u l=0.13u ng=1 ; shorts 4r when trim2 = vdd; Ron about 13% of 4r
XS1 t1 trim1 t0 vss sg13_lv_nmos w=10u l=0.13u ng=2 ; shorts 2r; twice XS2's width, Ron/r equal, steps binary
XS0 t0 trim0 nref vss sg13_lv_nmos w=20u l=0.13u ng=4 ; shorts r; four times XS2's width

* start-up
XMS1 ns vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 ; weak pull-up, 0.15 to 0.53 uA once running; one device, so no node floats between two
XMS2 ns vn vss vss sg13_lv_nmos w=1u l=1u ng=1 ; one unit finger overrides the pull-up: ns at 9 mV when running
XMS3 np ns vn vss sg13_lv_nmos w=4u l=0.5u ng=1 ; kick: pulls np down and vn up while ns is high; VGS -0.36 V once running
XCS ns vdd cap_cmim w=10u l=10u ; 0.15 pF: ns follows a fast vdd ramp, so the kick acts within the 0.1 us ramp

* ibn
XMIB ibn vn vss vss sg13_lv_nmos w=5.55u l=1u ng=6 ; 15 uA into kutal_cmfb, which leaves the amplifier's tail 34 mV above VDSAT at ss_hot with code 111 (20 uA left it 9 mV short); 7.4/8 of the unit width offsets the higher VDS (0.61 V) at this output

* vg: M1 replica in a two-stage loop
XM1R xr vr vdd vw sg13_lv_pmos w=5u l=0.13u ng=1 ; M1/40, one 5 um finger like M1's, body at vw like M1's well; 38 uA; its gate vr sits above vg by the pin's DC drop (pin sense below)
XM1CR q vcas xr vw sg13_lv_pmos w=7.5u l=0.13u ng=1 ; M1c/40: gives XM1R the VSD that vcas gives M1
XMDN q q vss vss sg13_lv_nmos w=15u l=1u ng=15 ; takes the replica current; 15 unit fingers
XMQ yg q vss vss sg13_lv_nmos w=4u l=1u ng=4 ; copies 4/15 of it (10.2 uA) against XMPY: the error current into yg
XMPY yg np vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ; reference side, 10.2 uA: sets I1 = 1.53 mA at tt (trimmed in simulation)
XMSH vg yg vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ; output shunt, 10 uA steady; mA-capable sink when the coupled M1 gates pull vg up at power-up
XMPU vg np vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ; pull-up 9.5 uA: the shunt's standing current
XCY yg vss cap_cmim w=30u l=30u ; 1.35 pF: dominant pole at yg

* pin sense: vr = vg + 1.25 (vdd - pin)
XRSP inp sp vss rhigh w=0.5u l=73u ; 237 kohm from each pin to sp, where the two pins' signals cancel: to each pin a shunt to AC ground that adds 1e-4 to the noise factor
XRSN inn sp vss rhigh w=0.5u l=73u ; as XRSP
XRSB sp vss vss rhigh w=0.5u l=46.5u ; 151 kohm: sp = 0.56 of the pins' level, low enough for the pair below to keep its drains saturated at every corner
XCSP sp vss cap_cmim w=26u l=26u ; 1 pF: 2.4 MHz pole on the pins' common-mode signal
XRVP vdd sv vss rhigh w=0.5u l=73u ; vdd side of the divider, unit for unit as the pin side
XRVN vdd sv vss rhigh w=0.5u l=73u ; as XRVP
XRVB sv vss vss rhigh w=0.5u l=46.5u ; as XRSB
XCSV sv vss cap_cmim w=26u l=26u ; as XCSP, so supply ripple reaches both inputs alike
XMKA ka sv ks vss sg13_lv_nmos w=16u l=2u ng=4 ; pair at 4.9 uA a side in weak inversion (gm 99 uS at tt, tracking the reference's 1/R); L = 2 um for output resistance, 32 um^2 against offset
XMKB vr sp ks vss sg13_lv_nmos w=16u l=2u ng=4 ; as XMKA, drain on vr
XMKT ks vn vss vss sg13_lv_nmos w=4u l=1u ng=4 ; tail 9.8 uA, four unit fingers
XMKL ka ka vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ; mirror diode at L = 1 um: its VSG puts ka within 60 mV of vr, so the pair's drains match (at L = 2 um they were 0.14 V apart and the shift read 15 mV with no drop)
XMKM vr ka vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ; mirror output into vr
XRKS vr vg vss rppd w=0.5u l=45u ; 23 kohm: gm*0.56*R = 1.25, where 0.25 makes up for M1's well and drain, which the replica keeps referred to vdd; rppd like the reference, so the gain is corner-free

* vw: vdd less a fraction of a pMOS VSG, FVF buffered
XMPD wd wd vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ; VSG 0.51 V at tt: the flat-in-temperature part of the drop
XMWS wd vn vss vss sg13_lv_nmos w=6u l=1u ng=6 ; 16.7 uA: XMPD's 10 uA plus the divider's 6.6 uA
XRW1 vdd wa vss rppd w=0.5u l=63u ; 32.7 kohm: with XRW2 sets D = vdd - vw = 0.29 V at tt (half of VSG plus an I*R term)
XRW2 wa wd vss rppd w=0.5u l=65u ; 33.7 kohm: rppd like the reference, so the I*R term is corner-free
XMWD wg wg wa wa sg13_lv_pmos w=2u l=1u ng=1 ; FVF level shift, 2.5 uA; own well at its source
XMWB wg vn vss vss sg13_lv_nmos w=1u l=1u ng=1 ; one unit finger for XMWD
XMWF wx wg vw vw sg13_lv_pmos w=4u l=1u ng=2 ; FVF follower: twice XMWD at twice its current, same VSG, so vw = wa within 2 mV
XMWX wx vn vss vss sg13_lv_nmos w=2u l=1u ng=2 ; follower current 4.9 uA
XMWH vw wx vss vss sg13_lv_nmos w=4u l=1u ng=2 ; shunt, 14.7 uA steady: sinks the wells' coupling current at power-up
XCXW wx vss cap_cmim w=20u l=20u ; 0.6 pF: dominant pole at wx
XMWP vw np vdd vdd sg13_lv_pmos w=16u l=1u ng=8 ; pull-up 19 uA: follower 5 uA, shunt 14 uA
XCW vw vss cap_cmim w=75u l=75u ; 8.4 pF decoupling: an undecoupled vw looked inductive near 10 MHz and drove the pins' common-mode conductance negative

* vcas: M1c replica with its source at the middle of the CG stack
XRTA vdd t vss rppd w=0.5u l=39u ; 20 kohm: with XRTB puts t at vdd/2 plus 10 kohm times XMTI's excess over XMCD's current
XRTB t vss vss rppd w=0.5u l=39u ; as XRTA; rppd like R_D, so that I*R term follows the CG drain's drop over corners and codes
XMTI t np vdd vdd sg13_lv_pmos w=37.2u l=1u ng=19 ; 44 uA at tt: XMCD's 26 uA and 18 uA for half of I1*R_D, tuned in simulation so that M1 and M1c keep equal room at ff_hot_lowv_fastpas, code 111
XMCD cd vcas t vw sg13_lv_pmos w=5u l=0.13u ng=1 ; M1c/60 at M1c's current density, body at vw like M1c's well: vcas = t - VSG of M1c, so M1c's source sits at t
XRCK cd vcas vss rhigh w=0.5u l=31u ; 101 kohm: XMCK's 2.4 uA holds XMCD's drain 0.24 V above its gate, so XMCD's VSD is near M1c's and DIBL does not shift its VSG
XMCS cd q vss vss sg13_lv_nmos w=9u l=1u ng=9 ; with XMCK 10/15 of the replica current, I1/60 (26 uA at tt); on cd it stays saturated where a sink on vcas fell into triode at ss_hot
XMCK vcas q vss vss sg13_lv_nmos w=1u l=1u ng=1 ; 1/15 of the replica current through XRCK
XCC vcas vss cap_cmim w=75u l=75u ; 8.4 pF decoupling, as XCW

* vcmref and the replica cascode gate vc
XMDD dd np vdd vdd sg13_lv_pmos w=16u l=1u ng=8 ; 19.5 uA: keeps XMD near the reference density after the divider's 4.7 uA
XMD dd dd vss vss sg13_lv_nmos w=6u l=1u ng=6 ; VGS 0.36 V at tt: the CTAT, process-following part of vcmref
XRA dd vcmref vss rppd w=0.5u l=22.4u ; 11.5 kohm: with XRB gives 0.74*VGS
XRB vcmref vss vss rppd w=0.5u l=64u ; 33.2 kohm: also carries I_inj, the PTAT part (I_inj * Ra||Rb = 0.04 V)
XMIJ vc np vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ; I_inj 4.8 uA through XMCN into vcmref
XMCN vc vc vcmref vss sg13_lv_nmos w=2u l=0.5u ng=1 ; vc = vcmref + VGS (0.38 V) at 2.4 uA/um; the replica cascodes copy it

* FVF sink bias
XMLP vl np vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ; 4.9 uA into XMLD
XMLD vl vl vss vss sg13_lv_nmos w=8u l=2u ng=4 ; diode of the FVF sinks at their own L, so each FVF's shunt current tracks the reference

* vb2: M2 replica and FVF
XMP2R vb2r np vdd vdd sg13_lv_pmos w=105.5u l=1u ng=52 ; 127 uA: replica 103.5, shunt copy 18.8, level shift 4.6 uA; sets M2 to 5.25 mA at tt (trimmed in simulation)
XM2RC vb2r vc d2r vss sg13_lv_nmos w=36u l=0.5u ng=6 ; cascode at XMCN's density: d2r at vcmref (0.310 V), where M2's drain sits
XM2R d2r vb2r vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ; M2/48, two 5 um fingers like M2's; 1.3 um^2 against the spread of I2
XMD2 f2 f2 vb2r vb2r sg13_lv_pmos w=64u l=1u ng=16 ; FVF level shift: wide for a low VSG (0.34 V), so f2 (0.19 V at tt) leaves XML2 headroom
XML2 f2 vl vss vss sg13_lv_nmos w=8u l=2u ng=4 ; 4.6 uA; L = 2 um and 16 um^2 against the FVF offset under mismatch
XMF2 x2 f2 vb2 vb2 sg13_lv_pmos w=64u l=1u ng=16 ; FVF follower, matched to XMD2: vb2 = vb2r + 4 mV at tt
XMB2 x2 vl vss vss sg13_lv_nmos w=8u l=2u ng=4 ; follower current 5.0 uA, matched to XML2
XMH2 vb2 x2 vss vss sg13_lv_nmos w=4u l=1u ng=1 ; shunt, 9.4 uA steady: sinks the M2 gates' coupling current at power-up
XMH2C vb2r x2 vss vss sg13_lv_nmos w=8u l=1u ng=2 ; twice the shunt into the replica: -1.2 kohm at vb2 at tt, 0.29 to 0.46 of the R2 pair, so the M2 gates settle faster
XCX2 x2 vss cap_cmim w=20u l=20u ; 0.6 pF: dominant pole at x2
XMU2 vb2 np vdd vdd sg13_lv_pmos w=12u l=1u ng=6 ; pull-up 14.5 uA: follower 5 uA plus shunt

* vb3: M3 replica and FVF
XMP3R vb3r np vdd vdd sg13_lv_pmos w=81.4u l=1u ng=41 ; 98 uA: replica 64.8, shunt copy 28.2, level shift 4.7 uA; sets M3 to 1.34 mA at tt (trimmed in simulation)
XM3RC vb3r vc d3r vss sg13_lv_nmos w=23u l=0.5u ng=4 ; cascode at XMCN's density: d3r 2 mV above vcmref
XM3R d3r vb3r vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ; M3/20, two 2.5 um fingers like M3's
XMD3 f3 f3 vb3r vb3r sg13_lv_pmos w=64u l=1u ng=16 ; as XMD2; f3 0.23 V at tt
XML3 f3 vl vss vss sg13_lv_nmos w=8u l=2u ng=4 ; as XML2
XMF3 x3 f3 vb3 vb3 sg13_lv_pmos w=64u l=1u ng=16 ; as XMF2: vb3 = vb3r + 3 mV at tt
XMB3 x3 vl vss vss sg13_lv_nmos w=8u l=2u ng=4 ; as XMB2
XMH3 vb3 x3 vss vss sg13_lv_nmos w=4u l=1u ng=1 ; shunt, 7.1 uA steady
XMH3C vb3r x3 vss vss sg13_lv_nmos w=16u l=1u ng=4 ; four times the shunt into the replica: -4.8 kohm at vb3 at tt, 0.37 to 0.61 of the R3 pair, so the M3 gates settle after the CG drain's power-up kick
XCX3 x3 vss cap_cmim w=20u l=20u ; 0.6 pF: dominant pole at x3
XMU3 vb3 np vdd vdd sg13_lv_pmos w=10u l=1u ng=5 ; pull-up 12 uA: the M3 gates start low and need sourcing
.ends kutal_bias
