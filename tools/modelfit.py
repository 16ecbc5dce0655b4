"""Parameters of the real-number LNA model from transistor runs at one corner.

The model (model/kutal_lna_model.sv) is G(s) = A * s / (s + wh) * wl^2 / (s^2 + s wl/Ql + wl^2),
scaled by 10^(TRIMk_DB/20) at code k, with input-referred noise
from NF and a cubic from IIP3, both referred to matched pins.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

BAND = (54e6, 882e6)          # Hz, the specification's band
FIT_SPAN = (1e6, 3e9)         # Hz, sweep points the band edges are fitted over
PARAM_ORDER = ("GAIN_DB", "F_HP_HZ", "F_LP_HZ", "Q_LP", "NF_DB", "IIP3_DBM",
               "TRIM0_DB", "TRIM1_DB", "TRIM2_DB", "TRIM3_DB", "TRIM4_DB", "TRIM5_DB",
               "TRIM6_DB", "TRIM7_DB")
RESET_CODE = 4

# A committed parameter file is stale when it differs from a fresh fit by more than these (dB).
# A re-fit of an unchanged netlist reproduces every figure to the file's six digits.
STALE_BAND_DB = 0.1           # fitted form's gain, anywhere in BAND
STALE_NF_DB = 0.1
STALE_IIP3_DB = 0.3           # the two-tone window alone moves IIP3 by up to 0.06 dB
STALE_TRIM_DB = 0.05          # each TRIMk_DB; the smallest step is about 0.3 dB


class FitError(ValueError):
    """The runs cannot give the model's parameters."""


def response(params: dict, freq) -> np.ndarray:
    """Complex gain of the fitted form at code 100."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    wh = 2 * np.pi * params["F_HP_HZ"]
    wl = 2 * np.pi * params["F_LP_HZ"]
    hp = s / (s + wh)
    lp = wl * wl / (s * s + s * wl / params["Q_LP"] + wl * wl)
    return 10 ** (params["GAIN_DB"] / 20) * hp * lp


def _checked(freq, gain) -> tuple[np.ndarray, np.ndarray]:
    freq = np.asarray(freq)
    gain = np.asarray(gain)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 8:
        raise FitError(f"need matching 1-D frequency and gain of at least 8 points, "
                       f"got {freq.shape} and {gain.shape}")
    if np.iscomplexobj(freq):
        freq = freq.real
    mag = np.abs(gain)
    if not (np.all(np.isfinite(freq)) and np.all(np.diff(freq) > 0) and freq[0] > 0):
        raise FitError("frequency is not finite, positive and increasing")
    if not (np.all(np.isfinite(mag)) and np.all(mag > 0)):
        raise FitError("gain is not finite and non-zero at every point")
    return freq.astype(float), 20 * np.log10(mag)


def fit_band(freq, gain, span=FIT_SPAN, band=BAND) -> tuple[dict, float]:
    """Gain, high- and low-pass edges from an AC sweep; returns (parameters, worst band error dB)."""
    freq, gain_db = _checked(freq, gain)
    if freq[0] > span[0] * (1 + 1e-6) or freq[-1] < span[1] * (1 - 1e-6):
        raise FitError(f"sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover the fit span "
                       f"{span[0]:g} to {span[1]:g} Hz")
    used = (freq >= span[0] * (1 - 1e-9)) & (freq <= span[1] * (1 + 1e-9))
    f, g = freq[used], gain_db[used]

    # start: the -3 dB points, or the span's ends where the sweep does not reach them
    peak = g.max()
    below = np.flatnonzero(g < peak - 3)
    low = f[below[below < g.argmax()]]
    high = f[below[below > g.argmax()]]
    start = [peak, low[-1] if low.size else f[0] / 2, high[0] if high.size else f[-1] * 2, 0.7]

    def residual(x):
        p = dict(zip(PARAM_ORDER[:4], x))
        return 20 * np.log10(np.abs(response(p, f))) - g

    lower = [peak - 20, f[0] / 100, f[0], 0.05]
    upper = [peak + 20, f[-1], f[-1] * 100, 10.0]
    result = least_squares(residual, start, bounds=(lower, upper),
                           x_scale=[1.0, start[1], start[2], 0.1])
    if not result.success:
        raise FitError(f"band fit did not converge: {result.message}")
    params = dict(zip(PARAM_ORDER[:4], (float(v) for v in result.x)))
    in_band = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if not in_band.any():
        raise FitError("no sweep point inside the band")
    error = 20 * np.log10(np.abs(response(params, freq[in_band]))) - gain_db[in_band]
    return params, float(np.max(np.abs(error)))


def trim_steps(gains: dict) -> tuple[dict, float, bool]:
    """TRIMk_DB relative to code 100 from the 400 MHz gain at each of the eight codes.

    Returns the parameters, the smallest step between adjacent codes (dB; negative when a code
    gives less gain than the one below) and whether the eight rise monotonically.
    """
    missing = [k for k in range(8) if k not in gains]
    if missing:
        raise FitError(f"no gain for trim code(s) {missing}")
    db = []
    for k in range(8):
        g = abs(complex(gains[k]))
        if not (math.isfinite(g) and g > 0):
            raise FitError(f"gain at trim code {k} is {gains[k]!r}")
        db.append(20 * math.log10(g))
    steps = np.diff(db)
    params = {f"TRIM{k}_DB": db[k] - db[RESET_CODE] for k in range(8)}
    return params, float(steps.min()), bool(np.all(steps > 0))


def k3_from_iip3(iip3_dbm: float, rsource: float = 50.0) -> float:
    """Cubic coefficient of y = x - k3 x^3 whose intercept is iip3_dbm at matched pins."""
    if not math.isfinite(iip3_dbm):
        raise FitError(f"IIP3 is {iip3_dbm!r}")
    amplitude = math.sqrt(2 * rsource * 1e-3 * 10 ** (iip3_dbm / 10))
    return 4 / (3 * amplitude ** 2)


def macro_name(corner: str) -> str:
    return "KUTAL_LNA_" + "".join(c if c.isalnum() else "_" for c in corner.upper())


def svh(params: dict, name: str, source: str) -> str:
    """The parameters as a macro of overrides: kutal_lna_model `NAME u_lna (...)."""
    missing = [k for k in PARAM_ORDER if k not in params]
    if missing:
        raise FitError(f"parameters missing: {missing}")
    items = ", \\\n    ".join(f".{k}({params[k]:.6g})" for k in PARAM_ORDER)
    return (f"// generated by tools/modelbench.py from {source}; do not edit\n"
            f"`define {name} #( \\\n    {items})\n")


