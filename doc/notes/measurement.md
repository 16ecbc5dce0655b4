# Measurement scripts

The figures that ngspice cannot give by itself are taken from its raw files by four short Python
scripts in tools/. They are product code and each has its tests in tests/. Every script exits with
status 2 and an `error:` line on stderr when its input is missing, truncated or garbled, so a
bench never prints a figure from a broken run.

## Raw files (rawfile.py)

A raw file is a run of plots. Each plot has a text header (Title, Date, Plotname, Flags, the
variable and point counts, and the Variables list) followed by its data, either binary
little-endian doubles (two a value when the plot is complex) or ASCII values. `read()` returns
every plot of the file or raises `RawFileError`. A missing or empty file, a malformed header line,
a variable count that disagrees with the list, fewer data than the header announces, a partial
last point, a non-number, or trailing bytes that are not another plot are each refused. Partial
data is never returned.

## Noise figure (nf.py)

The noise bench runs .noise from the source to the differential output and writes the
input-referred density, referred to the source, whose only noise is its resistance held at
T0 = 290 K. At each frequency

    NF(f) = 10 log10( inoise(f)^2 / (4 k T0 Rsource) )

with Rsource = 50 ohm differential. The script prints the greatest NF over 54 to 882 MHz with its
frequency (nf_max_db, nf_max_mhz) and the NF at 400 MHz (nf_400_db). Between sweep points NF is
interpolated linearly in log-frequency, and the band's end points must be covered by the sweep.
A density that is not finite and positive anywhere it is used is refused.

## IIP3 (iip3.py)

The IIP3 bench drives two tones of equal available power and writes the differential output of a
transient from the operating point. The script takes the whole number of common periods (50 ns
for tones 20 MHz apart on a 20 MHz grid) from the window start to the end of the record, resamples
them onto a uniform grid of at least 64 points a cycle of the highest frequency, and takes each
amplitude as the projection over the window, which is exact for whole cycles. ngspice's steps are
not uniform, so a raw whose largest step in the window exceeds 1/32 of that cycle is refused. A
periodic steady state leaves nothing one bin away from the four frequencies, so the largest
amplitude found there is the floor, and each tone and product must stand 20 dB above it. With Pin
the available power of each tone,

    IIP3_lo = Pin + 20 log10( A(f1) / A(2 f1 - f2) ) / 2
    IIP3_hi = Pin + 20 log10( A(f2) / A(2 f2 - f1) ) / 2

and iip3_dbm is the lower of the two.

The row's bench runs 350 ns and takes the window from 250 ns, where the slowest networks (the 2 nF
source blocks and the coupled gate and well networks, disturbed as the tones rectify) have settled:
on the 500 ns runs of the eight IIP3 cases of the CI run, the window from 250 ns read within
0.02 dB of the one from 400 ns. A window from 200 ns read within 0.06 dB on those eight, but gave
no figure at code 111 at ss_cold and at the crossing ss_cold_highv, where the product stood less
than ten times above the one-bin floor. The recorded runs against tone level and across the band keep
500 ns, because at small tones the product stands less far above the floor. Linear resampling of
the raw leaves a floor of its own that the one-bin test does not see: a cubic of known intercept
sampled at 50 ps read 0.02 dB lower than at 10 ps with the product 55 dB below the tones, and
0.2 dB lower with it 75 dB below. The bench's 63 ps steps therefore read IIP3 a few hundredths of
a dB low at -30 dBm tones, and steps of 69 ps moved it by 0.07 dB at tt.

## Loop gain (cmloop.py)

The common-mode loop is cut at vcp, the one node that carries it alone, by a 0 V source Vt from the
amplifier's output (side A, vcpa) to the Mp gates (side B, vcpg), and a current source It into
side A. Run 1 injects a voltage (Tv = -v(A)/v(B)), run 2 a current (Ti = (1 - i_AB)/i_AB with
i_AB the probe current from A into B), and Tian's method gives

    T = (Tv Ti - 1) / (Tv + Ti + 2)

so the closed loop goes as 1/(1 + T). The script first proves negative feedback: at the lowest
frequency T must be real and positive within 30 degrees and above 1. Only then does it find the
unity-gain crossings of |T| going down, interpolated in log-frequency, and print the phase margin
180 + arg T at the worst one, with arg T unwrapped from the lowest frequency. A positive loop, or
one whose gain never crosses 1, prints no pm_deg and says why.

## Recorded runs (sweeptable.py)

The sweep targets of the Makefile run `signoff sim` into a folder of their own and turn every
`name = number` line that the decks and these scripts printed into Markdown tables under
doc/results/, one a bench, with the command that made them. A run that printed no figure keeps
its reason in the table.
