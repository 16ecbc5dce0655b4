* KUTAL headroom: VSD - VDSAT of M1 and M1c with no signal, the smaller of the two
* The extracted core renames its devices, so VDSAT comes from bench copies of one M1 finger and one
* M1c finger, each set to the terminal voltages that the operating point gives those devices. The
* core is placed in the deck itself, because signoff maps the core's inner nets (xcore.xcg.xp) to the
* extracted netlist only for an instance at the top of the deck; a net it cannot find voids the run.
.include ../spice/kutal_core.sp
.include ../spice/kutal_bias.sp
.include ../spice/kutal_cmfb.sp
.include ../spice/kutal_lna.sp
.include fixture.sp
.param vdd=1.2
Vdd vdd 0 {vdd}
Vemf emf 0 dc 0
Xcore inp inn outp outn lp ln vg vw vcas vb2 vb3 vcp vdd 0 kutal_core
Xsup inp inn lp ln vg vw vcas vb2 vb3 vcp trim2 trim1 trim0 vdd 0 kutal_support

* probe copies, one 5 um finger each
Xpm1 pd1 pg1 ps1 pb1 sg13_lv_pmos w=5u l=0.13u ng=1
Vpd1 pd1 0 0
Vpg1 pg1 0 0
Vps1 ps1 0 0
Vpb1 pb1 0 0
Xpm1c pd2 pg2 ps2 pb2 sg13_lv_pmos w=5u l=0.13u ng=1
Vpd2 pd2 0 0
Vpg2 pg2 0 0
Vps2 ps2 0 0
Vpb2 pb2 0 0
.control
op
let idd_op = -i(vdd)
let vsource = v(inp)
let vgate = v(xcore.xcg.gp)
let vmid = v(xcore.xcg.xp)
let vdrain = v(xcore.dp)
let vcascode = v(vcas)
let vwell = v(xcore.wp)

* second operating point with each probe at its device's terminal voltages
alter vps1 = vsource
alter vpg1 = vgate
alter vpd1 = vmid
alter vpb1 = vwell
alter vps2 = vmid
alter vpg2 = vcascode
alter vpd2 = vdrain
alter vpb2 = vwell
op
let m1_vsd_v = op1.vsource - op1.vmid
let m1c_vsd_v = op1.vmid - op1.vdrain
let m1_vdsat_v = abs(@n.xpm1.nsg13_lv_pmos[vdss])
let m1c_vdsat_v = abs(@n.xpm1c.nsg13_lv_pmos[vdss])

* I1 as 40 probe fingers
let i1_ma = 40e3 * abs(@n.xpm1.nsg13_lv_pmos[ids])
let m1_headroom_v = m1_vsd_v - m1_vdsat_v
let m1c_headroom_v = m1c_vsd_v - m1c_vdsat_v
print m1_vsd_v m1_vdsat_v m1c_vsd_v m1c_vdsat_v i1_ma
if op1.idd_op < 1e-3
  echo "no figure: the operating point draws less than 1 mA, so the bias did not start there"
else
  let headroom_v = min(m1_headroom_v, m1c_headroom_v)
  print m1_headroom_v m1c_headroom_v headroom_v
end
.endc
.end
