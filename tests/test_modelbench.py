import math

import pytest

from modelhelp import CASES, KNOWN, gain_400_db, known_runs
import modelbench
import modelfit

MATCHING = CASES / "model_params_tt.svh"
STALE = CASES / "model_params_tt_stale.svh"
GARBLED = CASES / "model_params_tt_garbled.svh"
SHORT = CASES / "model_params_tt_short.svh"
IIP3_DBM = -2.0


def runs():
    return known_runs(k3=modelfit.k3_from_iip3(IIP3_DBM))


def fitted():
    params, _ = modelbench.fit(runs())
    return params


# reading a parameter file

def test_matching_file_reads_back_its_values():
    params = modelfit.read_svh(MATCHING, "KUTAL_LNA_TT")
    assert params["GAIN_DB"] == 17.5
    assert params["IIP3_DBM"] == -2.0
    assert params["TRIM0_DB"] == -1.7 and params["TRIM7_DB"] == 1.3
    assert set(params) == set(modelfit.PARAM_ORDER)


def test_written_file_reads_back(tmp_path):
    params = fitted()
    path = tmp_path / "kutal_lna_ss_hot.svh"
    path.write_text(modelfit.svh(params, "KUTAL_LNA_SS_HOT", "a test"))
    back = modelfit.read_svh(path, "KUTAL_LNA_SS_HOT")
    for key in modelfit.PARAM_ORDER:
        assert back[key] == pytest.approx(params[key], rel=1e-5, abs=1e-9), key


@pytest.mark.parametrize("path, name, message", [
    (GARBLED, "KUTAL_LNA_TT", "Q_LP"),
    (SHORT, "KUTAL_LNA_TT", "IIP3_DBM"),
    (MATCHING, "KUTAL_LNA_SS_HOT", "KUTAL_LNA_TT"),
    (CASES / "model_params_none.svh", "KUTAL_LNA_TT", "does not exist"),
])
def test_bad_file_is_refused(path, name, message):
    with pytest.raises(modelfit.FitError, match=message):
        modelfit.read_svh(path, name)


@pytest.mark.parametrize("text", [
    "",
    "`define KUTAL_LNA_TT #( \\\n    .GAIN_DB(17.5), \\\n    .GAIN_DB(17.5))\n",
    MATCHING.read_text().replace(".Q_LP(0.48)", ".Q_LP(nan)"),
    MATCHING.read_text().replace(".Q_LP(0.48)", ".Q_LP(0.48), .STEP_NS(0.1)"),
    MATCHING.read_text() + MATCHING.read_text().replace("// hand", "// again"),
    MATCHING.read_text()[:-20],
])
def test_damaged_text_is_refused(tmp_path, text):
    path = tmp_path / "kutal_lna_tt.svh"
    path.write_text(text)
    with pytest.raises(modelfit.FitError):
        modelfit.read_svh(path, "KUTAL_LNA_TT")


# the committed file against the transistors

def test_matching_file_passes(tmp_path):
    figures = modelbench.compare(tmp_path, MATCHING, "tt", fitted(), gain_400_db(KNOWN))
    assert figures["gain_err_db"] < 0.02
    assert figures["params_stale"] == 0


def test_stale_file_fails_the_model_row(tmp_path):
    figures = modelbench.compare(tmp_path, STALE, "tt", fitted(), gain_400_db(KNOWN))
    assert figures["gain_err_db"] == pytest.approx(0.8, abs=0.02)
    assert figures["gain_err_db"] > 0.5
    assert figures["model_gain_400_db"] == pytest.approx(gain_400_db(KNOWN) + 0.8, abs=0.02)
    assert figures["params_stale"] == 1


@pytest.mark.parametrize("shift", [0.7, -0.7])
def test_gain_error_either_side_of_the_transistors(tmp_path, shift):
    figures = modelbench.compare(tmp_path, MATCHING, "tt", fitted(), gain_400_db(KNOWN) + shift)
    assert figures["gain_err_db"] == pytest.approx(0.7, abs=0.02)


