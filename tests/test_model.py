# =============================================================================
#  test_model.py : fits and figures of the switch model benches
# =============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import characterise  # noqa: E402
import measure       # noqa: E402
import model         # noqa: E402

F0 = measure.F0
Error = characterise.CharacteriseError


# -----------------------------------------------------------------------------
#  Channel fits
# -----------------------------------------------------------------------------

SATURATION = (1.2, 0.3, 0.25)


def test_triode_fit_recovers_threshold_and_beta():
    gate = np.arange(0.0, 1.2001, 0.01)
    current = characterise.channel_current(gate, 0.02, 0.45, 0.06, 2.0, SATURATION)
    vt, vsub, beta = characterise.fit_triode(gate, current, 0.02, SATURATION)
    assert vt == pytest.approx(0.45, abs=0.004)
    assert vsub == pytest.approx(0.06, abs=0.004)
    assert beta == pytest.approx(2.0, rel=0.03)


def test_triode_fit_moves_with_threshold():
    gate = np.arange(0.0, 1.2001, 0.01)
    low = characterise.channel_current(gate, 0.02, 0.40, 0.06, 2.0, SATURATION)
    high = characterise.channel_current(gate, 0.02, 0.55, 0.06, 2.0, SATURATION)
    assert characterise.fit_triode(gate, low, 0.02, SATURATION)[0] == pytest.approx(0.40, abs=0.004)
    assert characterise.fit_triode(gate, high, 0.02, SATURATION)[0] == pytest.approx(0.55, abs=0.004)


def test_saturation_fit_reproduces_output_curves():
    drain = np.arange(0.0, 1.2001, 0.02)
    curves = [(gate, drain, characterise.channel_current(gate, drain, 0.45, 0.06, 2.0, SATURATION))
              for gate in (0.6, 0.8, 1.0, 1.2)]
    fitted = characterise.fit_saturation(curves, 0.45, 0.06, 2.0)
    for gate, vds, current in curves:
        model = characterise.channel_current(gate, vds, 0.45, 0.06, 2.0, fitted)
        assert np.max(np.abs(model - current)) < 0.02 * np.max(current)
    assert fitted[2] == pytest.approx(SATURATION[2], abs=0.06)


def test_ron_is_the_inverse_small_signal_conductance():
    beta = 2.0
    ron = characterise.ron_at(1.2, 0.45, 0.06, beta)
    small = characterise.channel_current(1.2, 1e-4, 0.45, 0.06, beta, SATURATION) / 1e-4
    assert ron == pytest.approx(1.0 / small, rel=0.01)


def test_threshold_line_has_the_body_slope():
    intercept, slope = characterise.fit_line([0.0, 0.3, 0.6], [0.48, 0.51, 0.54])
    assert intercept == pytest.approx(0.48)
    assert slope == pytest.approx(0.10)


def test_triode_fit_refuses_a_dead_switch():
    gate = np.arange(0.0, 1.2001, 0.01)
    with pytest.raises(Error):
        characterise.fit_triode(gate, np.zeros_like(gate), 0.02, SATURATION)


# -----------------------------------------------------------------------------
#  Capacitance fits
# -----------------------------------------------------------------------------

def test_junction_fit_recovers_its_parameters():
    voltage = np.arange(0.0, 2.6001, 0.1)
    capacitance = characterise.junction_cap(voltage, 1e-12, 0.8, 0.4)
    cj0, phi, mj = characterise.fit_junction(voltage, capacitance)
    assert cj0 == pytest.approx(1e-12, rel=0.01)
    assert phi == pytest.approx(0.8, abs=0.02)
    assert mj == pytest.approx(0.4, abs=0.01)


def test_gate_fit_splits_overlap_and_channel():
    vgs = np.arange(0.0, 1.6001, 0.05)
    capacitance = characterise.gate_cap(vgs, 0.3e-12, 0.25e-12, 0.48, 0.06)
    low, channel = characterise.fit_gate(vgs, capacitance, 0.48, 0.06)
    assert low == pytest.approx(0.3e-12, rel=0.01)
    assert channel == pytest.approx(0.25e-12, rel=0.01)


