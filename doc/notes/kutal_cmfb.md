# Output common-mode amplifier (kutal_cmfb)

The output common mode of the LNA is sensed at ctr, the centre tap of the load, and held at vcmref
from kutal_bias. The amplifier drives vcp, the shared gate of the rppd-degenerated pMOS sources Mp
in kutal_sum, which supply M2 and M3. It is a two-stage Miller amplifier. The first stage is a pMOS
pair, MA on vcmref and MB on ctr, on the tail MT with the nMOS mirror MNA and MNB, and its output is
x. The second stage is the nMOS common source M6 against the pMOS source M7, with its drain at vcp.
The input pair is pMOS because both inputs sit near 0.3 V.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | |
| ctr | in | output centre tap, gate load only |
| vcmref | in | common-mode reference from kutal_bias, gate load only |
| ibn | bias | 15 uA at tt and code 100, sunk by kutal_bias, following the bias over corners and trim code |
| vcp | out | gate of Mp+ and Mp- in kutal_sum |

## Sign

A rise of ctr lowers the current of MB, so x falls, M6 conducts less and vcp rises. Mp then supplies
less current and ctr falls. The plant from vcp to ctr inverts, with a gain of 2.3 to 4.5 over
corners and codes, and its phase lag reaches 45 deg between 280 and 630 MHz. Swapping the gates of
MA and MB turns the loop into positive feedback, which latches the output common mode near 0 V or
near 0.9 V. The cmloop script proves the sign at low frequency before it gives a phase margin, and
the planted fault tests/faults/cm_swap.patch makes this swap.

## Bias and current

MPB carries ibn. MT mirrors half of it into the tail and M7 four times it into the second stage, so
the amplifier draws about 83 uA at tt and code 100, scaling with the bias over corners and codes.
ibn is 15 uA at tt: at 20 uA the tail was 9 mV short of its VDSAT at ss_hot with code 111, and at
15 uA it keeps 34 mV there.

M6 runs at 3/4 of the mirror's current density and at L = 1 um against the mirror's 2 um. This holds
x within 26 mV of na, so the systematic offset stays under 1.4 mV at every corner. M6 stays
saturated because vcp never falls below 0.26 V, which leaves at least 94 mV above its saturation
voltage.

## Compensation

The gates of the two Mp devices, 1920 um wide each, are the second stage's load. Cc (4.0 pF) in series with Rz
(2.6 kohm) from vcp to x splits the poles. The dominant pole is at x, and the loop's unity gain is
about gm1·H/(2π·Cc), where H is the plant gain. The second pole is set by gm6 (0.76 to 1.7 mS over
corners) against the capacitance at vcp. Rz is 2.0 to 4.4 times 1/gm6, so the Miller zero lies in
the left half plane at 1/(2π·Cc·(Rz - 1/gm6)), about 25 MHz at tt, and adds phase near the unity
gain. Note that phase margins above 90 deg in the table below come from this zero.

## Results

The table gives loop gain at low frequency, unity-gain frequency, phase margin and vcp for codes
000 / 100 / 111. It is simulated on the schematic by

    signoff sim sweeps/sweeps.toml cmloop --samples 0 --at code=0,4,7 --corner tt,ss_hot,ss_cold,ff_hot,ff_cold,ss_cold_fastpas,ff_hot_lowv,ff_hot_lowv_fastpas,ff_cold_lowv,ss_cold_highv,sf_hot_lowv,fs_hot_lowv,tt_lowv,tt_highv

| corner | loop gain (dB) | unity gain (MHz) | phase margin (deg) | vcp (V) |
|---|---|---|---|---|
| tt | 66.1 / 65.0 / 63.9 | 5.4 / 5.7 / 6.0 | 82.3 / 85.4 / 88.0 | 0.566 / 0.507 / 0.445 |
| ss_hot | 62.8 / 61.8 / 60.8 | 3.7 / 3.9 / 4.1 | 82.4 / 85.0 / 87.3 | 0.391 / 0.331 / 0.268 |
| ss_cold | 70.3 / 69.1 / 67.9 | 5.2 / 5.5 / 5.9 | 77.2 / 81.4 / 85.1 | 0.412 / 0.373 / 0.331 |
| ff_hot | 63.3 / 62.4 / 61.5 | 5.8 / 6.2 / 6.5 | 82.6 / 85.0 / 87.2 | 0.710 / 0.631 / 0.547 |
| ff_cold | 70.4 / 69.1 / 67.9 | 8.6 / 9.1 / 9.6 | 81.2 / 84.9 / 88.1 | 0.742 / 0.688 / 0.630 |
| ff_hot_lowv | 61.8 / 60.9 / 59.9 | 3.7 / 4.0 / 4.2 | 85.7 / 88.0 / 89.9 | 0.518 / 0.453 / 0.384 |
| ss_cold_fastpas | 70.0 / 68.8 / 67.6 | 6.9 / 7.5 / 7.9 | 71.2 / 75.3 / 78.9 | 0.395 / 0.353 / 0.308 |
| ff_hot_lowv_fastpas | 61.8 / 60.9 / 59.9 | 5.2 / 5.5 / 5.8 | 80.3 / 82.7 / 84.8 | 0.489 / 0.419 / 0.346 |
| ff_cold_lowv | 69.0 / 67.7 / 66.5 | 7.4 / 7.9 / 8.3 | 77.1 / 80.7 / 83.9 | 0.514 / 0.467 / 0.417 |
| ss_cold_highv | 71.8 / 70.5 / 69.2 | 6.2 / 6.7 / 7.1 | 82.4 / 86.7 / 90.5 | 0.638 / 0.591 / 0.540 |
| sf_hot_lowv | 62.9 / 62.0 / 61.0 | 4.5 / 4.8 / 5.0 | 81.1 / 83.7 / 86.0 | 0.479 / 0.414 / 0.347 |
| fs_hot_lowv | 61.7 / 60.7 / 59.6 | 4.2 / 4.4 / 4.6 | 82.4 / 84.8 / 86.9 | 0.405 / 0.340 / 0.272 |
| tt_lowv | 65.3 / 64.2 / 63.1 | 5.0 / 5.3 / 5.5 | 80.7 / 83.6 / 86.2 | 0.455 / 0.401 / 0.344 |
| tt_highv | 66.8 / 65.7 / 64.6 | 5.7 / 6.1 / 6.4 | 83.9 / 86.9 / 89.6 | 0.678 / 0.616 / 0.549 |

The least phase margin is 71.2 deg, at ss_cold with fast passives and code 000. vcp is lowest at
ss_hot and fs_hot_lowv, both with code 111 (0.268 and 0.272 V). The output common mode (ctr) lies within -0.51 to
+1.32 mV of vcmref at every entry of the table, from the optable bench run with the same corners and
codes. Over ten fixed-seed mismatch samples at tt and code 100, run by signoff on a copy of the cmloop deck
that also prints vcmref, the error has a standard deviation of 2.1 mV (worst sample +5.5 mV), and the
phase margin stays between 88.0 and 90.0 deg.
