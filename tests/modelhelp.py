"""Runs of known answer for the model bench's tests."""
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import modelfit  # noqa: E402
import nf  # noqa: E402

KNOWN = {"GAIN_DB": 17.5, "F_HP_HZ": 2.5e6, "F_LP_HZ": 1.9e9, "Q_LP": 0.48}
SWEEP = np.logspace(6, 10, 161)
TRIM_DB = (-1.7, -1.3, -0.8, -0.4, 0.0, 0.4, 0.8, 1.3)


def gain_400_db(params: dict) -> float:
    return 20 * math.log10(abs(modelfit.response(params, [400e6])[0]))


def two_tone(k3, pin_dbm, f1=400e6, f2=420e6, stop=300e-9, step=10e-12):
    """A cubic y = 5 (x - k3 x^3) driven by two tones at matched pins."""
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    t = np.arange(0, stop + step / 2, step)
    x = amplitude * (np.sin(2 * np.pi * f1 * t) + np.sin(2 * np.pi * f2 * t))
    return t, 5 * (x - k3 * x ** 3)


def known_runs(k3=1.2, nf_db=2.5, trim_db=TRIM_DB):
    inoise = math.sqrt(10 ** (nf_db / 10) * 4 * nf.K_BOLTZMANN * nf.T0 * 50)
    g400 = complex(modelfit.response(KNOWN, [400e6])[0])
    return {"ac": (SWEEP, modelfit.response(KNOWN, SWEEP)),
            "noise": (np.array([400e6]), np.array([inoise])),
            "tran": two_tone(k3, -30),
            "codes": {k: g400 * 10 ** (d / 20) for k, d in enumerate(trim_db)}}