@pytest.mark.parametrize("fit, arguments", [
    (characterise.fit_junction, ([0.0, 0.5, 1.0, 1.5, 2.0], [1e-12, 9e-13, math.nan, 7e-13, 6e-13])),
    (characterise.fit_junction, ([0.0, 0.5, 1.0, 1.5, 2.0], [1e-12, 9e-13, -1e-13, 7e-13, 6e-13])),
    (characterise.fit_junction, ([0.0, 0.5, 1.0], [1e-12, 9e-13, 8e-13])),
    (characterise.fit_junction, ([0.0, 0.5, 1.0, 1.5, 2.0], [1e-12, 9e-13, 8e-13, 7e-13])),
])
def test_garbled_capacitance_is_refused(fit, arguments):
    with pytest.raises(Error):
        fit(*arguments)


# -----------------------------------------------------------------------------
#  Netlists and simulator output
# -----------------------------------------------------------------------------

NETLIST = """* cells
.subckt pa_predriver in drv vdd12 vss
x1 drv in vdd12 vss inv
.ends pa_predriver
.subckt pa_core drv gbot mid dtop gtop vdd12 vss
X0 vss gbot mid vss sg13_lv_nmos w=0.0018 l=0.13u ng=180
C0 gtop vss 20.5f
C1 vss gtop 0.5p
C2 gtop mid 10f
C3 mid vss 0.3p
.ends
.subckt pa_bias gtop vdd12 vss
r1 gtop vss 1k
.ends pa_bias
"""


def test_core_is_taken_out_of_the_netlist():
    text = characterise.without_subckt(NETLIST, "pa_core")
    assert "pa_core" not in text
    assert ".subckt pa_predriver" in text and ".subckt pa_bias" in text
    assert text.count(".ends") == 2


@pytest.mark.parametrize("text", [NETLIST.replace("pa_core", "pa_kern"),
                                  NETLIST + NETLIST])
def test_core_must_be_defined_once(text):
    with pytest.raises(Error):
        characterise.without_subckt(text, "pa_core")


def test_ground_capacitance_of_a_node():
    assert characterise.ground_cap(NETLIST, "pa_core", "gtop") == pytest.approx(520.5e-15)
    assert characterise.ground_cap(NETLIST, "pa_core", "mid") == pytest.approx(0.3e-12)


def test_garbled_capacitor_value_is_refused():
    with pytest.raises(Error):
        characterise.ground_cap(NETLIST.replace("20.5f", "20.5q"), "pa_core", "gtop")


def test_echoed_rows_are_read():
    output = "noise\ncmid 0 1.5E-12 6E-14\ncmid 0.1 1.4E-12 6E-14\nother 1 2\n"
    rows = characterise.tagged(output, "cmid", 3)
    assert rows.shape == (2, 3)
    assert rows[1, 1] == pytest.approx(1.4e-12)


@pytest.mark.parametrize("output", ["cmid 0 1.5E-12\n", "cmid 0 nan 1\n",
                                    "cmid 0 1.5E-12 abc\n", "nothing here\n"])
def test_garbled_echo_is_refused(output):
    with pytest.raises(Error):
        characterise.tagged(output, "cmid", 3)


def test_sweep_file_is_read(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" v-sweep id\n" + "".join(f" {v:.3f} {2 * v:.3f}\n" for v in range(6)))
    sweep, values = characterise.read_sweep(str(path))
    assert values[3] == pytest.approx(6.0)


@pytest.mark.parametrize("body", [None, " v-sweep id\n 0 1\n 1 x\n 2 3\n 3 4\n 4 5\n",
                                  " v-sweep id\n 0 1\n 1 2\n"])
def test_missing_or_garbled_sweep_is_refused(tmp_path, body):
    path = tmp_path / "sweep.dat"
    if body is not None:
        path.write_text(body)
    with pytest.raises(Error):
        characterise.read_sweep(str(path))


def test_failed_simulation_is_refused(tmp_path):
    deck = "broken deck\nx1 a b nosuchcell\n.op\n.end\n"
    with pytest.raises(Error):
        characterise.run_deck(str(tmp_path), "broken", deck)


# -----------------------------------------------------------------------------
#  Amplifier points
# -----------------------------------------------------------------------------

def write_point(path, amplitude, phase_deg, ibot=0.030, itop=0.008, vbot=0.32, vtop=0.64):
    times = np.linspace(0.0, 42 * measure.PERIOD, 42 * 64 + 1)
    angle = 2 * np.pi * F0 * times
    columns = {
        "vsrc": 0.6 + 0.6 * np.sin(angle),
        "vout": amplitude * np.sin(angle + math.radians(phase_deg)),
        "ibot": ibot + 0.0 * times,
        "itop": itop + 0.0 * times,
        "vbot": vbot + 0.0 * times,
        "vtop": vtop + 0.0 * times,
    }
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(columns) + "\n")
        for index, time in enumerate(times):
            handle.write(f" {time:.10e} " + " ".join(f"{values[index]:.10e}"
                                                     for values in columns.values()) + "\n")


