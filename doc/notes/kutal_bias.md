# Bias generator (kutal_bias)

kutal_bias sets every bias of the LNA from one constant-gm reference. It drives the gates and wells
of the core (vg, vw, vcas, vb2, vb3), the output common-mode reference vcmref and the bias current
of the common-mode amplifier (ibn). Every output except ibn sees gate or well loads only. The block
draws 448 uA from vdd at tt and code 100, and its start-up path carries at most 0.53 uA once the
reference runs.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | |
| trim2, trim1, trim0 | in | trim code at logic levels, reset code 100 |
| vg | out | gate bias of M1+ and M1- through their gate rhigh |
| vw | out | n-well bias of M1 and M1c, through the well rhigh |
| vcas | out | gate of the cascodes M1c+ and M1c- |
| vb2, vb3 | out | gate bias of M2 and M3 through R2 and R3 |
| vcmref | out | output common-mode reference for kutal_cmfb |
| ibn | out | sinks 20 uA at tt from the pMOS diode of kutal_cmfb |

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

vg comes from a two-stage loop around a replica of M1 at 1/40 (XM1R, body at vw) with its cascode at
vcas. The loop compares the replica current with the reference at yg, where XCY sets the dominant
pole, and the shunt XMSH holds vg. The shunt sinks milliamperes when the coupled gates of M1 pull vg
up at power-up. XMPY is trimmed in simulation so that M1 carries 1.52 mA at tt with the choke's DC drop on the pins.

vw is vdd less a fraction of a pMOS VSG plus a small I·R term on rppd, buffered by a flipped voltage
follower (FVF). The forward body bias of M1 (pin less well) stays between 0.25 and 0.31 V.

vcas is a pMOS diode (XMCD) below vw, at about the current density of M1c, sunk by the rppd resistor
XRCS. A resistor needs no saturation room, where the nMOS sink of the previous bias kept only 5 mV
above its VDSAT at ss_hot. vcas sits 23 to 56 mV lower than with the previous bias at the hot
low-supply corners (up to 123 mV lower at ff_cold), which leaves M1 at least 5 mV and M1c at least
86 mV above VDSAT at every corner and crossing, where M1 was up to 30 mV short before.

vw and vcas each carry 8.4 pF of cap_cmim (one 75 x 75 um unit). Without them both nodes look
inductive near 10 MHz, and with the chokes removed the pins' common-mode conductance went negative
at tt and the fast corners (down to -1.07 mS at ff_hot, 10.7 MHz). The decoupling costs the start-up
figure nothing measurable. At ss_cold and code 100 it reads 0.64 % with it and 0.67 % without on the
0.1 us ramp, and 0.0019 % against 0.0016 % on the 10 us ramp.

## Summing-stage biases

vb2 and vb3 each come from a replica of its device in a cascode diode. The M2 replica XM2R is M2/48
(two 5 um fingers like M2's) and the M3 replica XM3R is M3/17 (two 2.5 um fingers like M3's). The
cascode gate vc lies one VGS above vcmref at the cascodes' own current density, so each replica
drain sits within 2 mV of the output common mode, where the drains of M2 and M3 sit. An FVF copies
each replica node to its pin. The level shift and the follower run at equal current from sinks 2 um long, which mirror their own
diode of the same length (XMLD), so the shunt's standing current follows the reference over corners.

Each FVF also copies its shunt current into its replica node (XMH2C at two, XMH3C at six times the
shunt). A current that the gates push into the pin then lowers the replica node, so the pin has a
negative output resistance of about -1.2 kohm (vb2) and -7.3 kohm (vb3) at tt. Against the pair of
gate resistors this is 0.28 to 0.43 of R2/2 and 0.37 to 0.63 of R3/2 over corners and crossings, so
each gate network settles as if its resistor were that much smaller, while its noise stays that of
the full resistor. The total resistance of each network stays positive at every corner. The standing
part of the copy is included in the replica feed, which is trimmed in simulation for 5.25 mA in M2
and 1.14 mA in M3 at tt.

The speed-up is needed because the start-up errors chain. Each input gate rides up with the opposite
pin on a fast ramp and M1 conducts only once its gate has fallen back near vg. The CG drain then
rises about 0.25 V (ss_cold) and kicks the gates of M3 through C3. Since the drain follows the decay
of M1's gate (about 0.23 us at ss_cold), which is close to R3·C3 (about 0.22 us), the error on M3's
gate decays at the slower of the two rates and is amplified by their near equality. With plain
followers the M3 current was 3.7 % off at ramp + 2 us at ss_cold.

