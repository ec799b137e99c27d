# =============================================================================
#  test_characteristics.py : datasheet table from a sign-off run
# =============================================================================

import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "doc"))

import characteristics  # noqa: E402

CONFIG = os.path.join(CASES, "characteristics_config.toml")
RUN = "signoff run tests/cases/characteristics_config.toml"


def case(name):
    return os.path.join(CASES, name)


def run_folder(tmp_path, values="characteristics_values.csv",
               report="characteristics_report.json"):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    if values:
        shutil.copy(case(values), folder / "spec" / "values.csv")
    if report:
        shutil.copy(case(report), folder / "report.json")
    return str(folder)


def by_name(lines):
    return {line[0]: line for line in lines}


def entries(*pairs):
    return [{"value": value, "corner": corner} for value, corner in pairs]


# -----------------------------------------------------------------------------
#  Worst pick
# -----------------------------------------------------------------------------

MIN_ROW = {"name": "pout", "min": 8.0, "max": None}
MAX_ROW = {"name": "dc_power", "min": None, "max": 50.0}
BAND_ROW = {"name": "function", "min": 4.02, "max": 8.02}


@pytest.mark.parametrize("pairs", [((8.5, "tt"), (8.1, "slow_hot")),
                                   ((8.1, "slow_hot"), (8.5, "tt"))])
def test_worst_min_row_is_least(pairs):
    entry = characteristics.worst(MIN_ROW, entries(*pairs))
    assert entry["corner"] == "slow_hot"
    assert characteristics.margin(MIN_ROW, entry["value"]) == pytest.approx(0.1)


@pytest.mark.parametrize("pairs", [((41.5, "tt"), (37.2, "slow_hot")),
                                   ((37.2, "slow_hot"), (41.5, "tt"))])
def test_worst_max_row_is_greatest(pairs):
    entry = characteristics.worst(MAX_ROW, entries(*pairs))
    assert entry["corner"] == "tt"
    assert characteristics.margin(MAX_ROW, entry["value"]) == pytest.approx(8.5)


@pytest.mark.parametrize("pairs", [((7.5, "tt"), (4.3, "slow_hot")),
                                   ((4.3, "slow_hot"), (7.5, "tt")),
                                   ((5.0, "tt"), (4.3, "slow_hot"))])
def test_worst_band_row_nearest_lower_limit(pairs):
    entry = characteristics.worst(BAND_ROW, entries(*pairs))
    assert entry["corner"] == "slow_hot"
    assert characteristics.margin(BAND_ROW, entry["value"]) == pytest.approx(0.28)


@pytest.mark.parametrize("pairs", [((7.9, "tt"), (4.3, "slow_hot")),
                                   ((4.3, "slow_hot"), (7.9, "tt"))])
def test_worst_band_row_nearest_upper_limit(pairs):
    entry = characteristics.worst(BAND_ROW, entries(*pairs))
    assert entry["corner"] == "tt"
    assert characteristics.margin(BAND_ROW, entry["value"]) == pytest.approx(0.12)


def test_margin_negative_when_missed():
    assert characteristics.margin(MIN_ROW, 7.5) == pytest.approx(-0.5)
    assert characteristics.margin(MAX_ROW, 52.0) == pytest.approx(-2.0)


# -----------------------------------------------------------------------------
#  Table from a run folder
# -----------------------------------------------------------------------------

def test_table_known_answer(tmp_path):
    rows = by_name(characteristics.collect(run_folder(tmp_path), CONFIG))
    assert list(rows) == ["pout", "dc_power", "efficiency_stretch", "function",
                          "model_line", "network_za_im"]
    assert rows["pout"] == [
        "pout", "Output power, both drain supplies at 95 %", "at least 8 dBm", "8.250 dBm",
        "slow_hot", "vbot 0.304 V, vtop 0.608 V, rail 1.14 V", "0.250 dB",
        "extracted core, other blocks schematic", RUN]
    assert rows["dc_power"][3:7] == ["41.50 mW", "tt", "vbot 0.32 V, vtop 0.64 V, rail 1.2 V",
                                     "8.50 mW"]
    assert rows["function"][2:7] == ["4.02 to 8.02 dB", "4.300 dB", "slow_hot",
                                     "vbot 0.304 V, vtop 0.608 V, rail 1.14 V", "0.280 dB"]
    assert rows["network_za_im"][3] == "0.9000 ohm"
    assert rows["network_za_im"][6] == "0.0600 ohm"
    assert rows["network_za_im"][1].endswith("(project row)")
    assert rows["network_za_im"][7] == "schematic (pa_network), no core"
    assert rows["efficiency_stretch"][1] == "Drain efficiency, typical (stretch)"


def test_table_same_in_both_orders(tmp_path):
    forward = characteristics.collect(run_folder(tmp_path / "a"), CONFIG)
    backward = characteristics.collect(
        run_folder(tmp_path / "b", values="characteristics_values_reversed.csv"), CONFIG)
    assert forward == backward


def test_model_row_not_measured(tmp_path):
    row = by_name(characteristics.collect(run_folder(tmp_path), CONFIG))["model_line"]
    assert row[3] == "not measured in this run"
    assert row[4:7] == ["", "", ""]
    assert row[7] == "model (Verilog-A), characterised from the extracted core"


def test_rendered_table(tmp_path):
    output = tmp_path / "characteristics.rst"
    assert characteristics.main([run_folder(tmp_path), "--config", CONFIG,
                                 "--output", str(output)]) == 0
    text = output.read_text()
    assert text.startswith(".. Generated by doc/characteristics.py from the run folder ")
    assert text.count("   * - ") == 7
    assert "     - 8.250 dBm\n" in text


# -----------------------------------------------------------------------------
#  Missing and garbled inputs
# -----------------------------------------------------------------------------

def test_missing_values_file(tmp_path):
    with pytest.raises(characteristics.CharacteristicsError, match="values.csv: file not found"):
        characteristics.collect(run_folder(tmp_path, values=None), CONFIG)


def test_missing_report(tmp_path):
    with pytest.raises(characteristics.CharacteristicsError, match="report.json: file not found"):
        characteristics.collect(run_folder(tmp_path, report=None), CONFIG)


def test_garbled_value_line(tmp_path):
    with pytest.raises(characteristics.CharacteristicsError,
                       match=r"values.csv:3: pout is not a number \(8.2.5\)"):
        characteristics.collect(run_folder(tmp_path, values="characteristics_values_garbled.csv"),
                                CONFIG)


def test_garbled_report(tmp_path):
    with pytest.raises(characteristics.CharacteristicsError, match="report.json: not JSON"):
        characteristics.collect(run_folder(tmp_path, report="characteristics_report_garbled.json"),
                                CONFIG)


def test_failure_leaves_old_table(tmp_path, capsys):
    output = tmp_path / "characteristics.rst"
    output.write_text("old table\n")
    folder = run_folder(tmp_path, values="characteristics_values_garbled.csv")
    assert characteristics.main([folder, "--config", CONFIG, "--output", str(output)]) == 1
    assert output.read_text() == "old table\n"
    message = capsys.readouterr().err
    assert message.startswith("characteristics.py: ") and message.count("\n") == 1
    assert sorted(path.name for path in tmp_path.iterdir()) == ["characteristics.rst", "run"]
