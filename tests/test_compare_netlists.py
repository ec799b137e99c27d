# =============================================================================
#  test_compare_netlists.py : netlist comparison known answers
# =============================================================================

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import compare_netlists  # noqa: E402

BASE = os.path.join(ROOT, "tests", "cases", "compare_run", "spec", "drive",
                    "slow_hot_bcs_vbot_0.304_vtop_0.608", "post.log")


def run_folder(tmp_path, name, changes=None, text=None):
    lines = open(BASE, encoding="ascii").read().splitlines()
    if changes:
        lines = [f"{line.split(' = ')[0]} = {changes[line.split(' = ')[0]]}"
                 if line.split(" = ")[0] in changes else line for line in lines]
    folder = tmp_path / name
    record = folder / "spec" / "drive" / "slow_hot_bcs_vbot_0.304_vtop_0.608"
    record.mkdir(parents=True)
    (record / "post.log").write_text(text if text is not None else "\n".join(lines) + "\n")
    return str(folder)


def test_known_figures_are_read():
    figures = compare_netlists.read_figures(os.path.join(ROOT, "tests", "cases", "compare_run"))
    assert figures["pout_dbm"] == pytest.approx(7.8671)
    assert figures["gbot_rise_ps"] == pytest.approx(66.5035)


def test_difference_and_its_sign(tmp_path):
    high = compare_netlists.read_figures(run_folder(tmp_path, "a", {"pout_dbm": "8.1"}))
    low = compare_netlists.read_figures(run_folder(tmp_path, "b", {"pout_dbm": "7.8671"}))
    assert compare_netlists.compare(high, low)["pout_db"] == pytest.approx(0.2329)
    assert compare_netlists.compare(low, high)["pout_db"] == pytest.approx(-0.2329)
    assert not compare_netlists.compare(high, low)["within"]
    assert not compare_netlists.compare(low, high)["within"]


def test_within_bounds(tmp_path):
    signed = compare_netlists.read_figures(run_folder(tmp_path, "a", {"pout_dbm": "7.90"}))
    finger = compare_netlists.read_figures(run_folder(tmp_path, "b", {"pout_dbm": "7.87"}))
    result = compare_netlists.compare(signed, finger)
    assert result["pout_db"] == pytest.approx(0.03)
    assert result["within"]


@pytest.mark.parametrize("name", ["gbot_rise_ps", "gbot_fall_ps"])
def test_either_edge_out_of_bound(tmp_path, name):
    base = compare_netlists.read_figures(run_folder(tmp_path, "a"))
    slow = compare_netlists.read_figures(run_folder(tmp_path, "b", {name: str(base[name] + 2.5)}))
    assert compare_netlists.compare(base, slow)["edge_ps"] == pytest.approx(2.5)
    assert compare_netlists.compare(slow, base)["edge_ps"] == pytest.approx(2.5)
    assert not compare_netlists.compare(slow, base)["within"]


@pytest.mark.parametrize("text", ["pout_dbm = 7.8\nthis is not a figure\n",
                                  "pout_dbm = seven\n", "pout_dbm = nan\n", "pout_dbm = 7.8\n"])
def test_garbled_record_fails(tmp_path, text):
    with pytest.raises(compare_netlists.CompareError):
        compare_netlists.read_figures(run_folder(tmp_path, "a", text=text))


def test_missing_record_fails(tmp_path):
    with pytest.raises(compare_netlists.CompareError):
        compare_netlists.read_figures(str(tmp_path / "nothing"))


def test_command_writes_document_and_fails_out_of_bounds(tmp_path):
    signed = run_folder(tmp_path, "a", {"pout_dbm": "8.1"})
    finger = run_folder(tmp_path, "b")
    output = tmp_path / "comparison.rst"
    result = subprocess.run([sys.executable, os.path.join(ROOT, "doc", "compare_netlists.py"),
                             signed, finger, str(output), "signoff sim x"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    text = " ".join(output.read_text().split())
    assert "0.2329 dB" in text and "outside its bounds" in text and "signoff sim x" in text
