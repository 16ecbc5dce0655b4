# Real-number model (kutal_lna_model)

model/kutal_lna_model.sv is a real-number SystemVerilog model of the whole LNA for the tuner's chip
simulations. It takes the differential pin voltage v(inp) - v(inn) as a real, the 3-bit trim code,
and gives the differential output v(outp) - v(outn) into the mixer. It runs at a fixed step of 10 ps
(STEP_NS) in Icarus 13 and Verilator 5.

## Equations

Each step the model computes, in order:

1. x = vin + e, with e a Gaussian sample of variance (F - 1) k T0 Rs / (2 T), where F is the noise
   factor from NF_DB, T0 = 290 K, Rs = 50 ohm and T the step. This is the noise that the LNA adds,
   referred to matched pins, white up to half the step rate. The generator is xorshift32 with the
   Box-Muller transform, started from SEED, so a run repeats exactly in one simulator. Icarus and
   Verilator give different draws.
2. u = HP(x), the high-pass band edge s / (s + wh), wh = 2 pi F_HP_HZ.
3. c = u - k3 u^3 with k3 = 4 / (3 A3^2) and A3 = sqrt(2 Rs P3), P3 the intercept IIP3_DBM. A3 is the
   pin amplitude of each tone at the intercept when the pins are matched. Beyond the cubic's peak,
   |u| > 1 / sqrt(3 k3), c is held at the peak value, so a large signal clips instead of folding back.
4. y = LP(c), the low-pass band edge wl^2 / (s^2 + s wl / Q_LP + wl^2), wl = 2 pi F_LP_HZ.
5. vout = 10^((GAIN_DB + TRIMk_DB) / 20) y, with k the trim code.

Both filters are the bilinear transform of their s-domain form at the model's step. At 400 MHz and a
10 ps step the frequency warping is 5e-5 relative, so the model's gain at 400 MHz is that of its
s-domain form within 0.001 dB (tests/test_modelfit.py checks 0.02 dB in Icarus).

| parameter | meaning |
|---|---|
| GAIN_DB | passband gain of the fitted form at code 100 (dB) |
| F_HP_HZ | high-pass pole (Hz) |
| F_LP_HZ, Q_LP | low-pass pole pair (Hz) and its Q |
| NF_DB | noise figure at 400 MHz, code 100 (dB) |
| IIP3_DBM | two-tone intercept at 400 and 420 MHz, -30 dBm tones, code 100 (dBm available) |
| TRIM0_DB to TRIM7_DB | 400 MHz gain at each trim code relative to code 100 (dB) |
| NOISE | 1 adds the noise, 0 leaves it out |
| SEED | start of the noise generator |
| STEP_NS | fixed step (ns) |

The model leaves out the input match (S11), the dependence of NF, IIP3 and the trim steps on
frequency, the common-mode path, the supply and start-up. The NF at the band edges is about 0.5 dB
above the 400 MHz figure the model carries (see the datasheet's curves).

## Fit

tools/modelbench.py is the model bench, a command bench of `signoff/kutal.toml` run at every
corner. It includes signoff's header and netlist of the corner (the core extracted) and runs:

- benches/model.sp in one ngspice process with KLU: the operating point, an AC sweep of
  v(outp,outn)/v(inp,inn) from 1 MHz to 10 GHz at code 100, the 400 MHz gain at code 100, a two-tone
  transient at 400 and 420 MHz with -30 dBm tones to 300 ns, and the 400 MHz gain at the seven other
  codes by alterparam and reset;
- benches/model_noise.sp in a second process, because KLU breaks .noise: the input-referred noise at
  400 MHz, code 100.

tools/modelfit.py then fits GAIN_DB, F_HP_HZ, F_LP_HZ and Q_LP by least squares on the gain in dB
over 1 MHz to 3 GHz, takes the trim steps from the eight 400 MHz gains, NF from the noise run (the
project's NF script) and IIP3 from the transient over 200 to 300 ns (the project's IIP3 script).
The two-tone window from 200 ns gave the IIP3 of the 400 to 500 ns window within 0.06 dB at the
six corners and two codes of the IIP3 row; it is 50 ns shorter than the IIP3 row's own window, which
keeps the model fault's six runs in CI shorter, and it gave a figure at code 100 at the six corners
and the eight crossings (`make crossings`). The fitted model then runs in Icarus with a 1 mV tone at
400 MHz and its noise on (tb/kutal_lna_tone_tb.sv, 100 ns after 100 ns of settling, correlated with
sine and cosine), and the bench prints:

| figure | meaning | row |
|---|---|---|
| gain_err_db | model's 400 MHz gain against the transistors', code 100 | model, at most 0.5 dB |
| trim_step_min_db | smallest step between adjacent codes at 400 MHz | trim_step, at least 0.2 dB |
| trim_monotonic | 1 if the eight gains rise with the code | trim_monotonic, at least 1 |
| fit_band_error_db | worst error of the fitted form from 54 to 882 MHz | none |

The bench exits non-zero, printing no figure, when ngspice, the fit, the NF or IIP3 script, or
Icarus fails or a raw file is missing. It writes the corner's parameters to the run folder as
kutal_lna_CORNER.svh; `make model-params` copies those of the six corners into model/params/.

A whole bench takes about two minutes a corner, most of it the transient (80 s) and the seven resets
(4 s each: the extracted core is read again and its operating point found again).

## Planted fault

tests/faults/peaking_30n.patch writes both peaking coils as 30 nH instead of 3 nH. Each then
resonates with the output and mixer capacitance inside the band, and the 400 MHz gain rises by
1.8 dB to 19.6 dB at tt (core extracted). The gain, NF and S11 rows still pass, but the fitted form cannot follow the
in-band peak: in the CI run's fault check the model's 400 MHz gain misses by 0.69 to 1.10 dB over
the six corners (0.89 dB at tt, with a fit error of 1.24 dB over the band), and the model row
fails.
