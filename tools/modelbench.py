"""The model bench: transistor runs at one corner, the model fitted to them, and the 400 MHz gain of
the committed model of that corner (model/params/kutal_lna_CORNER.svh) in Icarus against the
transistors'.

Run by signoff as a command bench, with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_CORNER set. Prints gain_err_db, params_stale, trim_step_min_db and trim_monotonic, and
exits non-zero, printing no figure, when a simulation or the fit fails or the corner's committed
parameter file is missing or unreadable. This run's fit is written to the run folder first, for
`make model-params`.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import iip3  # noqa: E402
import modelfit  # noqa: E402
import nf  # noqa: E402
import rawfile  # noqa: E402

PARAMS_DIR = ROOT / "model" / "params"
F_GAIN = 400e6
TONES = (400e6, 420e6)
PIN_DBM = -30.0
WINDOW_START = 200e-9


class BenchError(RuntimeError):
    """A run of the bench failed."""


def run(command: list[str], cwd: Path, log: str) -> None:
    with open(cwd / log, "w") as out:
        status = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"{' '.join(command)} exited with {status}; see {cwd / log}")


def transistors(folder: Path, header: str, netlist: str, corner: str) -> dict:
    """Runs benches/model.sp and model_noise.sp once each; returns what the fit needs."""
    for name in ("model", "model_noise"):
        deck = folder / f"{name}_run.sp"
        deck.write_text(f"* KUTAL {name.replace('_', ' ')} bench at {corner}\n"
                        f".include {header}\n.include {netlist}\n"
                        f".include {ROOT / 'benches' / (name + '.sp')}\n.end\n")
        run(["ngspice", "-b", deck.name], folder, f"{name}_spice.log")

    def plot(name: str, *vectors: str):
        path = folder / name
        if not path.exists():
            raise BenchError(f"{path} was not written; see the ngspice logs in {folder}")
        return rawfile.find_plot(rawfile.read(path), *vectors)

    ac = plot("model_ac.raw", "frequency", "gain")
    noise = plot("model_noise.raw", "frequency", "inoise_spectrum")
    tran = plot("model_tran.raw", "time", "vout")
    codes = {}
    for k in range(8):
        p = plot(f"model_code{k}.raw", "frequency", "gain")
        if p["frequency"].size != 1 or abs(p["frequency"].real[0] - F_GAIN) > 1:
            raise BenchError(f"model_code{k}.raw does not hold the one point at {F_GAIN:g} Hz")
        codes[k] = complex(p["gain"][0])
    return {"ac": (ac["frequency"].real, ac["gain"]),
            "noise": (noise["frequency"].real, noise["inoise_spectrum"].real),
            "tran": (tran["time"].real, tran["vout"].real),
            "codes": codes}


def fit(runs: dict) -> tuple[dict, dict]:
    """Model parameters and the figures of the fit."""
    params, band_error = modelfit.fit_band(*runs["ac"])
    trim, step_min, monotonic = modelfit.trim_steps(runs["codes"])
    params.update(trim)

    freq, inoise = runs["noise"]
    near = np.flatnonzero(np.abs(freq - F_GAIN) <= 1)
    if near.size != 1:
        raise BenchError(f"the noise run holds no point at {F_GAIN:g} Hz")
    params["NF_DB"] = float(nf.nf_db(inoise[near[0]], 50.0))

    t, v = runs["tran"]
    params["IIP3_DBM"] = iip3.measure(t, v, PIN_DBM, *TONES, WINDOW_START)["iip3_dbm"]

    figures = {"spice_gain_400_db": 20 * np.log10(abs(runs["codes"][modelfit.RESET_CODE])),
               "fit_band_error_db": band_error,
               "trim_step_min_db": step_min,
               "trim_monotonic": 1 if monotonic else 0}
    return params, figures


def model_gain(folder: Path, params_file: Path, macro: str) -> float:
    """400 MHz gain at code 100 of the model with the overrides of one parameter file, from a tone in
    Icarus."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_params.svh").write_text(
        f'`include "{Path(params_file).resolve()}"\n`define KUTAL_LNA_PARAMS `{macro}\n')
    run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-s", "kutal_lna_tone_tb",
         "-o", "model_tone.vvp", str(ROOT / "model" / "kutal_lna_model.sv"),
         str(ROOT / "tb" / "kutal_lna_tone_tb.sv")], folder, "model_iverilog.log")
    run(["vvp", "-n", "model_tone.vvp"], folder, "model_vvp.log")
    found = re.findall(r"model gain at 400 MHz: (\S+) dB", (folder / "model_vvp.log").read_text())
    if len(found) != 1:
        raise BenchError(f"no model gain in {folder / 'model_vvp.log'}")
    return float(found[0])


def fitted_file(folder: Path, params: dict, corner: str) -> tuple[Path, float]:
    """This run's fit as the corner's parameter file in the run folder, and its model's 400 MHz gain.

    Only a file whose model ran is left under the committed name, so `make model-params` never
    copies a fit that Icarus could not use.
    """
    macro = modelfit.macro_name(corner)
    trial = folder / "fit" / f"kutal_lna_{corner}.svh"
    trial.parent.mkdir(parents=True, exist_ok=True)
    trial.write_text(modelfit.svh(params, macro, f"the model bench at {corner}"))
    gain_db = model_gain(trial.parent, trial, macro)
    (folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    final = folder / trial.name
    final.write_text(trial.read_text())
    return final, gain_db


def compare(folder: Path, committed_file: Path, corner: str, params: dict,
            spice_gain_db: float) -> dict:
    """The committed parameter file against the transistors' 400 MHz gain and against this run's
    fit."""
    macro = modelfit.macro_name(corner)
    try:
        committed = modelfit.read_svh(committed_file, macro)
    except modelfit.FitError as e:
        raise BenchError(f"no usable committed model for corner {corner}: {e}. The model row "
                         f"judges the committed file; review this run's fit in "
                         f"{folder / committed_file.name} and commit it (make model-params)") from None
    model_db = model_gain(folder / "committed", committed_file, macro)
    stale = modelfit.stale(committed, params)
    for what, difference, tolerance in stale:
        print(f"stale: {committed_file.name} {what} differs from this run's fit by "
              f"{difference:.4g} dB (tolerance {tolerance:g} dB)", file=sys.stderr)
    return {"model_gain_400_db": model_db,
            "gain_err_db": abs(model_db - spice_gain_db),
            "params_stale": len(stale)}


def main() -> int:
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as e:
        print(f"error: {e.args[0]} is not set; the model bench runs under signoff", file=sys.stderr)
        return 2
    try:
        runs = transistors(folder, header, netlist, corner)
        params, figures = fit(runs)
        fitted, figures["fit_gain_400_db"] = fitted_file(folder, params, corner)
        figures["fit_gain_err_db"] = abs(figures["fit_gain_400_db"] - figures["spice_gain_400_db"])
        figures.update(compare(folder, PARAMS_DIR / fitted.name, corner, params,
                               figures["spice_gain_400_db"]))
    except (BenchError, modelfit.FitError, iip3.MeasureError, nf.MeasureError,
            rawfile.RawFileError, KeyError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1

    for key in ("NF_DB", "IIP3_DBM", "F_HP_HZ", "F_LP_HZ"):
        print(f"{key.lower()} = {params[key]:.6g}")
    for key in ("spice_gain_400_db", "fit_gain_400_db", "fit_gain_err_db", "fit_band_error_db",
                "model_gain_400_db", "gain_err_db", "params_stale", "trim_step_min_db",
                "trim_monotonic"):
        print(f"{key} = {figures[key]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
