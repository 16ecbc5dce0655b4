# LNA core (kutal_cg, kutal_sum, kutal_core)

The core is the input stage kutal_cg and the summing stage kutal_sum with its loads R_L. It is the
block that is drawn and extracted. The peaking coils, the bias generator and the common-mode
amplifier sit around it in kutal_lna.

## Input stage

Each input pMOS M1 takes its own pin on its source. The opposite pin drives its gate through C_g
and its own n-well through C_w, so the stage transconductance is

    Gm = gm1 (1 + k_g) + gmb1 (1 + k_w)

with k_g and k_w the shares of the opposite pin that reach the gate and the well. The 25 ohm match
needs Gm = 40 mS a side. A pMOS cascode M1c holds M1's drain still, so C_gd1 and C_db1 see a
Miller factor near 2 instead of R_D/Rs, and the coupling capacitors stay a few times the gate and
well loads. M1 and M1c of one side share an n-well (wp, wn) of their own, biased from vw through
rhigh with a forward body bias of 0.26 to 0.31 V, so the well current stays in nanoamperes.

At tt, code 100, M1 runs at 1.53 mA with gm1 = 16.9 mS and gmb1 = 3.2 mS, and k_g = 0.96, k_w =
0.93 at 400 MHz, so Gm = 39.4 mS against the 40 mS of a perfect match (schematic, `make optable`).
S11 over the band is set by the pin capacitance and the choke more than by Gm.

The CG drain carries M1's current and the signal. The room from the pin (vdd less about 10 mV of
choke drop) to the drain is vpin - I1·R_D, and it must hold both M1 and M1c above VDSAT at the hot
low-supply corners with code 111, where I1 is 20 % higher. It is budgeted with the corner's own R_D
and VDSAT, not typical figures. M1c is 300 um, 1.5 times M1, so its VDSAT at ss_hot with code 111 is
0.19 V where the first 80 um cascode had 0.28 V. R_D is 215 ohm (237 ohm at ss_hot). At the
tightest case, ff_hot_lowv_fastpas with code 111 (I1 = 2.41 mA), the room exceeds the two VDSATs by
0.14 V, and vcas from kutal_bias splits it equally between the two devices.

| condition, no signal | least VSD - VDSAT of M1 and M1c |
|---|---|
| ss_hot, codes 110 / 111 | 102 / 86 mV (M1) |
| ff_hot_lowv, codes 110 / 111 | 91 / 67 mV (M1c) |
| every corner and crossing, every code | 67 mV (ff_hot_lowv, code 111) |
| the same, core extracted with resistance | 59.8 mV (ff_hot_lowv, code 111) |

The figures are from the headroom bench on the schematic (`signoff sim sweeps/sweeps.toml headroom
--at code=0,1,2,3,4,5,6,7` at the six corners and the eight crossings). The bench sets bench copies
of one M1 finger and one M1c finger to the core's node voltages and reads their VDSAT, since the
extracted core keeps net names only. The headroom row holds the figure to 50 mV at ss_hot and
ff_hot_lowv with codes 110 and 111. The last table line is from `make headroom-codes` on the core
extracted with resistance ([headroom at every code](../results/headroom_codes.md)).

A lower R_D costs noise, because R_D's noise reaches the output uncancelled with a share of 4
(Rs/R_D) (g/(g+h))^2 of the source's. M3 is widened with it to keep g = gm3·R_D at 3.4, and NF at tt
went from 3.01 to 3.07 dB on the schematic. The two -30 dBm tones of the IIP3 row put about 0.4 mA
peak into each source, so the drain swings about 86 mV on each peak; the iip3 rows at code 111 hold
with -8.4 dBm at ff_hot_lowv.

## Summing stage and noise cancellation

M3 amplifies the CG drain and M2 the pin, and both sum into the output. M1's channel noise moves the
pin and the CG drain in opposite sign, so it cancels when h = g, with h = gm2 Rs and g = gm3 R_D.
The gain from the pin to the output is (gm2 + gm3 R_D/Rs) R_out. Every noise current at the output
(M2, M3, R_D through M3, Mp with its degeneration, R_L and the mixer) is divided by (h + g)^2, so the
design raises both. It takes h = 1.7 (M2 480 um at 5.2 mA, gm2 = 67 mS) and g = 3.4 (M3 100 um at
1.34 mA, gm3 = 15.9 mS), which leaves M1's noise partly cancelled.

M2 and M3 are AC-coupled and biased through rhigh from vb2 and vb3, the replicas in kutal_bias. A
resistor behind a coupling capacitor adds noise as 1/(R C^2) and settles as R C, so the noise at 54
MHz is won with capacitance (C2 = 24.4 pF). The networks settle in sequence on a fast supply ramp,
and their time constants at ss_cold stay within the start-up chain: tau_g = 0.24 us, tau_w = 0.25
us, tau_2 = 0.28 us and tau_3 = 0.14 us (`make optable`, coupling bench, schematic).

The outputs carry no DC into the load. The rppd-degenerated pMOS sources Mp supply M2 and M3, and the
common-mode loop drives their gate vcp to hold the centre tap at vcmref. Mp is 1920 um wide with 28
ohm of degeneration, so vcp stays at 0.26 V or more at every corner, crossing and trim code and the
amplifier's output device stays saturated. The degeneration drops 0.18 V at tt and keeps Mp's noise
near that of a resistor.

## Capacitors

Every coupling capacitor is written as the cap_cmim units that the layout draws, each within the
5625 um^2 of rule MIM.g: C_g and C_w three units of 52 x 52 um (4.06 pF each), C2 six, and C3 two
tall units of 9 x 149.6 um (2.03 pF each), one beside each column's C2 over its half of M3. That is
70,282 um^2 of MIM in the core against a budget of 0.1 mm^2. The top plate is the first terminal.

## Protection diodes

The gate nets of M1, M2 and M3 carry the MIM plates of their coupling capacitors, which hold more
metal than the kit's antenna rule Ant.b allows over the gate area without a diode. Each of the six
gate nets therefore has a minimum p+ diode in an n-well at vdd (the kit's dpantenna), reverse-biased
in operation. The kit's n+ diode (dantenna) was tried first, but its model stalls ngspice's
transient analysis.

## Schematic and drawn core

The schematic of the core carries no estimated wire loads, because the core is drawn: every row
of signoff/kutal.toml runs on the extracted core, and only the start-up bench builds its core from
these schematics, since no net separates the currents of M2 and M3.
