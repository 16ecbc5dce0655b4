"""tools/wiring.py: hand-solved networks, the budget verdict, and inputs that must fail."""
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import wiring  # noqa: E402

TOOL = Path(__file__).resolve().parents[1] / "tools" / "wiring.py"
CASES = Path(__file__).resolve().parent / "cases"
ROUTES = {route.name: route for route in wiring.PATHS}

# path: (p equal share, n equal share, p shorted, n shorted, p terminals, n terminals)
CORE = {
    "pin to M1 sources": (0.15, 0.125, 0.2 * 0.4 / 0.6, 0.1, (1, 2), (1, 2)),
    "C2 plate to M2 gates": (3.0, 0.75, 2.5, 0.75, (2, 2), (2, 2)),
    "C3 plate to M3 gates": (2.2, 2.5, 2.2, 2.5, (1, 1), (1, 1)),
    "C_g plate to M1 gates": (1.5, 1.55, 1.5, 1.55, (1, 2), (1, 2)),
    "C_w plate to the well ring": (6.0 + 0.3 / 9, 4.0, 6.0, 4.0, (1, 3), (1, 3)),
    "output node to R_L": (0.25, 0.15, 0.4 / 3 + 0.1, 0.15, (4, 2), (4, 2)),
    "R_L to the output port": (0.9, 0.2, 0.8, 0.2, (2, 1), (2, 1)),
}


def load(name: str) -> wiring.Netlist:
    return wiring.parse((CASES / name).read_text())


def run(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)],
                          capture_output=True, text=True)


def test_every_path_is_solved_by_hand():
    assert set(CORE) == set(ROUTES)


@pytest.mark.parametrize("name", sorted(CORE))
def test_core_figures(name):
    netlist = load("wiring_core.sp")
    p_equal, n_equal, p_shorted, n_shorted, p_count, n_count = CORE[name]
    p = wiring.figures(netlist, ROUTES[name], wiring.SIDES["p"])
    n = wiring.figures(netlist, ROUTES[name], wiring.SIDES["n"])
    assert p["equal"] == pytest.approx(p_equal, rel=1e-9)
    assert n["equal"] == pytest.approx(n_equal, rel=1e-9)
    assert p["shorted"] == pytest.approx(p_shorted, rel=1e-9)
    assert n["shorted"] == pytest.approx(n_shorted, rel=1e-9)
    assert (p["count"], n["count"]) == (p_count, n_count)
    assert p["shorted"] <= p["equal"] * (1 + 1e-12)


def test_floating_nets_are_counted_and_kept_out_of_the_wiring():
    netlist = load("wiring_core.sp")
    assert sorted(netlist.floating) == ["net_3_5_10", "net_n3_5_10"]
    assert all("0" not in (a, b) for a, b, _ in netlist.resistors)


def test_difference_is_over_the_smaller_in_both_orders():
    assert wiring.difference(2.2, 2.5) == pytest.approx(-300 / 22)
    assert wiring.difference(2.5, 2.2) == pytest.approx(300 / 22)
    assert wiring.difference(0.0, 0.0) == 0.0


@pytest.mark.parametrize("p, n, budget, expected", [
    (1.5, 1.55, 3.0, True),
    (1.55, 1.5, 3.0, True),
    (3.0, 3.0, 3.0, True),
    (2.2, 2.5, 3.0, False),
    (2.5, 2.2, 3.0, False),
    (2.1, 1.95, 2.0, False),
    (1.95, 2.1, 2.0, False),
])
def test_within_budget_takes_the_worse_side_and_the_match(p, n, budget, expected):
    assert wiring.within(p, n, budget) is expected


def test_table_file(tmp_path):
    out = tmp_path / "wiring.md"
    result = run(CASES / "wiring_core.sp", "--out", out, "--command", "make wiring")
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert text.splitlines()[0] == "# Wiring resistance of the drawn core"
    assert "from `" + str(CASES / "wiring_core.sp") + "` (`make wiring`)" in text
    assert "| C_g plate to M1 gates | 3 | 1.50 | 1.55 | -3.3 | yes | 1.50 | 1.55 | 1 to 2 |" in text
    assert "| C3 plate to M3 gates | 3 | 2.20 | 2.50 | -13.6 | no | 2.20 | 2.50 | 1 to 1 |" in text
    assert ("| C2 plate to M2 gates | 2 | 3.00 | 0.750 | +300.0 | no | 2.50 | 0.750 | 2 to 2 |"
            in text)
    assert "2 floating nets" in text
    assert "| net_3_5_10 |" in text and "| net_n3_5_10 |" in text


