"""The datasheet's curves: gain, S11, NF, IIP3 against tone level, the bias start-up and the model.

Usage: python3 tools/plots.py [--out doc/img] [--work build/plots] [--startup build/plots-startup]
       [--iip3 build/iip3-level] [--model build/model-params] [--only NAME ...] [--reuse]
"""
from __future__ import annotations

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import modelfit  # noqa: E402
import nf as nfmod  # noqa: E402
import rawfile  # noqa: E402
import sweeptable  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
SIX = CORNERS + ["ff_hot_lowv"]
STYLE = {"tt": ("k", "-"), "ss_hot": ("tab:red", "--"), "ss_cold": ("tab:blue", "--"),
         "ff_hot": ("tab:red", ":"), "ff_cold": ("tab:blue", ":"), "ff_hot_lowv": ("tab:purple", "-.")}
BAND = (54e6, 882e6)
NAMES = ["gain_s11", "nf", "iip3_level", "startup", "model"]
TRAMP = 1e-7
IIP3_LIMIT = -12.0
SETTLE_TIME = 2e-6
SETTLE_BAND = 0.02


def run(args: list[str]) -> None:
    cmd = ["signoff", "sim", *args]
    print("running:", " ".join(cmd), flush=True)
    status = subprocess.run(cmd).returncode
    if status:
        raise SystemExit(f"error: `{' '.join(cmd)}` exited with {status}")


def need(path: Path, what: str) -> Path:
    if not path.exists():
        raise SystemExit(f"error: {path} is missing: {what}")
    return path


def cases(work: Path, bench: str, corners: list[str], files: list[str], made_by: str) -> list[Path]:
    """The run's case folder at each corner, each holding FILES."""
    need(work / "spec" / bench, f"no {bench} run there ({made_by})")
    found = [need(work / "spec" / bench / c, f"the {bench} run in {work} has no case {c}") for c in corners]
    for folder in found:
        for name in files:
            need(folder / name, f"that {bench} run wrote no {name}")
    return found


def startup_cases(work: Path) -> list[Path]:
    """Each corner's case at the reset code, without the trim rows' code sweeps."""
    folder = need(work / "spec" / "startup", "no startup run there (tools/plots.py makes it without --reuse)")
    found = []
    for c in CORNERS:
        match = [p for p in folder.iterdir() if re.fullmatch(rf"{c}_tramp_[^_]+", p.name)]
        if len(match) != 1:
            raise SystemExit(f"error: {folder} holds {len(match)} cases {c}_tramp_*, not one")
        need(match[0] / "startup.raw", "that startup run wrote no startup.raw")
        found.append(match[0])
    return found


def core(folders: list[Path]) -> str:
    """How the runs in FOLDERS simulated the core, from the cells that signoff gave them."""
    views = set()
    for folder in folders:
        # the start-up deck gets no kutal_core and builds it from the kutal_cg and kutal_sum schematics
        cells = need(folder / "cells.spice", "the run left no cells.spice").read_text(errors="replace")
        views.add("core extracted" if "* kutal_core, extracted by the project" in cells
                  else "core on the schematic")
    if len(views) != 1:
        raise SystemExit(f"error: the runs in {folders[0].parent} mix {sorted(views)}")
    return views.pop()


