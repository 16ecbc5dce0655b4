import math
import re
import subprocess

import numpy as np
import pytest

from modelhelp import KNOWN, ROOT, SWEEP, known_runs, two_tone
import iip3
import modelbench
import modelfit


# band fit

def test_known_poles_and_gain_are_found():
    params, error = modelfit.fit_band(SWEEP, modelfit.response(KNOWN, SWEEP))
    for key, value in KNOWN.items():
        assert params[key] == pytest.approx(value, rel=0.01), key
    assert error < 1e-3


def test_fit_follows_a_lower_gain_and_narrower_band():
    other = dict(KNOWN, GAIN_DB=11.0, F_LP_HZ=0.9e9)
    params, _ = modelfit.fit_band(SWEEP, modelfit.response(other, SWEEP))
    assert params["GAIN_DB"] == pytest.approx(11.0, abs=0.01)
    assert params["F_LP_HZ"] == pytest.approx(0.9e9, rel=0.01)
    assert params["F_HP_HZ"] < params["F_LP_HZ"]


def test_in_band_resonance_shows_as_band_error():
    s = 2j * np.pi * SWEEP
    w0 = 2 * np.pi * 600e6
    peak = (s * s + s * w0 / 3 + w0 * w0) / (s * s + s * w0 / 10 + w0 * w0)
    _, error = modelfit.fit_band(SWEEP, modelfit.response(KNOWN, SWEEP) * peak)
    assert error > 0.5


@pytest.mark.parametrize("freq, gain", [
    (SWEEP[::-1], modelfit.response(KNOWN, SWEEP[::-1])),
    (SWEEP[:5], modelfit.response(KNOWN, SWEEP[:5])),
    (SWEEP, np.where(SWEEP > 1e8, np.nan, 1.0)),
    (SWEEP, np.zeros_like(SWEEP)),
    (SWEEP[SWEEP > 2e6], modelfit.response(KNOWN, SWEEP[SWEEP > 2e6])),
    (SWEEP, modelfit.response(KNOWN, SWEEP)[:-1]),
])
def test_bad_sweep_fails(freq, gain):
    with pytest.raises(modelfit.FitError):
        modelfit.fit_band(freq, gain)


# trim steps

def test_trim_steps_relative_to_code_100():
    db = [16.0, 16.4, 16.9, 17.3, 17.8, 18.2, 18.7, 19.3]
    params, smallest, monotonic = modelfit.trim_steps({k: 10 ** (v / 20) for k, v in enumerate(db)})
    assert params["TRIM4_DB"] == 0
    assert params["TRIM0_DB"] == pytest.approx(-1.8)
    assert params["TRIM7_DB"] == pytest.approx(1.5)
    assert smallest == pytest.approx(0.4)
    assert monotonic


@pytest.mark.parametrize("db, smallest", [
    ([16.0, 16.1, 16.9, 17.4, 17.9, 18.4, 18.9, 19.4], 0.1),
    ([16.0, 16.5, 17.0, 17.5, 18.0, 18.5, 19.0, 19.1], 0.1),
])
def test_smallest_step_found_at_either_end(db, smallest):
    _, found, monotonic = modelfit.trim_steps({k: 10 ** (v / 20) for k, v in enumerate(db)})
    assert found == pytest.approx(smallest)
    assert monotonic


def test_reversed_codes_are_not_monotonic():
    db = [16.0, 17.8, 16.9, 18.7, 16.4, 18.2, 17.3, 19.3]   # codes read with bits reversed
    _, smallest, monotonic = modelfit.trim_steps({k: 10 ** (v / 20) for k, v in enumerate(db)})
    assert smallest < 0
    assert not monotonic


@pytest.mark.parametrize("gains", [
    {k: 1.0 + k for k in range(7)},
    {**{k: 1.0 + k for k in range(8)}, 3: 0.0},
    {**{k: 1.0 + k for k in range(8)}, 5: float("nan")},
])
def test_bad_trim_runs_fail(gains):
    with pytest.raises(modelfit.FitError):
        modelfit.trim_steps(gains)


# cubic

@pytest.mark.parametrize("k3", [0.8, 25.0])
def test_cubic_of_known_coefficient(k3):
    t, y = two_tone(k3, -30)
    found = iip3.measure(t, y, -30, 400e6, 420e6, 200e-9)["iip3_dbm"]
    assert modelfit.k3_from_iip3(found) == pytest.approx(k3, rel=0.01)


