# Bias generator (kutal_bias)

kutal_bias sets every bias of the LNA from one constant-gm reference. It drives the gates and wells
of the core (vg, vw, vcas, vb2, vb3), the output common-mode reference vcmref and the bias current
of the common-mode amplifier (ibn). Every output except ibn sees gate or well loads only. It senses
the pins' DC level, so that M1's current does not depend on the chokes' resistance. The block
draws 499 uA from vdd at tt and code 100 (306 to 744 uA over corners and crossings, `make optable`),
and its start-up path carries at most 0.53 uA once the reference runs.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | |
| inp, inn | in | the LNA's pins, for their DC level, each through 237 kohm |
| trim2, trim1, trim0 | in | trim code at logic levels, reset code 100 |
| vg | out | gate bias of M1+ and M1- through their gate rhigh |
| vw | out | n-well bias of M1 and M1c, through the well rhigh |
| vcas | out | gate of the cascodes M1c+ and M1c- |
| vb2, vb3 | out | gate bias of M2 and M3 through R2 and R3 |
| vcmref | out | output common-mode reference for kutal_cmfb |
| ibn | out | sinks 15 uA at tt from the pMOS diode of kutal_cmfb |

## Reference and trim

An nMOS beta multiplier (XMN1 at 1x, XMN2 at 4x) with a pMOS 1:1 mirror forces I·R = VGS1 - VGS2,
about n·UT·ln 4 in moderate inversion. The transconductance of XMN1 is then set by the rppd ladder R
alone, and the current is 19.0 uA at tt and code 100. Every pMOS current source is a 2 um finger at
L = 1 um on np, and every nMOS sink a 1 um finger at L = 1 um on vn, so ratios are finger counts.

The ladder is R0 plus binary segments of a unit rppd r (4r, 2r, r), each shorted by an nMOS switch
whose width scales inversely with the segment. Code 000 gives -19.7 % and code 111 +21.7 % of the
reference current at tt. The top of R0 (node nref) is the reference probe of the start-up bench.

## Start-up

The zero-current state is not a DC solution of the loop, so the operating point lands in the
conducting state. On a supply ramp, the long pMOS XMS1 and the capacitor XCS hold ns high, and XMS3
pulls np down and vn up until the reference runs. XMS2, one unit finger on vn, then takes ns to 9 mV
and turns XMS3 off. XMS1 is a single 0.15/20 um device, so no node floats between two series devices
on a fast ramp.

## Input-stage biases

vg comes from a two-stage loop around a replica of M1 at 1/40 (XM1R, body at vw) with a replica of
M1c at 1/40 (XM1CR) on vcas. The loop compares the replica current with the reference at yg, where
XCY sets the dominant pole, and the shunt XMSH holds vg. The shunt sinks milliamperes when the
coupled gates of M1 pull vg up at power-up. XMPY is trimmed in simulation so that M1 carries
1.53 mA at tt.

