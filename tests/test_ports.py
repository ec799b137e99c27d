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


def run_ports(extracted, output):
    return subprocess.run(
        [sys.executable, os.path.join(ROOT, "layout", "ports.py"), SCHEMATIC,
         os.path.join(CASES, extracted), str(output)],
        capture_output=True, text=True)


def test_ports_in_schematic_order_and_fingers_merged(tmp_path):
    output = tmp_path / "pa_core.spice"
    result = run_ports("ports_magic.spice", output)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()

    assert lines[1] == ".subckt pa_core drv gbot mid dtop gtop vdd12 vss"
    assert lines[-1] == ".ends pa_core"

    # three 10 um fingers become one device of 30 um in three fingers
    merged = lines[2].split()
    assert merged[:6] == ["X0", "vss", "gbot", "mid", "vss", "sg13_lv_nmos"]
    values = dict(field.split("=") for field in merged[6:])
    assert float(values["w"]) == pytest.approx(30e-6)
    assert float(values["ad"]) == pytest.approx(5.7e-12)
    assert float(values["ps"]) == pytest.approx(31.14e-6)
    assert values["ng"] == "3"
    assert "M" not in values and "m" not in values

    # a lone finger, the resistor and the capacitors pass unchanged
    assert lines[3] == ("X1 vdd12 drv gbot vdd12 sg13_lv_pmos ad=1.9p pd=10.38u "
                        "as=1.9p ps=10.38u w=10u l=0.13u")
    assert "C16 drv vss 28.6595f" in lines
    assert not any("FLOATING" in line for line in lines)

    # the net that only a capacitor reaches is held to ground, and no other
    assert [line for line in lines if line.startswith("Rfloat")] == [
        "Rfloat0 a_28602_400# vss 1e15"]


@pytest.mark.parametrize("case", ["ports_garbled.spice", "ports_missing_port.spice",
                                  "ports_bad_count.spice", "no_such_file.spice"])
def test_ports_refuses_bad_input(tmp_path, case):
    output = tmp_path / "pa_core.spice"
    result = run_ports(case, output)
    assert result.returncode != 0
    assert result.stderr.startswith("ports.py:")
    assert not output.exists()
