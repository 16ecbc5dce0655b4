"""The datasheet's curves: gain and S11, and NF, against frequency at the five corners.

Usage: python3 tools/plots.py [--out doc/img] [--work build/plots] [--reuse]
"""
from __future__ import annotations

import argparse
import csv
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import nf as nfmod  # noqa: E402
import rawfile  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
STYLE = {"tt": ("k", "-"), "ss_hot": ("tab:red", "--"), "ss_cold": ("tab:blue", "--"),
         "ff_hot": ("tab:red", ":"), "ff_cold": ("tab:blue", ":")}
BAND = (54e6, 882e6)


def run(work: Path) -> None:
    cmd = ["signoff", "sim", "signoff/kutal.toml", "ac", "noise", "--corner", ",".join(CORNERS),
           "--samples", "0", "--out", str(work)]
    print("running:", " ".join(cmd), flush=True)
    subprocess.run(cmd, check=True)


def raw_path(work: Path, bench: str, corner: str, name: str) -> Path:
    p = work / "spec" / bench / corner / name
    if not p.is_file():
        raise SystemExit(f"error: {p} is missing: the {bench} run at {corner} wrote no {name}")
    return p


def netlist(work: Path) -> str:
    """The netlist the run simulated (schematic or extracted), from its values.csv."""
    table = work / "spec" / "values.csv"
    if not table.is_file():
        raise SystemExit(f"error: {table} is missing")
    kinds = {row["netlist"] for row in csv.DictReader(table.open()) if row["row"] in ("gain", "nf")}
    if len(kinds) != 1:
        raise SystemExit(f"error: {table} names the netlists {sorted(kinds)} for gain and nf")
    return kinds.pop()


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="doc/img")
    ap.add_argument("--work", default="build/plots")
    ap.add_argument("--reuse", action="store_true", help="read an earlier run in --work")
    a = ap.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    work, out = Path(a.work), Path(a.out)
    if not a.reuse:
        run(work)
    out.mkdir(parents=True, exist_ok=True)
    where = f"{netlist(work)}; the ac and noise benches at five corners"

    def frame(ax, limit: float, ylabel: str) -> None:
        """Band edges, the specification's limit, grid and label on one axis."""
        for e in BAND:
            ax.axvline(e, color="0.6", lw=0.8)
        ax.axhline(limit, color="tab:orange", lw=1.0)
        ax.grid(True, which="both", lw=0.3)
        ax.set_ylabel(ylabel)

    def finish(fig, ax, title: str, name: str) -> None:
        ax.legend(fontsize=7, ncol=3)
        ax.set_title(f"KUTAL {title} ({where})", fontsize=8)
        fig.tight_layout()
        fig.savefig(out / name, dpi=90)

    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for c in CORNERS:
        plot = rawfile.find_plot(rawfile.read(raw_path(work, "ac", c, "ac.raw")), "frequency", "gain")
        f = np.real(plot["frequency"])
        keep = f <= 3e9
        col, ls = STYLE[c]
        ax1.semilogx(f[keep], np.real(plot["gain"])[keep], color=col, ls=ls, label=c)
        ax2.semilogx(f[keep], np.real(plot["s11"])[keep], color=col, ls=ls, label=c)
    frame(ax1, 12, "gain (dB)")
    frame(ax2, -8, "S11 (dB)")
    ax2.set_xlabel("frequency (Hz)")
    finish(fig, ax1, "gain and S11", "gain_s11.png")

    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for c in CORNERS:
        freq, inoise = nfmod.load(raw_path(work, "noise", c, "noise.raw"))
        col, ls = STYLE[c]
        ax.semilogx(freq, nfmod.nf_db(inoise, 50.0), color=col, ls=ls, label=c)
    frame(ax, 4, "NF (dB)")
    ax.set_xlabel("frequency (Hz)")
    finish(fig, ax, "noise figure", "nf.png")
    print(f"wrote {out / 'gain_s11.png'} and {out / 'nf.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
