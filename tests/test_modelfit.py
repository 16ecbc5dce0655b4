import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import iip3  # noqa: E402
import modelbench  # noqa: E402
import modelfit  # noqa: E402
import nf  # noqa: E402

KNOWN = {"GAIN_DB": 17.5, "F_HP_HZ": 2.5e6, "F_LP_HZ": 1.9e9, "Q_LP": 0.48}
SWEEP = np.logspace(6, 10, 161)


def two_tone(k3, pin_dbm, f1=400e6, f2=420e6, stop=300e-9, step=10e-12):
    """A cubic y = 5 (x - k3 x^3) driven by two tones at matched pins."""
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    t = np.arange(0, stop + step / 2, step)
    x = amplitude * (np.sin(2 * np.pi * f1 * t) + np.sin(2 * np.pi * f2 * t))
    return t, 5 * (x - k3 * x ** 3)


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

def known_runs(k3=1.2, nf_db=2.5, trim_db=(-1.7, -1.3, -0.8, -0.4, 0.0, 0.4, 0.8, 1.3)):
    inoise = math.sqrt(10 ** (nf_db / 10) * 4 * nf.K_BOLTZMANN * nf.T0 * 50)
    g400 = complex(modelfit.response(KNOWN, [400e6])[0])
    return {"ac": (SWEEP, modelfit.response(KNOWN, SWEEP)),
            "noise": (np.array([400e6]), np.array([inoise])),
            "tran": two_tone(k3, -30),
            "codes": {k: g400 * 10 ** (d / 20) for k, d in enumerate(trim_db)}}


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

@pytest.mark.parametrize("other", [{}, {"GAIN_DB": 12.0, "F_LP_HZ": 0.6e9, "Q_LP": 0.9}])
def test_model_gain_follows_its_equations(tmp_path, other):
    params, _ = modelbench.fit(known_runs())
    params.update(other)
    expected = 20 * math.log10(abs(modelfit.response(params, [400e6])[0]))
    assert modelbench.model_gain(tmp_path, params, "test") == pytest.approx(expected, abs=0.02)


def test_model_gain_steps_with_trim_parameter(tmp_path):
    params, _ = modelbench.fit(known_runs())
    base = modelbench.model_gain(tmp_path, params, "test")
    params["TRIM4_DB"] = 2.0
    assert modelbench.model_gain(tmp_path, params, "test") == pytest.approx(base + 2.0, abs=0.02)


def test_model_defaults_are_the_typical_parameters():
    import re
    model = (ROOT / "model" / "kutal_lna_model.sv").read_text()
    typical = (ROOT / "model" / "params" / "kutal_lna_tt.svh").read_text()
    values = dict(re.findall(r"\.(\w+)\(([^)]+)\)", typical))
    assert set(values) == set(modelfit.PARAM_ORDER)
    for key, value in values.items():
        found = re.search(rf"parameter real {key}\s*=\s*([^,\s]+)", model)
        assert found and float(found.group(1)) == float(value), key