@pytest.mark.parametrize("path", [GARBLED, SHORT, CASES / "model_params_none.svh"])
def test_unusable_file_gives_no_figure(tmp_path, path):
    with pytest.raises(modelbench.BenchError, match="no usable committed model for corner tt"):
        modelbench.compare(tmp_path, path, "tt", fitted(), gain_400_db(KNOWN))


# committed parameters against this run's fit

def stale_items(**changes):
    committed = modelfit.read_svh(MATCHING, "KUTAL_LNA_TT")
    fresh = dict(committed)
    fresh.update(changes)
    return [item[0] for item in modelfit.stale(committed, fresh)]


def test_same_parameters_are_not_stale():
    assert stale_items() == []


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("key, below, above, item", [
    ("NF_DB", 0.09, 0.11, "NF_DB"),
    ("IIP3_DBM", 0.29, 0.31, "IIP3_DBM"),
    ("TRIM7_DB", 0.049, 0.051, "TRIM7_DB"),
    ("TRIM0_DB", 0.049, 0.051, "TRIM0_DB"),
    ("GAIN_DB", 0.099, 0.101, "band gain"),
])
def test_each_tolerance_either_way(key, below, above, item, sign):
    value = modelfit.read_svh(MATCHING, "KUTAL_LNA_TT")[key]
    assert stale_items(**{key: value + sign * below}) == []
    assert stale_items(**{key: value + sign * above}) == [item]


@pytest.mark.parametrize("key, factor", [("F_LP_HZ", 0.9), ("F_LP_HZ", 1.1), ("F_HP_HZ", 4.0),
                                         ("Q_LP", 1.5)])
def test_moved_band_edge_is_stale(key, factor):
    value = modelfit.read_svh(MATCHING, "KUTAL_LNA_TT")[key]
    assert stale_items(**{key: value * factor}) == ["band gain"]


def test_unknown_figure_is_stale():
    assert stale_items(NF_DB=math.nan) == ["NF_DB"]


# the whole bench, the transistor runs replaced by runs of known answer

def bench(tmp_path, monkeypatch, capsys, committed):
    params_dir = tmp_path / "params"
    params_dir.mkdir()
    if committed is not None:
        (params_dir / "kutal_lna_tt.svh").write_text(committed.read_text())
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    monkeypatch.setattr(modelbench, "PARAMS_DIR", params_dir)
    monkeypatch.setattr(modelbench, "transistors", lambda *args: runs())
    for key, value in (("DIR", run_dir), ("HEADER", "h.sp"), ("NETLIST", "n.sp"), ("CORNER", "tt")):
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))
    status = modelbench.main()
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, err, run_dir


def test_bench_prints_the_committed_file_figures(tmp_path, monkeypatch, capsys):
    status, figures, _, run_dir = bench(tmp_path, monkeypatch, capsys, MATCHING)
    assert status == 0
    assert figures["gain_err_db"] < 0.02
    assert figures["params_stale"] == 0
    assert figures["trim_step_min_db"] == pytest.approx(0.4)
    assert figures["trim_monotonic"] == 1
    assert modelfit.read_svh(run_dir / "kutal_lna_tt.svh", "KUTAL_LNA_TT")["GAIN_DB"] == \
        pytest.approx(17.5, abs=0.01)


def test_bench_catches_a_planted_stale_file(tmp_path, monkeypatch, capsys):
    status, figures, err, _ = bench(tmp_path, monkeypatch, capsys, STALE)
    assert status == 0
    assert figures["gain_err_db"] == pytest.approx(0.8, abs=0.02)
    assert figures["fit_gain_err_db"] < 0.02
    assert figures["params_stale"] == 1
    assert "band gain" in err


@pytest.mark.parametrize("committed", [None, GARBLED, SHORT])
def test_bench_without_a_usable_file_fails_with_no_figure(tmp_path, monkeypatch, capsys, committed):
    status, figures, err, run_dir = bench(tmp_path, monkeypatch, capsys, committed)
    assert status != 0
    assert figures == {}
    assert "no usable committed model for corner tt" in err
    assert (run_dir / "kutal_lna_tt.svh").is_file()