M1's source is the pin, which sits below vdd by the choke's DC drop (9.8 mV at tt with the Q-10
model's 6.4 ohm), while the replica's source is at vdd. With the replica's gate on vg, the choke's
resistance set M1's current, and an ideal choke gave 12.5 % more current than the Q-10 model
(review finding V4). The replica's gate vr is therefore held above vg by 1.25 times the pins' drop.
Each pin reaches a sense node sp through 237 kohm of rhigh. The two pins' signals cancel there, and
to each pin the resistor is a shunt to AC ground that adds 1e-4 to the noise factor. A divider puts
sp at 0.56 of the pins' DC level, and an identical divider puts sv at 0.56 of vdd. An nMOS pair in
weak inversion with a pMOS mirror turns sv - sp into a current into vr, which returns to vg through
23 kohm of rppd. The pair's transconductance follows the reference's 1/R, so the shift is 1.25 times
the drop at every corner. The extra quarter makes up for M1's well and drain, which are referred to
the pin while the replica's are referred to vdd. The mirror diode is 1 um long, which puts its drain
within 60 mV of vr; with 2 um the pair's drains were 0.14 V apart and the shift read up to 15 mV
with no drop at all.

| corner | I1, Q-10 choke (mA) | ideal choke, 0 ohm | ideal choke, 10 ohm |
|---|---|---|---|
| tt | 1.526 | -0.02 % | -0.01 % |
| ss_hot | 1.496 | +1.58 % | -0.88 % |
| ss_cold | 0.963 | +1.32 % | -0.75 % |
| ff_hot | 2.217 | -0.62 % | +0.35 % |
| ff_cold | 1.520 | -2.54 % | +1.46 % |
| ff_hot_lowv | 1.583 | +0.27 % | -0.16 % |
| every crossing | | -0.93 to +1.80 % | -1.01 to +0.51 % |

The table is from the optable bench on the schematic, code 100 (`signoff sim sweeps/sweeps.toml
optable --schematic --at choke_rdc=-1,0,10` at the six corners and the eight crossings). The
choke run (`make chokes`) gives every row at tt and ss_hot with the three chokes.

The shift closes a positive loop through the choke: more current lowers the pins, which raises the
shift and the current. Its gain is gm1 · 1.25 · R_choke, about 0.13 with the Q-10 model and 0.2 at
10 ohm, so it is stable but slows M1's start-up by about 15 %. M1's error at ramp + 2 us at ss_cold
with code 111 on the 0.1 us ramp is 0.38 %, against 0.13 % with the replica's gate on vg.

vw is vdd less a fraction of a pMOS VSG plus a small I·R term on rppd, buffered by a flipped voltage
follower (FVF). The forward body bias of M1 (pin less well) stays between 0.25 and 0.31 V.

vcas puts the source of M1c (xp) in the middle of the room between the pin and the CG drain, so M1
and M1c keep equal room above VDSAT at every code and corner. The room is vpin - I1·R_D, and its
middle is vdd/2 + I1·R_D/2 less half the choke drop. XRTA and XRTB (20 kohm each, rppd like R_D)
put node t at vdd/2, and XMTI injects 44 uA at tt, 18 uA more than the replica below it takes, so
that t rises by about half of I1·R_D. Both currents come from the trimmed reference, so the term
follows the code. XMCD is one 5 um finger of M1c at M1c's current density (I1/60, 10/15 of the vg
replica's current through XMCS and XMCK), with its body at vw like M1c's well and its source on t.
vcas is then t less M1c's VSG, which puts M1c's source at t. XMCK's 2.4 uA through XRCK holds XMCD's
drain 0.24 V above its gate, so XMCD's VSD is close to M1c's and drain-induced barrier lowering does
not shift its VSG. The main sink XMCS sits on that drain, where it stays saturated; a sink on vcas
had only 5 mV above VDSAT at ss_hot (review finding D13). The injection was tuned in simulation so
that M1 and M1c keep equal room at the tightest case, ff_hot_lowv_fastpas with code 111 (71 mV each).
At ss_cold vcas falls to 0.08 V and XMCK leaves saturation; its lower current only raises XMCD's
VSD, and M1 and M1c keep at least 0.18 V there.

With no signal, the smaller VSD - VDSAT of M1 and M1c is at least 67 mV at every corner and
crossing and at all eight codes: 67 mV at ff_hot_lowv (M1c) and 71 mV at ff_hot_lowv_fastpas with
code 111, 86 mV at ss_hot with code 111 (headroom bench, schematic; kutal_core note).

vw and vcas each carry 8.4 pF of cap_cmim (one 75 x 75 um unit). Without them both nodes look
inductive near 10 MHz, and with the chokes removed the pins' common-mode conductance went negative
at tt and the fast corners (down to -1.07 mS at ff_hot, 10.7 MHz). The decoupling costs the start-up
figure nothing measurable. At ss_cold and code 100 it reads 0.64 % with it and 0.67 % without on the
0.1 us ramp, and 0.0019 % against 0.0016 % on the 10 us ramp.

## Summing-stage biases

vb2 and vb3 each come from a replica of its device in a cascode diode. The M2 replica XM2R is M2/48
(two 5 um fingers like M2's) and the M3 replica XM3R is M3/20 (two 2.5 um fingers like M3's). The
cascode gate vc lies one VGS above vcmref at the cascodes' own current density, so each replica
drain sits within 2 mV of the output common mode, where the drains of M2 and M3 sit. An FVF copies
each replica node to its pin. The level shift and the follower run at equal current from sinks 2 um long, which mirror their own
diode of the same length (XMLD), so the shunt's standing current follows the reference over corners.

Each FVF also copies its shunt current into its replica node (XMH2C at two, XMH3C at four times the
shunt). A current that the gates push into the pin then lowers the replica node, so the pin has a
negative output resistance of -1.2 kohm (vb2) and -4.8 kohm (vb3) at tt. Against the pair of gate
resistors that each drives this is 0.29 to 0.46 of R2/2 and 0.37 to 0.61 of R3/2 over the corners
and crossings (`make optable`, bias_out bench), so each gate network settles as if its resistor
were that much smaller, while its noise stays that of the full resistor. The ratio must stay below
1, since a gate network on a source of negative resistance is stable only while its total
resistance is positive. The standing part of the copy is included in the replica feed, which is
trimmed in simulation for 5.25 mA in M2 and 1.34 mA in M3 at tt.

The speed-up is needed because the start-up errors chain. Each input gate rides up with the opposite
pin on a fast ramp and M1 conducts only once its gate has fallen back near vg. The CG drain then
rises about 0.25 V (ss_cold) and kicks the gates of M3 through C3. Since the drain follows the decay
of M1's gate (about 0.23 us at ss_cold), which is close to R3·C3 (about 0.22 us), the error on M3's
gate decays at the slower of the two rates and is amplified by their near equality. With plain
followers the M3 current was 3.7 % off at ramp + 2 us at ss_cold, and R3 is now 20 kohm.

vg carries no such speed-up. A negative output resistance at vg, with its loop's inductive output
impedance and the coupling capacitors, drove the pins' common-mode conductance to -0.6 to -7.3 mS at
3 to 6 MHz. vb2 and vb3 carry no decoupling, because a shunt capacitor on a source of negative
resistance forms an unstable pole.

## vcmref and ibn

vcmref is 0.74 of an nMOS VGS at the reference density (CTAT, process-following) plus a PTAT term
from I_inj through the divider, and stays between 0.27 and 0.33 V over corners and crossings. XMIB
sinks ibn, 15 uA at tt, from the amplifier's pMOS diode. At 20 uA the amplifier's tail was 9 mV short
of VDSAT at ss_hot with code 111; at 15 uA it keeps at least 34 mV over every corner and crossing at
codes 000, 100 and 111, and the loop's phase margin is at least 71 deg there (schematic).

## Operating values

The bias voltages, the reference (nref, its voltage across R0), the currents of M1, M2 and M3, the
bias block's own supply current and the amplifier's are tabulated at every corner and crossing in
the operating point results (`make optable`, schematic) and at every trim code in the trim steps
(`make trim-steps`).

The start-up error at ramp + 2 us, the worst of the reference, M1, M2, M3, Mp and supply currents,
is 0.36 % with code 000 and 0.75 % with code 111 at ss_cold on the 0.1 us ramp, and 0.005 % and
0.008 % on the 10 us ramp (schematic). At ff_hot_lowv it is 0.11 % (code 100) and 0.20 % (code 111),
and at tt and ss_hot below 0.06 %. The error at ss_cold is M3's, set by the decay of M1's gate
network through C3, and M1's own is 0.38 %, slowed by the pin sense (Input-stage biases).

The bias_nodes bench ramps vdd and gives the least and greatest voltage of every internal node.
Every node stays between -11 mV (dd, ss_cold) and 1.279 V (vr at ff_cold, 1.32 V supply, 0.1 us
ramp) on the schematic (`make bias-nodes` records it with the core extracted).

The ycm bench drives both pins from one common-mode source with the chokes removed. The least real
part of the common-mode admittance from 1 MHz to 10 GHz is at least 0.86 mS (ff_hot, 13 MHz) at every
corner and crossing on the schematic, against 0.92 mS with the previous core and bias. The wider
M1c alone, with the previous bias, took it to 0.30 mS at ff_hot; the pin sense raises it again,
since without the shift it went to -0.70 mS there. `make ycm` records it with the core extracted.

## Mismatch

The larger replicas help less than their area suggests, because the replicas' own threshold
mismatch is only part of the spread. In a 200-sample run of the whole LNA's operating point on the
schematic, made while the block was designed (its deck is not kept), the M2 current spread 6.7 %
and the M3 current 8.1 % (standard deviation over mean), against 7.0 % and 8.6 % with the previous,
smaller replicas. A regression over those samples attributes the common part of the M2 current
(6.5 %) to the replica's threshold (4.2 mV, 5.5 %), the reference (2.2 %), the FVF offset (1.0 mV,
1.3 %), the feed and shunt copy (1.0 %), and 2.3 % that does not pass through vb2. For M3 (7.7 %)
the replica's threshold gives 5.5 mV (6.9 %) and the feed and copy 1.8 %. Halving the replica term
needs four times the replica area at the same current density, which is about 330 uA more for M2
alone and does not fit the 0.5 mA budget. A replica at longer L does not track, since an nMOS at
L = 0.26 um needs 144 to 154 mV less VGS than one at 0.13 um for the same current per square. The
recorded effect on the LNA is the 30-sample run of gain, NF and S11 (`make mismatch30`).
