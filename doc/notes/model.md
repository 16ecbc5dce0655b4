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
   Box-Muller transform, started from SEED, and draws at each of the model's steps, so Icarus and
   Verilator give the same sequence at the same steps (tests/test_modelfit.py compares 64 draws).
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

A testbench that changes vin on the model's own step races with it, and the two simulators settle
the race differently: Icarus reads the old value and Verilator the new one, so their outputs are one
step (10 ps) apart while the noise draws stay aligned. Driving vin half a step off the model's step
(as tb/kutal_lna_tone_tb.sv does) gives the same output in both.

## Other trim codes

NF_DB and IIP3_DBM are those of code 100 and the model keeps them at every code. On transistors both
follow the code, because the code sets the bias currents:

| corner | code | IIP3 (dBm) | NF at 400 MHz (dB) |
|---|---|---|---|
| tt | 000 | 0.11 | 2.80 |
| tt | 100 | -3.18 | 2.48 |
| tt | 111 | -5.32 | 2.23 |
| ss_hot | 000 | -3.05 | 3.24 |
| ss_hot | 100 | -5.23 | 2.93 |
| ss_hot | 111 | -6.78 | 2.70 |

These are schematic figures, from `signoff sim signoff/kutal.toml iip3 noise --corner tt,ss_hot
--at code=0,4,7 --schematic --samples 0` (IIP3 from -30 dBm tones at 400 and 420 MHz over 250 to
350 ns). At code 111 the model's IIP3 is therefore 2.1 dB (tt) and 1.6 dB (ss_hot) too high and its
NF 0.23 to 0.25 dB too high; at code 000 its IIP3 is 2.2 to 3.3 dB too low and its NF 0.3 dB too low. A chip
simulation at another code should take IIP3_DBM and NF_DB from this table. The model does not carry
them per code because each code's IIP3 needs a two-tone transient of its own, the longest part of
the bench, and the planted fault reruns the bench at six corners.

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
keeps the model fault's six runs in CI shorter.

This run's fit goes to the run folder as kutal_lna_CORNER.svh, once the model has run on it in
Icarus; `make model-params` copies the files of the six corners into model/params/, where they are
committed. The bench then reads the committed file of its corner, model/params/kutal_lna_CORNER.svh,
and runs the model with it in Icarus: a 1 mV tone at 400 MHz with the noise on
(tb/kutal_lna_tone_tb.sv, 100 ns after 100 ns of settling, correlated with sine and cosine). The
committed file, and not this run's fit, is what the model row judges, so a file left behind by a
change to the circuit fails. The bench prints:

| figure | meaning | row |
|---|---|---|
| gain_err_db | committed model's 400 MHz gain against the transistors', code 100 | model, at most 0.5 dB |
| params_stale | committed parameters that differ from this run's fit beyond the tolerances below | none |
| trim_step_min_db | smallest step between adjacent codes at 400 MHz | trim_step, at least 0.2 dB |
| trim_monotonic | 1 if the eight gains rise with the code | trim_monotonic, at least 1 |
| fit_gain_err_db | this run's fit's 400 MHz gain against the transistors', which gain_err_db becomes once the fit is committed | none |
| fit_band_error_db | worst error of the fitted form from 54 to 882 MHz | none |

The 400 MHz gain alone misses a file whose band edges, NF, IIP3 or trim steps have gone stale.
params_stale counts those, comparing the committed parameters with this run's fit, and the bench
names each one on its standard error:

| compared | tolerance |
|---|---|
| gain of the fitted form, anywhere from 54 to 882 MHz | 0.1 dB |
| NF_DB | 0.1 dB |
| IIP3_DBM | 0.3 dB |
| each of TRIM0_DB to TRIM7_DB | 0.05 dB |

A re-fit of an unchanged netlist does not trip them: two runs at tt on the schematic wrote
identical files, and the file's six digits round each parameter by far less than the tolerances.
They are still small against what they guard. The two-tone window alone moves IIP3 by up to
0.06 dB, and the smallest trim step is about 0.3 dB.

The bench exits non-zero, printing no figure, when ngspice, the fit, the NF or IIP3 script, or
Icarus fails or a raw file is missing. It does the same when the corner has no committed file or
the file cannot be read exactly: a macro other than KUTAL_LNA_CORNER, or a parameter that is
missing, repeated, unknown or not a finite number. A missing parameter is refused rather than left
to Icarus, which would take the model's default, the tt value. The message names this run's fit,
which `make model-params` copies even then. The crossings have no committed file, so `make
crossings` records the model bench as failed there. The model's defaults in kutal_lna_model.sv are
the tt file's values, and tests/test_modelfit.py fails until they are updated with that file.

At tt on the schematic the whole bench takes 9.1 s, against 8.9 s when it compared the fit with
itself. On the extracted core without wiring resistance it took about two minutes a corner, most
of it the transient (80 s) and the seven resets (4 s each: the extracted core is read again and its
operating point found again).

## Planted fault

tests/faults/peaking_30n.patch writes both peaking coils as 30 nH instead of 3 nH. Each then
resonates with the output and mixer capacitance inside the band, and the 400 MHz gain rises by
about 1.9 dB (19.92 dB at tt on the schematic). The gain, NF and S11 rows still pass. At tt on the
schematic the committed model misses by 2.11 dB, and the fitted form cannot follow the in-band peak
either: the fault's own fit misses by 1.03 dB at 400 MHz and by 1.62 dB over the band, so the model
row would fail even with that fit committed.
