"""Noise figure from an ngspice .noise raw file: greatest over the band, and at one frequency.

Usage: python3 tools/nf.py RAW [--rsource 50] [--band 54e6 882e6] [--at 400e6]
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402

K_BOLTZMANN = 1.380649e-23   # J/K, exact in SI
T0 = 290.0                   # K, the noise-figure reference temperature
REL_TOL = 1e-6               # frequency coverage tolerance, relative


class MeasureError(ValueError):
    """The data cannot give the figure asked for."""


def nf_db(inoise, rsource: float):
    """NF in dB from input-referred noise density (V/sqrt(Hz)) and source resistance."""
    return 10.0 * np.log10(np.asarray(inoise) ** 2 / (4.0 * K_BOLTZMANN * T0 * rsource))


def load(path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and inoise_spectrum from the raw file's noise plot."""
    plots = rawfile.read(path)
    try:
        plot = rawfile.find_plot(plots, "frequency", "inoise_spectrum")
    except KeyError as e:
        raise MeasureError(f"{path}: {e.args[0]}") from None
    freq, inoise = plot["frequency"], plot["inoise_spectrum"]
    if np.iscomplexobj(freq) or np.iscomplexobj(inoise):
        raise MeasureError(f"{path}: noise plot is complex; expected real .noise data")
    if not (np.all(np.isfinite(freq)) and np.all(freq > 0) and np.all(np.diff(freq) > 0)):
        raise MeasureError(f"{path}: frequency is not finite, positive and increasing")
    return freq, inoise


def _at(freq, nf, x: float) -> float:
    """NF at x: a sweep point's own value within REL_TOL, else log-linear interpolation."""
    near = np.flatnonzero(np.abs(freq - x) <= REL_TOL * x)
    if near.size:
        return float(nf[near[0]])
    return float(np.interp(np.log(x), np.log(freq), nf))


def _used(freq, lo: float, hi: float) -> np.ndarray:
    """Indices of the sweep points that NF over [lo, hi] depends on (neighbours included)."""
    i0 = max(int(np.searchsorted(freq, lo * (1 + REL_TOL), side="right")) - 1, 0)
    i1 = min(int(np.searchsorted(freq, hi * (1 - REL_TOL), side="left")), freq.size - 1)
    return np.arange(i0, i1 + 1)


def measure(freq, inoise, rsource=50.0, band=(54e6, 882e6), at=400e6) -> dict[str, float]:
    """nf_max_db, nf_max_mhz and nf_400_db from a noise sweep."""
    lo, hi = band
    if not (0 < lo < hi) or rsource <= 0:
        raise MeasureError(f"band {lo:g}..{hi:g} Hz or Rsource {rsource:g} ohm is not valid")
    if freq[0] > lo * (1 + REL_TOL) or freq[-1] < hi * (1 - REL_TOL):
        raise MeasureError(f"sweep {freq[0]:g}..{freq[-1]:g} Hz does not cover the band "
                           f"{lo:g}..{hi:g} Hz")
    if not freq[0] * (1 - REL_TOL) <= at <= freq[-1] * (1 + REL_TOL):
        raise MeasureError(f"--at {at:g} Hz lies outside the sweep {freq[0]:g}..{freq[-1]:g} Hz")
    for idx, what in ((_used(freq, lo, hi), "band"), (_used(freq, at, at), "--at point")):
        bad = idx[~(np.isfinite(inoise[idx]) & (inoise[idx] > 0))]
        if bad.size:
            raise MeasureError(f"inoise_spectrum is not finite and positive at "
                               f"{freq[bad[0]]:g} Hz (in the {what})")
    nf = np.full(freq.shape, np.nan)
    used = np.union1d(_used(freq, lo, hi), _used(freq, at, at))
    nf[used] = nf_db(inoise[used], rsource)
    inside = (freq > lo * (1 + REL_TOL)) & (freq < hi * (1 - REL_TOL))
    cand_f = np.concatenate(([lo], freq[inside], [hi]))
    cand_nf = np.concatenate(([_at(freq, nf, lo)], nf[inside], [_at(freq, nf, hi)]))
    k = int(np.argmax(cand_nf))
    return {"nf_max_db": float(cand_nf[k]), "nf_max_mhz": float(cand_f[k]) / 1e6,
            "nf_400_db": _at(freq, nf, at)}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("raw", help="ngspice raw file holding the .noise plot")
    ap.add_argument("--rsource", type=float, default=50.0, help="source resistance, ohm")
    ap.add_argument("--band", type=float, nargs=2, default=[54e6, 882e6], metavar=("LO", "HI"),
                    help="band ends, Hz")
    ap.add_argument("--at", type=float, default=400e6, help="spot frequency, Hz")
    args = ap.parse_args(argv)
    try:
        freq, inoise = load(args.raw)
        res = measure(freq, inoise, args.rsource, tuple(args.band), args.at)
    except (rawfile.RawFileError, MeasureError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"nf_max_db = {res['nf_max_db']:.4f}")
    print(f"nf_max_mhz = {res['nf_max_mhz']:.4f}")
    print(f"nf_400_db = {res['nf_400_db']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