def test_point_power_efficiency_and_phase(tmp_path):
    path = tmp_path / "point.dat"
    write_point(path, 0.9, 30.0)
    entry = model.point(str(path), 100.0)
    pout = 0.9 ** 2 / 100.0
    assert entry["pout_dbm"] == pytest.approx(10 * math.log10(pout / 1e-3), abs=0.01)
    assert entry["de_pct"] == pytest.approx(100 * pout / (0.32 * 0.030 + 0.64 * 0.008), rel=0.01)
    assert entry["phase"] == pytest.approx(30.0, abs=0.2)
    assert entry["ibot_ma"] == pytest.approx(30.0)


def test_point_with_reversed_supply_current_is_refused(tmp_path):
    path = tmp_path / "point.dat"
    write_point(path, 0.9, 30.0, ibot=-0.030, itop=-0.008)
    with pytest.raises(model.BenchError):
        model.point(str(path), 100.0)


def test_missing_point_file_is_refused(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.point(str(tmp_path / "absent.dat"), 100.0)


def entries(levels, phases, percents=(25.0, 50.0, 75.0, 100.0)):
    """Points whose amplitude is the scale times 10^(level/20)."""
    return [{"percent": percent, "amplitude": percent / 100.0 * 10 ** (level / 20.0),
             "phase": phase, "pout_dbm": 0.0}
            for percent, level, phase in zip(percents, levels, phases)]


@pytest.mark.parametrize("model_dbm, transistor_dbm", [(9.5, 9.0), (8.5, 9.0)])
def test_psat_error_is_absolute_both_ways(model_dbm, transistor_dbm):
    error, signed = model.psat_error({"pout_dbm": model_dbm}, {"pout_dbm": transistor_dbm})
    assert error == pytest.approx(0.5)
    assert signed == pytest.approx(model_dbm - transistor_dbm)


def test_line_error_is_half_the_spread():
    points = entries([0.0, -0.6, 0.4, 0.0], [0, 0, 0, 0])
    assert model.line_error(points, 25.0) == pytest.approx(0.5)
    assert model.line_error(points, 75.0) == pytest.approx(0.2)


def test_line_error_needs_two_points():
    with pytest.raises(model.BenchError):
        model.line_error(entries([0.0], [0.0], (100.0,)), 25.0)


def test_phase_movement_across_the_wrap():
    points = entries([0, 0, 0, 0], [170.0, 179.0, -175.0, -170.0])
    assert model.phase_movement(points, 25.0) == pytest.approx(20.0)


@pytest.mark.parametrize("first, second", [(0.3, -0.1), (-0.1, 0.3)])
def test_agreement_takes_the_worst_point_in_either_order(first, second):
    transistors = entries([0, 0, 0, 0], [10, 5, 2, 0])
    modelled = entries([first, second, 0.0, 0.0], [10 + second * 10, 5 + first * 10, 2, 0])
    figures = model.agreement(modelled, transistors)
    assert figures["amlin_err_db"] == pytest.approx(0.3, abs=1e-9)
    assert figures["amlin_err_deg"] == pytest.approx(3.0, abs=1e-9)
    assert figures["err_db_25"] == pytest.approx(first, abs=1e-9)


def test_agreement_phase_is_taken_from_full_supply():
    transistors = entries([0, 0, 0, 0], [10, 5, 2, 0])
    shifted = entries([0, 0, 0, 0], [110, 105, 102, 100])
    assert model.agreement(shifted, transistors)["amlin_err_deg"] == pytest.approx(0.0, abs=1e-9)


def test_agreement_needs_the_transistor_points():
    transistors = entries([0, 0, 0, 0], [0, 0, 0, 0])
    modelled = entries([0, 0, 0], [0, 0, 0], (25.0, 75.0, 100.0))
    with pytest.raises(model.BenchError):
        model.agreement(modelled, transistors)


def test_relative_needs_a_full_supply_point():
    with pytest.raises(model.BenchError):
        model.relative(entries([0, 0], [0, 0], (25.0, 50.0)))


def test_bench_without_its_environment_fails():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join("benches", "model.py"), "psat"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
