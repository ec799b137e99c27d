# =============================================================================
#  test_crossings.py : run files read by the crossings script
# =============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import crossings  # noqa: E402

PREDRIVER = ["gbot_rise_ps", "gbot_fall_ps", "gbot_duty_pct", "prail_mw"]


def case(name):
    return os.path.join(CASES, name)


# -----------------------------------------------------------------------------
#  values.csv
# -----------------------------------------------------------------------------

def test_values_known_answer():
    rows = crossings.read_values(case("crossings_values.csv"))
    assert list(rows) == ["pout", "efficiency", "vgd_top", "network_za_im"]
    assert rows["pout"]["value"] == pytest.approx(8.61234)
    assert rows["pout"]["where"] == "ss_cold vbot=0.304 vtop=0.608"
    assert rows["network_za_im"]["value"] == pytest.approx(-1.26635)
    assert rows["vgd_top"]["unit"] == "V"


def test_values_missing_file():
    with pytest.raises(crossings.CrossingError, match="file not found"):
        crossings.read_values(case("crossings_values_absent.csv"))


def test_values_garbled_number():
    with pytest.raises(crossings.CrossingError, match=r":3: efficiency is not a number"):
        crossings.read_values(case("crossings_values_garbled.csv"))


def test_values_short_line():
    with pytest.raises(crossings.CrossingError, match=r":2: 4 fields"):
        crossings.read_values(case("crossings_values_short.csv"))


def test_values_missing_row():
    rows = crossings.read_values(case("crossings_values.csv"))
    with pytest.raises(crossings.CrossingError, match="no row vbulk"):
        crossings.row_values(rows, ["pout", "vbulk"], "values.csv")


# -----------------------------------------------------------------------------
#  Run logs and printed rows
# -----------------------------------------------------------------------------

def test_figures_known_answer():
    figures = crossings.read_figures(case("crossings_run.log"), PREDRIVER)
    assert figures == pytest.approx({"gbot_rise_ps": 63.4423, "gbot_fall_ps": 54.265,
                                     "gbot_duty_pct": 49.9175, "prail_mw": 18.3436})


def test_figures_garbled_number():
    with pytest.raises(crossings.CrossingError, match=r":2: gbot_fall_ps is not a number"):
        crossings.read_figures(case("crossings_run_garbled.log"), PREDRIVER)


def test_figures_missing_figure():
    with pytest.raises(crossings.CrossingError, match="no figure gtop_v"):
        crossings.read_figures(case("crossings_run.log"), ["gtop_v"])


def test_figures_missing_file():
    with pytest.raises(crossings.CrossingError, match="file not found"):
        crossings.read_figures(case("crossings_absent.log"), PREDRIVER)


def test_missed_rows():
    with open(case("crossings_printed.txt")) as handle:
        missed = crossings.missed_rows(handle.read())
    assert missed == [
        ("network_za_re", "10.1143 ohm (at least 10.45, at most 11.55) at ss_cold"),
        ("network_zb_im", "11.5393 ohm (at least -9, at most 9) at ss_cold"),
    ]


# -----------------------------------------------------------------------------
#  Configuration
# -----------------------------------------------------------------------------

def test_configuration(monkeypatch):
    monkeypatch.chdir(ROOT)
    config = os.path.join("tests", "cases", "crossings_config.toml")
    assert [corner["name"] for corner in crossings.crossings(config)] == ["ss_cold"]
    assert crossings.restricted_rows(config) == {"network_za_re": ["tt"]}


# -----------------------------------------------------------------------------
#  Failed runs
# -----------------------------------------------------------------------------

class Finished:

    def __init__(self, returncode, stdout):
        self.returncode = returncode
        self.stdout = stdout
        self.stderr = ""


def test_void_run_fails(monkeypatch):
    printed = "predriver ss_cold: the measure t_rise_1 found nothing; see run.log\n"
    monkeypatch.setattr(crossings.subprocess, "run", lambda *args, **kwargs: Finished(1, printed))
    outcome = crossings.simulate("pa", "predriver", "ss_cold")
    assert outcome["figures"] is None
    assert "signoff sim exited 1" in outcome["error"]


def test_missed_row_without_files_fails(monkeypatch, tmp_path):
    with open(case("crossings_printed.txt")) as handle:
        printed = handle.read()
    monkeypatch.setitem(crossings.VARIANTS["pa"], "output", str(tmp_path))
    monkeypatch.setattr(crossings.subprocess, "run", lambda *args, **kwargs: Finished(1, printed))
    outcome = crossings.simulate("pa", "network", "ss_cold")
    assert outcome["figures"] is None
    assert "values.csv: file not found" in outcome["error"]
    assert [name for name, _ in outcome["missed"]] == ["network_za_re", "network_zb_im"]


# -----------------------------------------------------------------------------
#  Three-device figures
# -----------------------------------------------------------------------------

def write_values(folder, rows):
    os.makedirs(os.path.join(folder, "spec"), exist_ok=True)
    with open(os.path.join(folder, "spec", "values.csv"), "w") as handle:
        handle.write("row,where,value,unit,netlist\n")
        for name, value in rows.items():
            handle.write(f"{name},ss_cold,{value},ohm,schematic\n")


def test_network_figures_of_three_branches(tmp_path):
    write_values(tmp_path, {"network_za_re": 12.1, "network_za_im": -0.2,
                            "network_zb_re": 80.4, "network_zb_im": 0.5,
                            "network_zc_re": 99.5, "network_zc_im": -0.3})
    text = crossings.network_figures(str(tmp_path), "network")
    assert text == ("Z_A 12.10 - j0.20 ohm, Z_B 80.40 + j0.50 ohm, "
                    "Z_C 99.50 - j0.30 ohm")


def test_network_figures_of_two_branches(tmp_path):
    write_values(tmp_path, {"network_za_re": 8.8, "network_za_im": 0.1,
                            "network_zb_re": 70.0, "network_zb_im": -0.1})
    text = crossings.network_figures(str(tmp_path), "network")
    assert text == "Z_A 8.80 + j0.10 ohm, Z_B 70.00 - j0.10 ohm"


def test_network_figures_without_branch_b_fail(tmp_path):
    write_values(tmp_path, {"network_za_re": 8.8, "network_za_im": 0.1,
                            "network_zc_re": 70.0, "network_zc_im": -0.1})
    with pytest.raises(crossings.CrossingError, match="no rows network_za_re and network_zb_re"):
        crossings.network_figures(str(tmp_path), "network")


def test_unknown_variant_refused(capsys):
    assert crossings.main(["pa4"]) == 1
    assert "usage" in capsys.readouterr().err
