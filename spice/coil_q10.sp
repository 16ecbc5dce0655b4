* coil_q10: lumped coil of quality factor 10 at both band edges (architecture, fixed bench definitions).
* L in series with Rs, the pair shunted by Rp, with f1 = 54 MHz and f2 = 882 MHz:
*   Rp = 10 * 2*pi*L * (f1 + f2)
*   Rs = (2*pi*L)^2 * f1 * f2 / Rp
* so that 1/Q = Rs/(w*L) + w*L/Rp equals 1/10 at f1 and at f2 and Q >= 10 between them
* (greatest, about 21, at sqrt(f1*f2) = 218 MHz). The kit has no inductor model for ngspice,
* so the choke and the peaking coils are this model; its resistors make their thermal noise.
* A non-negative rdc replaces the model by an ideal L with rdc in series (no Rp), for the choke sweep.
.subckt coil_q10 a b l=10n rdc=-1
.param rp_q = {10 * 6.283185307 * l * (54e6 + 882e6)}
.param rs_q = {(6.283185307 * l) ** 2 * 54e6 * 882e6 / rp_q}
L1 a m {l}
R1 m b {rdc < 0 ? rs_q : max(rdc, 1e-6)}
R2 a b {rdc < 0 ? rp_q : 1e12}
.ends coil_q10
