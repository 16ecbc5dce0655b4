"""Loop gain and phase margin by Tian's method from two ngspice AC raw files, sign proven first.

Usage: python3 tools/cmloop.py RAW_V RAW_I [--a v(vcpa)] [--b v(vcpg)] [--probe i(vt)]
"""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402


class MeasureError(ValueError):
    """The runs can't give a loop gain."""


def tian(v_a, v_b, i_probe_2):
    """T from run 1's side voltages and run 2's probe current (ngspice's i(Vt), B to A)."""
    tv = -v_a / v_b
    i_ab = -i_probe_2
    ti = (1 - i_ab) / i_ab
    return (tv * ti - 1) / (tv + ti + 2)


def load(path_v, path_i, a, b, probe):
    try:
        run_v = rawfile.find_plot(rawfile.read(path_v), "frequency", a, b)
        run_i = rawfile.find_plot(rawfile.read(path_i), "frequency", probe)
    except rawfile.RawFileError as error:
        raise MeasureError(str(error)) from None
    except (KeyError, LookupError, ValueError) as error:
        raise MeasureError(f"a vector is missing: {error}") from None
    freq = np.real(run_v["frequency"])
    if len(freq) != len(run_i["frequency"]) or not np.allclose(freq, np.real(run_i["frequency"]), rtol=1e-9):
        raise MeasureError("the two runs have different frequency grids")
    if not (run_v.is_complex and run_i.is_complex):
        raise MeasureError("the runs are not AC (complex) results")
    return freq, tian(run_v[a], run_v[b], run_i[probe])


def measure(freq, t):
    """{'loop_gain_db': ..., and 'ugf_mhz', 'pm_deg' when the sign is proven}, plus 'why'."""
    freq, t = np.asarray(freq, float), np.asarray(t, complex)
    if len(freq) < 3 or not np.all(np.diff(freq) > 0):
        raise MeasureError("the sweep needs three or more rising frequencies")
    if not np.all(np.isfinite(t)):
        raise MeasureError("the loop gain is not finite at every frequency")
    mag = np.abs(t)
    out = {"loop_gain_db": 20 * math.log10(mag[0])}
    arg0 = math.degrees(np.angle(t[0]))
    if not (t[0].real > 0 and abs(arg0) < 30):
        out["why"] = f"positive feedback at {freq[0]:g} Hz (T {t[0].real:.4g}{t[0].imag:+.4g}j): no phase margin"
        return out
    if mag[0] <= 1:
        out["why"] = f"|T| is {mag[0]:.4g} at {freq[0]:g} Hz, not above 1: no phase margin"
        return out
    phase = np.degrees(np.unwrap(np.angle(t)))
    phase -= 360 * round(phase[0] / 360)
    crossings = []
    for k in range(len(freq) - 1):
        if mag[k] >= 1 > mag[k + 1]:
            x = math.log(mag[k]) / (math.log(mag[k]) - math.log(mag[k + 1]))
            f = math.exp(math.log(freq[k]) + x * (math.log(freq[k + 1]) - math.log(freq[k])))
            crossings.append((180 + phase[k] + x * (phase[k + 1] - phase[k]), f))
    if not crossings:
        out["why"] = f"|T| never falls through 1 below {freq[-1]:g} Hz: no phase margin"
        return out
    pm, f = min(crossings)
    out.update(ugf_mhz=f / 1e6, pm_deg=pm)
    return out


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("raw_v", help="run 1, voltage injection")
    parser.add_argument("raw_i", help="run 2, current injection")
    parser.add_argument("--a", default="v(vcpa)", help="side A's voltage in run 1")
    parser.add_argument("--b", default="v(vcpg)", help="side B's voltage in run 1")
    parser.add_argument("--probe", default="i(vt)", help="the probe's current in run 2")
    args = parser.parse_args(argv)
    try:
        result = measure(*load(args.raw_v, args.raw_i, args.a, args.b, args.probe))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name in ("loop_gain_db", "ugf_mhz", "pm_deg"):
        if name in result:
            print(f"{name} = {result[name]:.6g}")
    if "why" in result:
        print(result["why"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
