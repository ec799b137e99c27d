# =============================================================================
#  test_areas.py : block area known answers
# =============================================================================

import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "doc"))

import areas  # noqa: E402


def test_known_passive_areas():
    totals = areas.passive_areas(os.path.join(CASES, "areas_block.spice"))
    assert totals["cap_cmim"] == pytest.approx(625.0)
    assert totals["rppd"] == pytest.approx(16.0)


def test_drawn_area_from_report():
    assert areas.drawn_area(os.path.join(CASES, "areas_report.json")) == pytest.approx(8413.702)


def test_report_without_area_fails(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"pa_core.wiring_fF": 825.1}}))
    with pytest.raises(areas.AreaError):
        areas.drawn_area(str(report))


def test_garbled_size_fails():
    with pytest.raises(areas.AreaError):
        areas.passive_areas(os.path.join(CASES, "areas_garbled.spice"))


def test_file_without_passives_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt empty a vss\nxm1 a a vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(areas.AreaError):
        areas.passive_areas(str(path))


def test_table_lists_core_first_and_marks_estimates():
    text = areas.table([("pa_bias", {"cap_cmim": 600.0, "rppd": 16.0})], 8413.702)
    lines = text.splitlines()
    assert lines[3].startswith("pa_core") and "8,414" in lines[3]
    assert lines[4].startswith("pa_bias") and "616" in lines[4] and "estimate" in lines[4]