def read_svh(path, name: str) -> dict:
    """The parameters of a file that svh() wrote, checked strictly: one macro called name, every
    parameter of PARAM_ORDER exactly once with a finite value, and nothing else."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} does not exist")
    lines = [line for line in path.read_text().splitlines() if not line.lstrip().startswith("//")]
    text = "\n".join(lines).replace("\\\n", " ")
    found = re.fullmatch(r"\s*`define\s+(\w+)\s+#\((.*)\)\s*", text, re.DOTALL)
    if not found:
        raise FitError(f"{path}: not one `define NAME #( ... ) of parameter overrides")
    if found.group(1) != name:
        raise FitError(f"{path}: defines {found.group(1)}, expected {name}")

    params = {}
    for item in found.group(2).split(","):
        entry = re.fullmatch(r"\s*\.(\w+)\(([^()]*)\)\s*", item)
        if not entry:
            raise FitError(f"{path}: cannot read the override {item.strip()!r}")
        key, value = entry.groups()
        if key not in PARAM_ORDER:
            raise FitError(f"{path}: unknown parameter {key}")
        if key in params:
            raise FitError(f"{path}: {key} is given twice")
        try:
            params[key] = float(value)
        except ValueError:
            raise FitError(f"{path}: {key} is {value.strip()!r}, not a number") from None
        if not math.isfinite(params[key]):
            raise FitError(f"{path}: {key} is {params[key]}")
    missing = [k for k in PARAM_ORDER if k not in params]
    if missing:
        raise FitError(f"{path}: parameters missing: {missing}")
    return params


def stale(committed: dict, fitted: dict) -> list[tuple[str, float, float]]:
    """Where committed parameters differ from a fresh fit beyond the STALE_ tolerances.

    Returns (what, difference, tolerance) for each, the band as the worst gain difference of the two
    fitted forms over BAND.
    """
    freq = np.geomspace(*BAND, 201)
    band = np.abs(20 * np.log10(np.abs(response(committed, freq) / response(fitted, freq))))
    checks = [("band gain", float(band.max()), STALE_BAND_DB),
              ("NF_DB", abs(committed["NF_DB"] - fitted["NF_DB"]), STALE_NF_DB),
              ("IIP3_DBM", abs(committed["IIP3_DBM"] - fitted["IIP3_DBM"]), STALE_IIP3_DB)]
    checks += [(f"TRIM{k}_DB", abs(committed[f"TRIM{k}_DB"] - fitted[f"TRIM{k}_DB"]), STALE_TRIM_DB)
               for k in range(8)]
    return [c for c in checks if not c[1] <= c[2]]