def iip3_points(work: Path):
    """corner -> sorted (tone level, IIP3) in dBm, the cases without a figure, and the case folders."""
    need(work / "spec" / "iip3_level", "no iip3_level run there (make iip3-level)")
    try:
        runs = sweeptable.collect(work)["iip3_level"]
    except (sweeptable.TableError, KeyError) as e:
        raise SystemExit(f"error: {work} holds no iip3_level run ({e})") from None
    points = {c: [] for c in CORNERS}
    missing = []
    for name, (figures, reasons) in runs.items():
        m = re.fullmatch(r"(.+)_pin_dbm_(-?[\d.]+)(?:_tstop_[\d.e+-]+)?", name)
        if not m or m.group(1) not in points:
            raise SystemExit(f"error: {work}: case {name} is not one of {CORNERS} at a tone level")
        if "iip3_dbm" in figures:
            points[m.group(1)].append((float(m.group(2)), figures["iip3_dbm"]))
        else:
            missing.append((m.group(1), m.group(2), "; ".join(reasons) or "no figure"))
    empty = [c for c, p in points.items() if not p]
    if empty:
        raise SystemExit(f"error: {work} gives no IIP3 at {', '.join(empty)}")
    return {c: sorted(p) for c, p in points.items()}, missing, [work / "spec" / "iip3_level" / n for n in runs]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="doc/img")
    ap.add_argument("--work", default="build/plots", help="the ac and noise run")
    ap.add_argument("--startup", default="build/plots-startup", help="the start-up run")
    ap.add_argument("--iip3", default="build/iip3-level", help="the run of make iip3-level")
    ap.add_argument("--model", default="build/model-params", help="the run of make model-params")
    ap.add_argument("--only", nargs="+", choices=NAMES, default=NAMES, help="draw these curves only")
    ap.add_argument("--reuse", action="store_true", help="read the earlier ac, noise and start-up runs")
    a = ap.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(a.out)
    work, startup, iip3, model = Path(a.work), Path(a.startup), Path(a.iip3), Path(a.model)
    only = set(a.only)

    # recorded runs first, so that a missing one stops before any simulation
    if "iip3_level" in only:
        levels, missing, iip3_cases = iip3_points(iip3)
    if "model" in only:
        model_cases = cases(model, "model", SIX, ["model_ac.raw", "model_params.json"], "make model-params")

    if not a.reuse and only & {"gain_s11", "nf"}:
        run(["signoff/kutal.toml", "ac", "noise", "--corner", ",".join(CORNERS), "--samples", "0",
             "--out", str(work)])
    if not a.reuse and "startup" in only:
        run(["signoff/kutal.toml", "startup", "--corner", ",".join(CORNERS), "--samples", "0",
             "--at", f"tramp={TRAMP:g}", "--out", str(startup)])
    if only & {"gain_s11", "nf"}:
        ac_cases = cases(work, "ac", CORNERS, ["ac.raw"], "tools/plots.py makes it without --reuse")
        noise_cases = cases(work, "noise", CORNERS, ["noise.raw"], "tools/plots.py makes it without --reuse")
        where = f"{core(ac_cases + noise_cases)}; the ac and noise benches at five corners"
    if "startup" in only:
        ramp_cases = startup_cases(startup)
        tramps = {float(p.name.rsplit("_", 1)[1]) for p in ramp_cases}
        if len(tramps) != 1:
            raise SystemExit(f"error: the start-up cases in {startup} have the ramps {sorted(tramps)}")
        tramp = tramps.pop()
        settle = tramp + SETTLE_TIME
    out.mkdir(parents=True, exist_ok=True)
    wrote = []

    def frame(ax, limit: float | None, ylabel: str) -> None:
        """Band edges, the specification's limit, grid and label on one axis."""
        for e in BAND:
            ax.axvline(e, color="0.6", lw=0.8)
        if limit is not None:
            ax.axhline(limit, color="tab:orange", lw=1.0)
        ax.grid(True, which="both", lw=0.3)
        ax.set_ylabel(ylabel)

    def finish(fig, ax, title: str, where: str, name: str, loc: str = "best") -> None:
        ax.legend(fontsize=7, ncol=3, loc=loc)
        ax.set_title(f"KUTAL {title} ({where})", fontsize=8)
        fig.tight_layout()
        fig.savefig(out / name, dpi=90)
        plt.close(fig)
        wrote.append(str(out / name))

    if "gain_s11" in only:
        fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
        for c, folder in zip(CORNERS, ac_cases):
            plot = rawfile.find_plot(rawfile.read(folder / "ac.raw"), "frequency", "gain")
            f = np.real(plot["frequency"])
            keep = f <= 3e9
            col, ls = STYLE[c]
            ax1.semilogx(f[keep], np.real(plot["gain"])[keep], color=col, ls=ls, label=c)
            ax2.semilogx(f[keep], np.real(plot["s11"])[keep], color=col, ls=ls, label=c)
        frame(ax1, 12, "gain (dB)")
        frame(ax2, -8, "S11 (dB)")
        ax2.set_xlabel("frequency (Hz)")
        finish(fig, ax1, "gain and S11", where, "gain_s11.png")

    if "nf" in only:
        fig, ax = plt.subplots(figsize=(6.4, 3.6))
        for c, folder in zip(CORNERS, noise_cases):
            freq, inoise = nfmod.load(folder / "noise.raw")
            col, ls = STYLE[c]
            ax.semilogx(freq, nfmod.nf_db(inoise, 50.0), color=col, ls=ls, label=c)
        frame(ax, 4, "NF (dB)")
        ax.set_xlabel("frequency (Hz)")
        finish(fig, ax, "noise figure", where, "nf.png")

    if "iip3_level" in only:
        fig, ax = plt.subplots(figsize=(6.4, 3.6))
        for c in CORNERS:
            x, y = zip(*levels[c])
            col, ls = STYLE[c]
            ax.plot(x, y, color=col, ls=ls, marker="o", ms=3, label=c)
        ax.axhline(IIP3_LIMIT, color="tab:orange", lw=1.0)
        ax.grid(True, lw=0.3)
        ax.set_xticks(sorted({x for p in levels.values() for x, _ in p} | {float(m[1]) for m in missing}))
        if missing:
            ax.text(0.01, 0.1, "no figure: " + ", ".join(f"{m[0]} at {float(m[1]):g} dBm" for m in missing),
                    transform=ax.transAxes, fontsize=7)
        ax.set_xlabel("available power of each tone (dBm)")
        ax.set_ylabel("IIP3 (dBm)")
        finish(fig, ax, "IIP3 against tone level, 400 and 420 MHz",
               f"{core(iip3_cases)};\nthe iip3_level run of make iip3-level in {iip3}", "iip3_level.png")
        for corner, level, why in missing:
            print(f"iip3_level: not plotted, {corner} at {level} dBm: {why}")

    if "startup" in only:
        fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
        ax1.axhspan(1 - SETTLE_BAND, 1 + SETTLE_BAND, color="tab:orange", alpha=0.3, lw=0, label="2 % band")
        for c, folder in zip(CORNERS, ramp_cases):
            plot = rawfile.find_plot(rawfile.read(folder / "startup.raw"), "time", "v(xsup.xbias.nref)", "i(vdd)")
            t = np.real(plot["time"])
            if t[-1] < settle:
                raise SystemExit(f"error: {folder}/startup.raw ends at {t[-1]:g} s, before tramp + 2 us")
            nref = np.real(plot["v(xsup.xbias.nref)"])
            idd = -np.real(plot["i(vdd)"]) * 1e3
            keep = t <= 2.5e-6
            col, ls = STYLE[c]
            ax1.plot(t[keep] * 1e6, nref[keep] / nref[-1], color=col, ls=ls, label=c)
            ax2.plot(t[keep] * 1e6, idd[keep], color=col, ls=ls, label=c)
            ax2.errorbar(settle * 1e6, idd[-1], yerr=SETTLE_BAND * idd[-1], color=col, capsize=3, lw=1.0)
            figures, reasons = sweeptable.figures((folder / "run.log").read_text(errors="replace"))
            print(f"startup {c}: " + (f"settle_err_pct = {figures['settle_err_pct']:.3g}"
                                      if "settle_err_pct" in figures else "; ".join(reasons) or "no figure"))
        for ax in (ax1, ax2):
            ax.axvline(settle * 1e6, color="0.6", lw=0.8)
            ax.grid(True, lw=0.3)
        ax1.set_ylabel("V(nref) / final value")
        ax1.set_ylim(-0.05, 1.25)
        ax2.set_ylabel("supply current (mA)")
        ax2.set_xlabel("time (us), with the final value ± 2 % marked at tramp + 2 us")
        ax2.set_xlim(0, 2.5)
        finish(fig, ax1, f"bias start-up after a {tramp * 1e6:g} us supply ramp",
               f"{core(ramp_cases)};\nthe startup bench at five corners in {startup}", "startup.png",
               "lower right")

    if "model" in only:
        fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 5.6))
        for c, folder in zip(SIX, model_cases):
            plot = rawfile.find_plot(rawfile.read(folder / "model_ac.raw"), "frequency", "gain")
            f = np.real(plot["frequency"])
            spice_db = 20 * np.log10(np.abs(plot["gain"]))
            params = json.loads((folder / "model_params.json").read_text())
            model_db = 20 * np.log10(np.abs(modelfit.response(params, f)))
            col, ls = STYLE[c]
            ax1.semilogx(f, spice_db, color=col, ls=ls, lw=1.5, label=c)
            ax1.semilogx(f, model_db, color=col, ls="none", marker=".", ms=2.5, markevery=4)
            band = (f >= BAND[0]) & (f <= BAND[1])
            ax2.semilogx(f[band], model_db[band] - spice_db[band], color=col, ls=ls, label=c)
        ax1.plot([], [], color="0.3", label="transistors")
        ax1.plot([], [], color="0.3", ls="none", marker=".", label="model")
        frame(ax1, None, "gain (dB)")
        ax1.set_xlabel("frequency (Hz)")
        ax2.grid(True, which="both", lw=0.3)
        ax2.set_xlim(*BAND)
        ax2.set_ylabel("model - transistors (dB)")
        ax2.set_xlabel("frequency (Hz), the band")
        ax2.legend(fontsize=7, ncol=3)
        finish(fig, ax1, "real-number model against the transistors, code 100",
               f"{core(model_cases)};\nthe model bench of make model-params in {model}", "model.png")

    print("wrote " + ", ".join(wrote))
    return 0


if __name__ == "__main__":
    sys.exit(main())
