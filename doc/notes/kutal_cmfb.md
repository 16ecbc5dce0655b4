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
| ibn | bias | 20 uA at tt and code 100, sunk by kutal_bias, following the bias over corners and trim code |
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
the amplifier draws 110 uA at tt and code 100 (91 uA at code 000 and 131 uA at code 111). Over all
corners, crossings and codes it draws 51 to 203 uA, least at ss_cold with code 000 and most at
ff_hot with code 111.

M6 runs at 3/4 of the mirror's current density and at L = 1 um against the mirror's 2 um. This holds
x within 26 mV of na, so the systematic offset stays under 1.4 mV at every corner. M6 stays
saturated because vcp never falls below 0.26 V, which leaves at least 94 mV above its saturation
voltage.

## Compensation

The gates of the two Mp devices, 1920 um wide each, are the second stage's load. Cc (4.0 pF) in series with Rz
(2.6 kohm) from vcp to x splits the poles. The dominant pole is at x, and the loop's unity gain is
about gm1·H/(2π·Cc), where H is the plant gain. The second pole is set by gm6 (0.92 to 2.0 mS over
corners) against the capacitance at vcp. Rz is 2.4 to 5.3 times 1/gm6, so the Miller zero lies in
the left half plane at 1/(2π·Cc·(Rz - 1/gm6)), about 21 MHz at tt, and adds phase near the unity
gain. Note that phase margins above 90 deg in the table below come from this zero.

## Results

The table gives loop gain at low frequency, unity-gain frequency, phase margin and vcp for codes
000 / 100 / 111. It is simulated on the schematic, with the core's estimated wire loads, by

    signoff sim sweeps/sweeps.toml cmloop --samples 0 --at code=0,4,7 --corner tt,ss_hot,ss_cold,ff_hot,ff_cold,ss_cold_fastpas,ff_hot_lowv,ff_hot_lowv_fastpas,ff_cold_lowv,ss_cold_highv,sf_hot_lowv,fs_hot_lowv,tt_lowv,tt_highv

| corner | loop gain (dB) | unity gain (MHz) | phase margin (deg) | vcp (V) |
|---|---|---|---|---|
| tt | 66.0 / 65.0 / 64.0 | 6.7 / 7.2 / 7.5 | 85.9 / 89.2 / 92.1 | 0.574 / 0.517 / 0.456 |
| ss_hot | 62.9 / 62.0 / 61.0 | 4.6 / 4.9 / 5.1 | 85.8 / 88.7 / 91.1 | 0.399 / 0.340 / 0.278 |
| ss_cold | 70.1 / 69.0 / 67.9 | 6.5 / 7.0 / 7.5 | 80.8 / 85.3 / 89.2 | 0.420 / 0.382 / 0.342 |
| ff_hot | 63.3 / 62.5 / 61.6 | 7.2 / 7.7 / 8.1 | 86.5 / 89.1 / 91.4 | 0.718 / 0.640 / 0.556 |
| ff_cold | 70.0 / 68.8 / 67.7 | 10.9 / 11.6 / 12.3 | 84.9 / 88.9 / 92.4 | 0.749 / 0.697 / 0.641 |
| ss_cold_fastpas | 69.9 / 68.7 / 67.6 | 8.8 / 9.4 / 10.0 | 74.0 / 78.5 / 82.5 | 0.403 / 0.363 / 0.320 |
| ff_hot_lowv | 61.8 / 61.0 / 60.1 | 4.7 / 4.9 / 5.2 | 89.2 / 91.7 / 93.8 | 0.525 / 0.461 / 0.393 |
| ff_hot_lowv_fastpas | 61.9 / 61.0 / 60.0 | 6.4 / 6.8 / 7.1 | 84.1 / 86.6 / 88.8 | 0.496 / 0.428 / 0.355 |
| ff_cold_lowv | 68.7 / 67.5 / 66.4 | 9.3 / 10.0 / 10.5 | 80.3 / 84.4 / 87.9 | 0.520 / 0.475 / 0.428 |
| ss_cold_highv | 71.6 / 70.4 / 69.2 | 8.0 / 8.6 / 9.2 | 86.5 / 91.1 / 95.1 | 0.647 / 0.602 / 0.553 |
| sf_hot_lowv | 63.1 / 62.2 / 61.3 | 5.7 / 6.0 / 6.3 | 84.4 / 87.3 / 89.8 | 0.491 / 0.429 / 0.364 |
| fs_hot_lowv | 61.5 / 60.5 / 59.3 | 5.0 / 5.3 / 5.5 | 86.1 / 88.6 / 90.7 | 0.398 / 0.331 / 0.261 |
| tt_lowv | 65.3 / 64.2 / 63.2 | 6.2 / 6.6 / 6.9 | 84.1 / 87.3 / 90.1 | 0.463 / 0.410 / 0.355 |
| tt_highv | 66.8 / 65.7 / 64.7 | 7.2 / 7.7 / 8.1 | 87.6 / 91.0 / 93.9 | 0.687 / 0.626 / 0.561 |

The least phase margin is 74.0 deg, at ss_cold with fast passives and code 000. vcp is lowest at
fs_hot_lowv and at ss_hot, both with code 111. The output common mode (ctr) lies within -0.51 to
+1.32 mV of vcmref at every entry of the table, from the optable bench run with the same corners and
codes. Over ten fixed-seed mismatch samples at tt and code 100, run by signoff on a copy of the cmloop deck
that also prints vcmref, the error has a standard deviation of 2.1 mV (worst sample +5.5 mV), and the
phase margin stays between 88.0 and 90.0 deg.
