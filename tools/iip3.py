"""Two-tone IIP3 from an ngspice transient raw file, the worse of the two IM3 products.

Usage: python3 tools/iip3.py RAW --signal vout --pin-dbm -30 --f1 400e6 --f2 420e6
                             --start 6e-7 [--period 50e-9]
"""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402

SAMPLES_PER_CYCLE = 64       # uniform grid density, per cycle of the highest frequency
RAW_STEPS_PER_CYCLE = 32     # the raw's largest step may be at most 1/32 of that cycle
FLOOR_MARGIN = 10.0          # a tone or product must stand 20 dB above the floor


class MeasureError(ValueError):
    """The data cannot give the figure asked for."""


def load(path, signal: str) -> tuple[np.ndarray, np.ndarray]:
    """time and the named signal from the raw file's transient plot."""
    plots = rawfile.read(path)
    try:
        plot = rawfile.find_plot(plots, "time", signal)
    except KeyError as e:
        raise MeasureError(f"{path}: {e.args[0]}") from None
    t, y = plot["time"], plot[signal]
    if np.iscomplexobj(t) or np.iscomplexobj(y):
        raise MeasureError(f"{path}: transient plot is complex; expected real data")
    return t.astype(float), y.astype(float)


def amplitude(t: np.ndarray, y: np.ndarray, f: float) -> float:
    """Amplitude of the tone at f by projection on cosine and sine over the grid t."""
    return 2.0 / t.size * abs(np.sum(y * np.exp(-2j * np.pi * f * t)))


def window(t, y, start: float, period: float, fmax: float):
    """Uniform resampling of y over the whole periods from start; returns (t_u, y_u)."""
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise MeasureError("time is not finite and increasing")
    if t[0] > start or t[-1] <= start:
        raise MeasureError(f"record {t[0]:g}..{t[-1]:g} s does not reach --start {start:g} s")
    n = math.floor((t[-1] - start) / period + 1e-6)
    if n < 2:
        raise MeasureError(f"window {start:g}..{t[-1]:g} s holds {n} period(s) of "
                           f"{period:g} s; at least 2 needed")
    stop = start + n * period
    cycle = 1.0 / fmax
    inside = (t >= start) & (t <= stop)
    idx = np.flatnonzero(inside)
    idx = np.arange(max(idx[0] - 1, 0), min(idx[-1] + 2, t.size))   # bracketing points
    step = np.max(np.diff(np.clip(t[idx], start, stop)))
    if step > cycle / RAW_STEPS_PER_CYCLE * (1 + 1e-6):
        raise MeasureError(f"largest raw step in the window is {step:g} s, above "
                           f"1/{RAW_STEPS_PER_CYCLE} of the {fmax:g} Hz cycle "
                           f"({cycle / RAW_STEPS_PER_CYCLE:g} s)")
    if not np.all(np.isfinite(y[idx])):
        raise MeasureError("signal is not finite inside the window")
    per_period = SAMPLES_PER_CYCLE * math.ceil(period * fmax - 1e-6)
    m = n * per_period
    tu = start + np.arange(m) * (n * period / m)
    return tu, np.interp(tu, t, y)


def measure(t, y, pin_dbm: float, f1: float, f2: float, start: float,
            period: float = 50e-9) -> dict[str, float]:
    """iip3_dbm, iip3_lo_dbm, iip3_hi_dbm from a two-tone record."""
    lo, hi = 2 * f1 - f2, 2 * f2 - f1
    if not (0 < f1 < f2 and lo > 0 and period > 0):
        raise MeasureError(f"need 0 < f1 < f2 < 2*f1 and period > 0 "
                           f"(f1 {f1:g}, f2 {f2:g}, period {period:g})")
    for f in (f1, f2, lo, hi):
        if abs(f * period - round(f * period)) > 1e-6:
            raise MeasureError(f"period {period:g} s does not hold whole cycles of {f:g} Hz")
    tu, yu = window(t, y, start, period, max(f2, hi))
    amp = {f: amplitude(tu, yu, f) for f in (f1, f2, lo, hi)}
    # A periodic steady state has nothing one window bin away from these frequencies:
    # what is there is the floor of resampling, round-off and unsettled transients.
    df = 1.0 / (tu.size * (tu[1] - tu[0]))          # one bin: 1 / (N periods)
    floor = max(amplitude(tu, yu, f + s * df) for f in amp for s in (-1, 1))
    for f, a in amp.items():
        if not np.isfinite(a) or a <= FLOOR_MARGIN * floor:
            raise MeasureError(f"amplitude at {f:g} Hz is zero or not finite: {a:g}, "
                               f"not above {FLOOR_MARGIN:g} x the floor {floor:g} "
                               f"one bin ({df:g} Hz) away")
    dp_lo = 20 * math.log10(amp[f1] / amp[lo])
    dp_hi = 20 * math.log10(amp[f2] / amp[hi])
    iip3_lo = pin_dbm + dp_lo / 2
    iip3_hi = pin_dbm + dp_hi / 2
    return {"iip3_dbm": min(iip3_lo, iip3_hi), "iip3_lo_dbm": iip3_lo, "iip3_hi_dbm": iip3_hi}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("raw", help="ngspice raw file holding the transient plot")
    ap.add_argument("--signal", required=True, help="vector name as written in the raw")
    ap.add_argument("--pin-dbm", type=float, required=True,
                    help="available power of each input tone, dBm")
    ap.add_argument("--f1", type=float, required=True, help="lower tone, Hz")
    ap.add_argument("--f2", type=float, required=True, help="upper tone, Hz")
    ap.add_argument("--start", type=float, required=True, help="window start, s")
    ap.add_argument("--period", type=float, default=50e-9, help="common period, s")
    args = ap.parse_args(argv)
    try:
        t, y = load(args.raw, args.signal)
        res = measure(t, y, args.pin_dbm, args.f1, args.f2, args.start, args.period)
    except (rawfile.RawFileError, MeasureError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for key in ("iip3_dbm", "iip3_lo_dbm", "iip3_hi_dbm"):
        print(f"{key} = {res[key]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
