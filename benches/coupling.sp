* KUTAL coupling: share of each pin reaching the gates and wells it drives, and the bias networks'
* time constants, from the high-pass corner of each network (schematic)
.include ../spice/kutal_core.sp
.include ../spice/kutal_bias.sp
.include ../spice/kutal_cmfb.sp
.include ../spice/kutal_lna.sp
.include fixture.sp
.param vdd=1.2
Vdd vdd 0 {vdd}
Vemf emf 0 dc 0 ac 1
Xlna inp inn outp outn trim2 trim1 trim0 vdd 0 kutal_lna
.control
ac dec 20 1e4 1e9
let kg = abs(v(xlna.xloop.xcore.xcg.gp) / v(inn))
let kw = abs(v(xlna.xloop.xcore.wp) / v(inn))
let k2 = abs(v(xlna.xloop.xcore.xsum.g2p) / v(inp))
let k3 = abs(v(xlna.xloop.xcore.xsum.g3p) / v(xlna.xloop.xcore.dp))
meas ac kg_400 find kg at=400e6
meas ac kw_400 find kw at=400e6
meas ac k2_400 find k2 at=400e6
meas ac k3_400 find k3 at=400e6
meas ac kg_max max kg
meas ac kw_max max kw
meas ac k2_max max k2
meas ac k3_max max k3

* each network's corner, where its share is 3 dB below its greatest
let kgn = kg / kg_max
let kwn = kw / kw_max
let k2n = k2 / k2_max
let k3n = k3 / k3_max
meas ac fg when kgn=0.7071 rise=1
meas ac fw when kwn=0.7071 rise=1
meas ac f2 when k2n=0.7071 rise=1
meas ac f3 when k3n=0.7071 rise=1
let tau_g_us = 1e6 / (2*pi*fg)
let tau_w_us = 1e6 / (2*pi*fw)
let tau_2_us = 1e6 / (2*pi*f2)
let tau_3_us = 1e6 / (2*pi*f3)
print tau_g_us tau_w_us tau_2_us tau_3_us
.endc
.end