def test_missing_terminal_set_fails():
    netlist = load("wiring_missing.sp")
    with pytest.raises(wiring.WiringError, match=r"no device matches C3 .*bottom on xsum_g3p"):
        wiring.figures(netlist, ROUTES["C3 plate to M3 gates"], wiring.SIDES["p"])


def test_missing_port_fails():
    netlist = load("wiring_missing.sp")
    with pytest.raises(wiring.WiringError, match=r"port lp is on no wiring resistor"):
        wiring.figures(netlist, ROUTES["R_L to the output port"], wiring.SIDES["p"])


def test_unconnected_terminal_fails():
    netlist = load("wiring_unconnected.sp")
    message = r"XC2b bottom \(node xsum_g2p__b2\) is not connected"
    with pytest.raises(wiring.WiringError, match=message):
        wiring.figures(netlist, ROUTES["C2 plate to M2 gates"], wiring.SIDES["p"])


@pytest.mark.parametrize("name, message", [
    ("wiring_garbled_value.sp", r"line 6: resistor Rw2 has the value '1\.2\.5'"),
    ("wiring_garbled_device.sp", r"line 4: XM3p \(sg13_lv_nmos\) has 3 terminals, not 4"),
    ("wiring_garbled_element.sp", r"line 6: 'L1 .*' cannot be parsed"),
])
def test_garbled_line_fails(name, message):
    with pytest.raises(wiring.WiringError, match=message):
        load(name)


@pytest.mark.parametrize("name", ["wiring_missing.sp", "wiring_unconnected.sp",
                                  "wiring_garbled_value.sp", "wiring_garbled_device.sp",
                                  "wiring_garbled_element.sp", "absent.sp"])
def test_command_fails_and_writes_nothing(tmp_path, name):
    out = tmp_path / "wiring.md"
    result = run(CASES / name, "--out", out)
    assert result.returncode != 0
    assert not out.exists()
    assert "wiring:" in result.stderr


def test_netlist_without_subcircuit_fails(tmp_path):
    empty = tmp_path / "empty.sp"
    empty.write_text("* nothing extracted\n")
    with pytest.raises(wiring.WiringError, match="no .subckt"):
        wiring.parse(empty.read_text())


def test_name_points_reads_every_split_of_a_magic_name():
    assert wiring.name_points("net_104_36_8") == [(104.0, 36.8), (104.36, 8.0)]
    assert wiring.name_points("net_n116_36_8") == [(-116.0, 36.8), (-116.36, 8.0)]
    assert wiring.name_points("net_7_5_n291") == [(7.5, -291.0)]
    assert wiring.name_points("xsum_g2p") == []


def test_floating_nets_are_told_apart_by_the_body_list():
    bodies = wiring.read_bodies((CASES / "wiring_bodies.txt").read_text())
    kinds = wiring.classify(["net_3_5_10", "net_n3_5_10"], bodies)
    assert kinds == {"net_3_5_10": "resistor body", "net_n3_5_10": "metal or other"}
    # the other body alone: the kinds swap
    kinds = wiring.classify(["net_n3_5_12", "net_3_5_12"], [(-3.5, 12.0, -1.5, 16.0)])
    assert kinds == {"net_n3_5_12": "resistor body", "net_3_5_12": "metal or other"}


def test_a_corner_off_by_more_than_the_tolerance_is_not_a_body():
    assert wiring.classify(["net_3_52_10"], [(3.5, 10.0, 5.5, 14.0)]) == {"net_3_52_10": "metal or other"}


def test_table_counts_bodies_and_metal(tmp_path):
    out = tmp_path / "w.md"
    result = run(CASES / "wiring_core.sp", "--out", out, "--bodies", CASES / "wiring_bodies.txt")
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "2 floating nets" in text
    assert "1 lie on the lower-left corner of a resistor body" in text
    assert "and 1 do not" in text
    assert "| net_n3_5_10 | metal or other |" in text


@pytest.mark.parametrize("bodies", ["wiring_bodies_garbled.txt", "no_such_bodies.txt"])
def test_a_bad_body_list_fails(tmp_path, bodies):
    out = tmp_path / "w.md"
    result = run(CASES / "wiring_core.sp", "--out", out, "--bodies", CASES / bodies)
    assert result.returncode != 0
    assert not out.exists()
