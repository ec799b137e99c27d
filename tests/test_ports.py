# =============================================================================
#  test_ports.py : known-answer tests of the extraction's renaming
# =============================================================================

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCHEMATIC = os.path.join(CASES, "ports_schematic.spice")


def run_ports(extracted, output, schematic=SCHEMATIC):
    return subprocess.run(
        [sys.executable, os.path.join(ROOT, "layout", "ports.py"), schematic,
         os.path.join(CASES, extracted), str(output)],
        capture_output=True, text=True)


def test_ports_in_schematic_order_and_fingers_as_copies(tmp_path):
    output = tmp_path / "pa_core.spice"
    result = run_ports("ports_magic.spice", output)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()

    assert lines[1] == ".subckt pa_core drv gbot mid dtop gtop vdd12 vss"
    assert lines[-1] == ".ends pa_core"

    # three 10 um fingers, one drawn the other way round, become one device
    # of three copies with the mean areas of each side
    merged = lines[2].split()
    assert merged[:6] == ["X0", "mid", "gbot", "vss", "vss", "sg13_lv_nmos"]
    values = dict(field.split("=") for field in merged[6:])
    assert values["w"] == "10u" and values["l"] == "0.13u"
    assert values["m"] == "3"
    assert values["pre_layout"] == "0"
    assert "ng" not in values
    # the drain (mid) side of X0 is its source side as written: 3.4p
    assert float(values["ad"]) == pytest.approx((3.4 + 1.9 + 1.9) / 3 * 1e-12)
    assert float(values["as"]) == pytest.approx(1.9e-12)
    assert float(values["pd"]) == pytest.approx((20.68 + 10.38 + 10.38) / 3 * 1e-6)
    assert float(values["ps"]) == pytest.approx(10.38e-6)

    # a lone finger, the resistor and the capacitors pass unchanged
    assert lines[3] == ("X1 gbot drv vdd12 vdd12 sg13_lv_pmos w=10u l=0.13u ad=1.9e-12 "
                        "as=1.9e-12 pd=1.038e-05 ps=1.038e-05 m=1 pre_layout=0")
    assert "C16 drv vss 28.6595f" in lines
    assert not any("FLOATING" in line for line in lines)

    # the net that only a capacitor reaches is held to ground, and no other
    assert [line for line in lines if line.startswith("Rfloat")] == [
        "Rfloat0 a_28602_400# vss 1e15"]


@pytest.mark.parametrize("case", ["ports_garbled.spice", "ports_missing_port.spice",
                                  "ports_bad_count.spice", "ports_finger_with_m.spice",
                                  "ports_passive_with_m.spice",
                                  "no_such_file.spice"])
def test_ports_refuses_bad_input(tmp_path, case):
    output = tmp_path / "pa_core.spice"
    result = run_ports(case, output)
    assert result.returncode != 0
    assert result.stderr.startswith("ports.py:")
    assert not output.exists()


def test_ports_take_the_schematic_cell_name(tmp_path):
    output = tmp_path / "pa_other.spice"
    result = run_ports("ports_magic.spice", output,
                       os.path.join(CASES, "ports_schematic_other.spice"))
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert lines[1] == ".subckt pa_other drv gbot mid dtop gtop vdd12 vss"
    assert lines[-1] == ".ends pa_other"


def test_ports_refuse_a_schematic_of_two_cells(tmp_path):
    output = tmp_path / "pa_core.spice"
    result = run_ports("ports_magic.spice", output,
                       os.path.join(CASES, "ports_schematic_two.spice"))
    assert result.returncode != 0
    assert result.stderr.startswith("ports.py:")
    assert not output.exists()


def test_ports_write_a_bank_of_equal_passives_as_copies(tmp_path):
    output = tmp_path / "pa_core.spice"
    result = run_ports("ports_bank.spice", output)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    # three equal MIMs on the same nets, one of another size, two resistors
    assert "X6 vdd12 vss cap_cmim l=75u w=75u m=3" in lines
    assert "X9 vdd12 vss cap_cmim l=52u w=52u" in lines
    assert "X10 vdd12 a_1_1# vss rppd l=0.5u w=10u m=2" in lines
    assert "X4 a_28602_500# vss vss rppd l=0.5u w=4u" in lines
    assert "X5 gtop a_28602_500# cap_cmim l=31.6u w=31.6u" in lines
    assert not any(line.startswith(("X7 ", "X8 ", "X11 ")) for line in lines)


def test_ports_write_thick_oxide_capacitor_fingers_as_copies(tmp_path):
    output = tmp_path / "pa_core.spice"
    result = run_ports("ports_hv_bank.spice", output)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    # Magic gives the shared diffusion's whole area to one finger of a bank
    # whose drain, source and bulk are one net; the copies share it out
    assert ("X0 vss vdd12 vss vss sg13_hv_nmos w=10u l=2u ad=1.9e-12 as=1.9e-12 "
            "pd=1.038e-05 ps=1.038e-05 m=3 pre_layout=0") in lines
    assert ("X3 vss mid vss vss sg13_hv_nmos w=10u l=4u ad=1.9e-12 as=0 "
            "pd=1.038e-05 ps=0 m=2 pre_layout=0") in lines
    assert sum(line.split()[5:6] == ["sg13_hv_nmos"] for line in lines) == 2
    assert any(line.startswith("X5 mid gbot vss vss sg13_lv_nmos") for line in lines)
