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
    cell, area = areas.drawn_area(os.path.join(CASES, "areas_report.json"))
    assert cell == "pa_core"
    assert area == pytest.approx(8413.702)


@pytest.mark.parametrize("figures", [
    {"pa_core.wiring_fF": 825.1},
    {"pa_core.area_um2": 8413.7, "pa_bias.area_um2": 900.0},
    {"nokit_cell.area_um2": 100.0},
    {"pa_bias.area_um2": 0.0},
])
def test_report_without_one_block_area_fails(tmp_path, figures):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": figures}))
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


def test_table_lists_drawn_blocks_first_and_marks_estimates():
    text = areas.table([("pa_core", 8413.702), ("pa_bias", 1234.4)],
                       [("pa_network", {"cap_cmim": 600.0, "rppd": 16.0})])
    lines = text.splitlines()
    assert lines[3].startswith("pa_core") and "8,414" in lines[3] and "pa_core.toml" in lines[3]
    assert lines[4].startswith("pa_bias") and "1,234" in lines[4] and "pa_bias.toml" in lines[4]
    assert lines[5].startswith("pa_network") and "616" in lines[5] and "estimate" in lines[5]


def test_main_refuses_a_block_reported_twice(tmp_path):
    report = os.path.join(CASES, "areas_report.json")
    output = tmp_path / "areas.rst"
    assert areas.main([str(output), report, report]) == 1
    assert not output.exists()
