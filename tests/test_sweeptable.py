"""tools/sweeptable.py: figures from run logs, the reason of a run without one, and a bad folder."""
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import sweeptable  # noqa: E402

TOOL = Path(__file__).resolve().parents[1] / "tools" / "sweeptable.py"


def write(folder: Path, bench: str, case: str, text: str) -> None:
    run = folder / "spec" / bench / case
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def test_figures_keep_the_last_value_and_skip_other_lines():
    log = ("No. of Data Rows : 121\n"
           "gain_min_db         =  1.677156e+01 at=  8.413951e+08\n"
           "v(xsup.xbias.nref) 8.3e-05 2.3e-07\n"
           "pm_deg = 61.5\n"
           "pm_deg = -7.25e1\n")
    figs, reasons = sweeptable.figures(log)
    assert figs == {"gain_min_db": 16.77156, "pm_deg": -72.5}
    assert reasons == []


def test_table_has_each_case_and_keeps_a_missing_figure_with_its_reason(tmp_path):
    write(tmp_path, "ac", "tt", "gain_min_db = 17.5\ns11_max_db = -13.0\n")
    write(tmp_path, "ac", "ss_cold", "gain_min_db = 15.25\ns11_max_db = -12.5\n")
    write(tmp_path, "startup", "ss_cold", "no figure: a current at tramp + 20 us is more than 2% off\n")
    text = sweeptable.table(sweeptable.collect(tmp_path), "T", "signoff sim x")
    assert "| ss_cold | 15.25 | -12.5 |" in text
    assert "| tt | 17.5 | -13 |" in text
    assert "no figure: a current at tramp + 20 us is more than 2% off" in text
    assert "signoff sim x" in text


def test_a_script_log_beside_the_run_adds_its_figures(tmp_path):
    write(tmp_path, "iip3", "tt", "supply current at the operating point: 0.016 A\n")
    (tmp_path / "spec" / "iip3" / "tt" / "post.log").write_text("iip3_dbm = -5.75\n")
    assert sweeptable.collect(tmp_path)["iip3"]["tt"][0] == {"iip3_dbm": -5.75}


def test_a_folder_without_runs_fails(tmp_path):
    out = tmp_path / "t.md"
    run = subprocess.run([sys.executable, str(TOOL), str(tmp_path / "none"), "--out", str(out),
                          "--command", "c"], capture_output=True, text=True)
    assert run.returncode == 2 and "error:" in run.stderr
    assert not out.exists()


def test_a_run_log_of_garbage_gives_no_figure(tmp_path):
    write(tmp_path, "ac", "tt", "gain_min_db = 1.2.3e-09\n\x00\x01 = =\n")
    cases = sweeptable.collect(tmp_path)["ac"]
    assert cases["tt"][0] == {}
    with pytest.raises(sweeptable.TableError):
        sweeptable.collect(tmp_path / "spec")
