* kutal_cmfb: output common-mode amplifier, ctr against vcmref, driving the Mp gates (vcp)
.subckt kutal_cmfb vdd vss ctr vcmref ibn vcp

* bias mirror
XMPB ibn ibn vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ; reference diode for ibn, 2 um fingers at L = 1 um as in every pMOS mirror device (ratios by finger count)
XMT  tail ibn vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ; tail at ibn/2 (7.6 uA at tt): gm1 40-79 uS sets the unity gain with Cc; VSD - VDSAT >= 34 mV (ss_hot, code 111)
XM7  vcp ibn vdd vdd sg13_lv_pmos w=32u l=1u ng=16 ; 4x ibn (61 uA at tt): gm6 0.76-1.7 mS keeps the second pole clear of the unity gain under the Mp gates, VSD >= 0.56 V

* input stage
XMA  na vcmref tail tail sg13_lv_pmos w=8u l=1u ng=2 ; input, vcmref side (diode side): 8 um^2 of gate against mismatch, moderate inversion (gm/ID 10-21 /V) at VSG 0.37-0.52 V leaves the tail its headroom at ss_cold
XMB  x ctr tail tail sg13_lv_pmos w=8u l=1u ng=2 ; input, ctr side (output side), as XMA, same well (tied to tail, no body effect)
XMNA na na vss vss sg13_lv_nmos w=6u l=2u ng=2 ; mirror diode at half the tail, L = 2 um for stage-1 gain and matching
XMNB x na vss vss sg13_lv_nmos w=6u l=2u ng=2 ; mirror output, as XMNA

* output stage
XM6  vcp x vss vss sg13_lv_nmos w=64u l=1u ng=16 ; 3/4 of the mirror's current density at L = 1 um holds x within 25 mV of na and ctr within 1.3 mV of vcmref, VDS >= 0.27 V (ss_hot, code 111) keeps it saturated

* compensation
XCc  x zc cap_cmim w=51.6u l=51.6u ; Cc 4.0 pF against the Mp gates as second-stage load, loop unity gain 3.7-9.6 MHz
XRz  zc vcp vss rppd w=1u l=10u ; Rz 2.6 kohm, 2.0-4.4 times 1/gm6, puts the Miller zero in the left half plane (about 23 MHz at tt) against the second pole

* estimated wire loads until the block is drawn
XWcp vcp vss cparasitic c=30f ; route to the Mp gates in the core
XWx  x vss cparasitic c=5f ; local node inside the block
.ends kutal_cmfb