def test_cubic_needs_a_finite_intercept():
    with pytest.raises(modelfit.FitError):
        modelfit.k3_from_iip3(float("nan"))


# the bench's fit, from runs of known answer

def test_bench_fit_from_known_runs():
    params, figures = modelbench.fit(known_runs())
    assert params["NF_DB"] == pytest.approx(2.5, abs=1e-6)
    assert modelfit.k3_from_iip3(params["IIP3_DBM"]) == pytest.approx(1.2, rel=0.02)
    assert params["TRIM7_DB"] == pytest.approx(1.3)
    assert figures["trim_step_min_db"] == pytest.approx(0.4)
    assert figures["trim_monotonic"] == 1
    assert figures["spice_gain_400_db"] == pytest.approx(
        20 * math.log10(abs(modelfit.response(KNOWN, [400e6])[0])))


def test_bench_fit_needs_the_400_mhz_noise_point():
    runs = known_runs()
    runs["noise"] = (np.array([300e6]), runs["noise"][1])
    with pytest.raises(modelbench.BenchError):
        modelbench.fit(runs)


def test_parameter_file_needs_every_parameter():
    params, _ = modelbench.fit(known_runs())
    text = modelfit.svh(params, "KUTAL_LNA_TT", "a test")
    assert text.count(".TRIM") == 8 and "`define KUTAL_LNA_TT" in text
    del params["Q_LP"]
    with pytest.raises(modelfit.FitError):
        modelfit.svh(params, "KUTAL_LNA_TT", "a test")


# the model itself, in Icarus, against its own equations

def model_gain(folder, params):
    path = folder / "params.svh"
    path.write_text(modelfit.svh(params, "KUTAL_LNA_TEST", "a test"))
    return modelbench.model_gain(folder, path, "KUTAL_LNA_TEST")


@pytest.mark.parametrize("other", [{}, {"GAIN_DB": 12.0, "F_LP_HZ": 0.6e9, "Q_LP": 0.9}])
def test_model_gain_follows_its_equations(tmp_path, other):
    params, _ = modelbench.fit(known_runs())
    params.update(other)
    expected = 20 * math.log10(abs(modelfit.response(params, [400e6])[0]))
    assert model_gain(tmp_path, params) == pytest.approx(expected, abs=0.02)


def test_model_gain_steps_with_trim_parameter(tmp_path):
    params, _ = modelbench.fit(known_runs())
    base = model_gain(tmp_path, params)
    params["TRIM4_DB"] = 2.0
    assert model_gain(tmp_path, params) == pytest.approx(base + 2.0, abs=0.02)


def test_model_defaults_are_the_typical_parameters():
    model = (ROOT / "model" / "kutal_lna_model.sv").read_text()
    typical = modelfit.read_svh(ROOT / "model" / "params" / "kutal_lna_tt.svh", "KUTAL_LNA_TT")
    for key, value in typical.items():
        found = re.search(rf"parameter real {key}\s*=\s*([^,\s]+)", model)
        assert found and float(found.group(1)) == value, key


def test_icarus_and_verilator_draw_the_same_noise(tmp_path):
    sources = [str(ROOT / "tests" / "cases" / "model_noise_tb.sv"),
               str(ROOT / "model" / "kutal_lna_model.sv")]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_noise_tb", "-o", "noise.vvp",
                    *sources], cwd=tmp_path, check=True)
    icarus = subprocess.run(["vvp", "-n", "noise.vvp"], cwd=tmp_path, check=True,
                            capture_output=True, text=True).stdout
    subprocess.run(["verilator", "--binary", "--timing", "-Wall", "--timescale", "1ns/1ps",
                    "--top-module", "model_noise_tb", "-Mdir", "obj_dir", "-o", "noise_tb",
                    *sources], cwd=tmp_path, check=True, capture_output=True)
    verilator = subprocess.run([str(tmp_path / "obj_dir" / "noise_tb")], cwd=tmp_path, check=True,
                               capture_output=True, text=True).stdout

    def samples(text):
        return [line.split()[1] for line in text.splitlines() if re.fullmatch(r"\d+ \S+", line)]

    drawn = samples(icarus)
    assert len(drawn) == 64
    assert len(set(drawn)) == 64
    assert samples(verilator) == drawn