vg carries no such speed-up. A negative output resistance at vg, with its loop's inductive output
impedance and the coupling capacitors, drove the pins' common-mode conductance to -0.6 to -7.3 mS at
3 to 6 MHz. vb2 and vb3 carry no decoupling, because a shunt capacitor on a source of negative
resistance forms an unstable pole.

## vcmref and ibn

vcmref is 0.74 of an nMOS VGS at the reference density (CTAT, process-following) plus a PTAT term
from I_inj through the divider, and stays between 0.27 and 0.33 V over corners and crossings. XMIB
sinks ibn from the amplifier's pMOS diode.

## Operating values

Operating points of the whole LNA on the schematic at code 100, solved with .op on the netlist that
the start-up bench builds at each corner. Currents in uA unless marked.

| corner | I_ref | ibn | supply | vg (V) | vw (V) | body bias (V) | vcas (V) | vb2 (V) | vb3 (V) | vcmref (V) | M1 (mA) | M2 (mA) | M3 (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 19.0 | 20.0 | 448 | 0.674 | 0.907 | 0.284 | 0.253 | 0.542 | 0.573 | 0.310 | 1.52 | 5.25 | 1.14 |
| ss_hot | 18.7 | 18.0 | 434 | 0.505 | 0.792 | 0.279 | 0.159 | 0.563 | 0.596 | 0.331 | 1.50 | 5.10 | 1.10 |
| ss_cold | 11.7 | 11.3 | 270 | 0.481 | 0.817 | 0.257 | 0.140 | 0.597 | 0.625 | 0.316 | 0.94 | 3.27 | 0.71 |
| ff_hot | 28.3 | 30.9 | 673 | 0.867 | 1.001 | 0.305 | 0.378 | 0.487 | 0.521 | 0.310 | 2.22 | 7.76 | 1.67 |
| ff_cold | 18.4 | 21.4 | 440 | 0.834 | 1.031 | 0.279 | 0.363 | 0.522 | 0.551 | 0.287 | 1.46 | 5.14 | 1.11 |
| ss_cold_fastpas | 14.9 | 14.1 | 343 | 0.462 | 0.813 | 0.259 | 0.127 | 0.611 | 0.640 | 0.326 | 1.18 | 4.13 | 0.90 |
| ff_hot_lowv | 20.2 | 21.4 | 478 | 0.649 | 0.803 | 0.267 | 0.259 | 0.459 | 0.490 | 0.278 | 1.62 | 5.47 | 1.18 |
| ff_hot_lowv_fastpas | 25.7 | 26.3 | 603 | 0.623 | 0.795 | 0.272 | 0.238 | 0.478 | 0.511 | 0.295 | 2.02 | 6.94 | 1.50 |
| ff_cold_lowv | 16.4 | 17.5 | 387 | 0.592 | 0.823 | 0.249 | 0.217 | 0.514 | 0.542 | 0.274 | 1.30 | 4.52 | 0.98 |
| ss_cold_highv | 13.4 | 14.5 | 318 | 0.722 | 1.022 | 0.291 | 0.278 | 0.606 | 0.634 | 0.332 | 1.09 | 3.83 | 0.83 |
| sf_hot_lowv | 22.0 | 21.8 | 513 | 0.603 | 0.802 | 0.267 | 0.227 | 0.546 | 0.580 | 0.329 | 1.74 | 5.89 | 1.27 |
| fs_hot_lowv | 21.7 | 21.7 | 507 | 0.530 | 0.784 | 0.285 | 0.170 | 0.493 | 0.526 | 0.295 | 1.73 | 5.98 | 1.29 |
| tt_lowv | 17.9 | 18.0 | 417 | 0.553 | 0.805 | 0.266 | 0.186 | 0.537 | 0.568 | 0.302 | 1.42 | 4.89 | 1.06 |
| tt_highv | 20.1 | 21.9 | 475 | 0.795 | 1.010 | 0.300 | 0.325 | 0.546 | 0.577 | 0.317 | 1.60 | 5.57 | 1.20 |

## Verification

Start-up error at ramp + 2 us, the worst of the reference, M1, M2, M3, Mp and supply currents, on
the schematic, for codes 000 / 100 / 111, from

    signoff sim sweeps/crossings.toml startup --samples 0 --at code=0,4,7 --corner CORNERS

| corner | 0.1 us ramp (%) | 10 us ramp (%) |
|---|---|---|
| tt | 0.00055 / 0.00097 / 0.0014 | 2.5e-6 / 5.6e-6 / 7.9e-6 |
| ss_hot | 0.0072 / 0.012 / 0.016 | 3.8e-5 / 6.2e-5 / 8.6e-5 |
| ss_cold | 0.48 / 0.64 / 0.78 | 0.0013 / 0.0019 / 0.0026 |
| ff_hot | 7.4e-6 / 5.5e-8 / 4.9e-8 | 2.7e-8 / 1.3e-7 / 5.5e-8 |
| ff_cold | 0.0041 / 1.2e-5 / 2.0e-5 | 1.1e-5 / 1.7e-7 / 1.2e-7 |
| ss_cold_fastpas | 0.00015 / 1.5e-5 / 2.4e-5 | 6.1e-8 / 4.3e-8 / 1.5e-7 |
| ff_hot_lowv | 0.0075 / 0.012 / 0.016 | 4.7e-5 / 7.1e-5 / 9.4e-5 |
| ff_hot_lowv_fastpas | 6.1e-5 / 2.8e-8 / 2.2e-8 | 1.5e-7 / 3.9e-8 / 1.3e-8 |
| ff_cold_lowv | 4.9e-6 / 1.1e-5 / 1.8e-5 | 4.4e-8 / 9.2e-8 / 1.4e-7 |
| ss_cold_highv | 0.49 / 0.66 / 0.81 | 0.0018 / 0.0025 / 0.0033 |
| sf_hot_lowv | 2.3e-5 / 5.0e-5 / 8.6e-5 | 1.5e-7 / 6.3e-7 / 7.0e-7 |
| fs_hot_lowv | 9.4e-5 / 6.0e-5 / 9.9e-5 | 1.8e-7 / 4.6e-7 / 8.0e-7 |
| tt_lowv | 0.00048 / 0.00088 / 0.0013 | 3.0e-6 / 4.8e-6 / 7.0e-6 |
| tt_highv | 0.00059 / 0.0010 / 0.0015 | 3.2e-6 / 6.6e-6 / 8.6e-6 |

The remaining error at ss_cold is M3's, set by the decay of M1's gate network through C3.

The bias_nodes bench ramps vdd in 0.1 us and gives the least and greatest voltage of every internal
node. At ss_cold every node stays between -11 mV (dd) and 1.048 V (vb2r), and at ff_hot between 0 V
and 1.020 V (wa).

The ycm bench drives both pins from one common-mode source with the chokes removed. The least real
part of the common-mode admittance from 1 MHz to 10 GHz is positive at every corner and crossing:

| corner | least Re(Ycm) (mS) | at (MHz) |
|---|---|---|
| tt | 1.38 | 6.8 |
| ss_hot | 2.03 | 5.1 |
| ss_cold | 1.40 | 5.2 |
| ff_hot | 0.99 | 8.3 |
| ff_cold | 1.36 | 10.5 |
| ss_cold_fastpas | 1.01 | 7.2 |
| ff_hot_lowv | 1.89 | 5.5 |
| ff_hot_lowv_fastpas | 1.64 | 7.4 |
| ff_cold_lowv | 1.19 | 7.9 |
| ss_cold_highv | 1.51 | 8.5 |
| sf_hot_lowv | 1.80 | 6.2 |
| fs_hot_lowv | 2.10 | 6.2 |
| tt_lowv | 1.49 | 6.3 |
| tt_highv | 1.38 | 7.2 |

## Mismatch

The spread of the currents of M2+, M3+ and M1+ over fixed-seed mismatch samples at tt, from the
operating point of the whole LNA on the schematic, is given below as the standard deviation over the
mean. The previous bias (an M2 replica of 7.5 um in two fingers and an M3 replica of one 2.5 um
finger) is given on the same seed numbers.

| samples | design | M2 | M3 | M1 |
|---|---|---|---|---|
| 30 | previous | 6.5 % | 9.5 % | 3.6 % |
| 30 | this design | 6.9 % | 8.4 % | 4.4 % |
| 200 | previous | 7.0 % | 8.6 % | 4.5 % |
| 200 | this design | 6.7 % | 8.1 % | 4.4 % |

The larger replicas help less than their area suggests, because the replicas' own threshold mismatch
is only part of the spread. A regression over the 200 samples attributes the common part of the M2
current (6.5 %) to the replica's threshold (4.2 mV, 5.5 %), the reference (2.2 %), the FVF offset
(1.0 mV, 1.3 %), the feed and shunt copy (1.0 %), and 2.3 % that does not pass through vb2. For M3
(7.7 %) the replica's threshold gives 5.5 mV (6.9 %) and the feed and copy 1.8 %. Halving the
replica term needs four times the replica area at the same current density, which is about 330 uA
more for M2 alone and does not fit the 0.5 mA budget. A replica at longer L does not track, since an
nMOS at L = 0.26 um needs 144 to 154 mV less VGS than one at 0.13 um for the same current per
square.
