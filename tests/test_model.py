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


@pytest.mark.parametrize("vt, vsub, parameter", [(0.90, 0.06, "vt"), (0.05, 0.06, "vt"),
                                                 (0.45, 0.30, "vsub"), (0.45, 0.005, "vsub")])
def test_triode_fit_beyond_its_grid_is_refused(vt, vsub, parameter):
    gate = np.arange(0.0, 1.6001, 0.01)
    current = characterise.channel_current(gate, 0.02, vt, vsub, 2.0, SATURATION)
    with pytest.raises(Error, match=f"M1 {parameter} = .* ends on its grid"):
        characterise.fit_triode(gate, current, 0.02, SATURATION, "M1")


def output_curves(saturation):
    drain = np.arange(0.0, 1.2001, 0.02)
    return [(gate, drain, characterise.channel_current(gate, drain, 0.45, 0.06, 2.0, saturation))
            for gate in (0.6, 0.8, 1.0, 1.2)]


@pytest.mark.parametrize("saturation, parameter", [((20.0, 0.3, 0.25), "alpha"),
                                                   ((0.03, 50.0, 0.25), "alpha"),
                                                   ((1.2, 10.0, 0.25), "vcrit"),
                                                   ((1.2, 0.3, 1.6), "lambda")])
def test_saturation_fit_beyond_its_grid_is_refused(saturation, parameter):
    with pytest.raises(Error, match=f"M2 {parameter} = "):
        characterise.fit_saturation(output_curves(saturation), 0.45, 0.06, 2.0, "M2")


@pytest.mark.parametrize("clm", [0.0, -0.1])
def test_lambda_may_rest_on_its_floor(clm):
    fitted = characterise.fit_saturation(output_curves((1.2, 0.3, clm)), 0.45, 0.06, 2.0)
    assert fitted[2] == 0.0


def test_threshold_beyond_its_grid_is_refused():
    gate = np.arange(0.0, 1.6001, 0.01)
    current = characterise.channel_current(gate, 0.02, 0.62, 0.06, 2.0, SATURATION)
    grid = np.arange(0.40, 0.60, 0.001)
    with pytest.raises(Error, match="vt = "):
        characterise.fit_threshold(gate, current, 0.06, 2.0, SATURATION, grid, "M2")
    inner = np.arange(0.50, 0.70, 0.001)
    assert characterise.fit_threshold(gate, current, 0.06, 2.0, SATURATION, inner,
                                      "M2") == pytest.approx(0.62, abs=0.002)


@pytest.mark.parametrize("value", [0.1, 3.0])
def test_both_ends_of_a_grid_are_refused(value):
    grid = np.arange(0.1, 3.01, 0.1)
    with pytest.raises(Error, match=r"M1 alpha = .* 0\.1 to 3"):
        characterise.inside("M1 alpha", value, grid)


def test_a_floor_may_be_taken_but_not_the_far_end():
    grid = np.arange(0.0, 1.01, 0.05)
    assert characterise.inside("lambda", 0.0, grid, floor=True) == 0.0
    assert characterise.inside("lambda", 0.95, grid) == 0.95
    with pytest.raises(Error):
        characterise.inside("lambda", 1.0, grid, floor=True)


# -----------------------------------------------------------------------------
#  Capacitance fits
# -----------------------------------------------------------------------------

MID_SWEEP  = np.arange(0.0, 1.4001, 0.1)
DTOP_SWEEP = np.arange(0.0, 2.6001, 0.1)


@pytest.mark.parametrize("voltage, cconst, cj0, phi, mj", [
    (MID_SWEEP, 300e-15, 600e-15, 0.70, 0.35),
    (MID_SWEEP, 600e-15, 300e-15, 0.90, 0.45),
    (DTOP_SWEEP, 5e-15, 90e-15, 0.65, 0.30),
    (DTOP_SWEEP, 0.0, 1e-12, 0.80, 0.40),
])
def test_node_fit_recovers_constant_and_junction(voltage, cconst, cj0, phi, mj):
    capacitance = characterise.node_cap(voltage, cconst, cj0, phi, mj)
    fitted = characterise.fit_junction(voltage, capacitance)
    assert fitted[0] == pytest.approx(cconst, abs=0.01 * cj0)
    assert fitted[1] == pytest.approx(cj0, rel=0.01)
    assert fitted[2] == pytest.approx(phi, abs=0.01)
    assert fitted[3] == pytest.approx(mj, abs=0.005)


def test_node_fit_between_grid_points():
    capacitance = characterise.node_cap(MID_SWEEP, 150e-15, 80e-15, 0.655, 0.3325)
    cconst, cj0, phi, mj = characterise.fit_junction(MID_SWEEP, capacitance)
    assert cconst == pytest.approx(150e-15, rel=0.03)
    assert cj0 == pytest.approx(80e-15, rel=0.05)
    assert phi == pytest.approx(0.655, abs=0.03)
    assert mj == pytest.approx(0.3325, abs=0.02)


def test_negative_constant_is_floored():
    shape = characterise.junction_cap(MID_SWEEP, 1.0, 0.70, 0.35)
    capacitance = -50e-15 + 600e-15 * shape
    weight = 1.0 / capacitance ** 2
    constants, factors, _ = characterise._offset_fit(shape, capacitance, weight)
    assert constants[0] == 0.0
    assert factors[0] == pytest.approx(550e-15, rel=0.03)
    assert characterise.fit_junction(MID_SWEEP, capacitance)[0] >= 0.0


@pytest.mark.parametrize("cconst, cj0, phi, mj, parameter", [
    (300e-15, 600e-15, 0.70, 1.30, "mj"),
    (0.0, 600e-15, 6.00, 0.50, "phi"),
    (100e-15, 600e-15, 0.05, 0.30, "phi"),
])
def test_node_fit_beyond_its_grid_is_refused(cconst, cj0, phi, mj, parameter):
    capacitance = characterise.node_cap(MID_SWEEP, cconst, cj0, phi, mj)
    with pytest.raises(Error, match=f"M1 {parameter} = .* ends on its grid"):
        characterise.fit_junction(MID_SWEEP, capacitance, "M1")


def echoed_nodes(cconst1, cconst2):
    """Echo rows of both nodes, with overlaps that fall with bias as the
    extracted core's do."""
    mid = MID_SWEEP
    dtop = DTOP_SWEEP
    overlap_mid = (900e-15 - 80e-15 * mid, 180e-15 - 16e-15 * mid)
    overlap_dtop = 180e-15 - 14e-15 * dtop
    cmid = np.column_stack((mid, 64e-15 + overlap_mid[0] + overlap_mid[1]
                            + characterise.node_cap(mid, cconst1, 580e-15, 0.62, 0.235),
                            np.full_like(mid, 64e-15), *overlap_mid))
    cdtop = np.column_stack((dtop, 64e-15 + overlap_dtop
                             + characterise.node_cap(dtop, cconst2, 84e-15, 0.69, 0.295),
                             np.full_like(dtop, 64e-15), overlap_dtop))
    return cmid, cdtop


def test_node_fits_take_the_overlaps_out_point_by_point():
    cmid, cdtop = echoed_nodes(220e-15, 5e-15)
    (cconst1, cj1, phi1, mj1), (cconst2, cj2, phi2, mj2) = characterise.node_fits(cmid, cdtop)
    assert cconst1 == pytest.approx(220e-15, rel=0.01)
    assert cj1 == pytest.approx(580e-15, rel=0.01)
    assert (phi1, mj1) == pytest.approx((0.62, 0.235), abs=0.006)
    assert cconst2 == pytest.approx(5e-15, abs=1e-15)
    assert cj2 == pytest.approx(84e-15, rel=0.01)
    assert (phi2, mj2) == pytest.approx((0.69, 0.295), abs=0.006)


def test_node_fits_of_the_extracted_core():
    rows = open(os.path.join(CASES, "model_capacitance.log")).read()
    fits = characterise.node_fits(characterise.tagged(rows, "cmid", 5),
                                  characterise.tagged(rows, "cdtop", 4))
    (cconst1, cj1, phi1, mj1), (cconst2, cj2, phi2, mj2) = fits
    assert cconst1 == pytest.approx(222e-15, rel=0.02)
    assert cj1 == pytest.approx(587e-15, rel=0.02)
    assert (phi1, mj1) == pytest.approx((0.62, 0.235), abs=0.006)
    assert cconst2 == pytest.approx(0.0, abs=1e-15)
    assert (phi2, mj2) == pytest.approx((0.69, 0.295), abs=0.006)


def test_garbled_node_rows_are_refused():
    rows = open(os.path.join(CASES, "model_capacitance_garbled.log")).read()
    with pytest.raises(Error):
        characterise.tagged(rows, "cdtop", 4)


def test_node_rows_with_a_gap_are_refused():
    cmid, cdtop = echoed_nodes(220e-15, 5e-15)
    cmid[4, 3] = math.nan
    with pytest.raises(Error):
        characterise.node_fits(cmid, cdtop)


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


def test_model_card_carries_the_node_constants():
    switch = {key: 1.0 for key in characterise.SWITCH_KEYS}
    parameters = {"m1": dict(switch, cconst=222e-15), "m2": dict(switch, cconst=0.0),
                  "core": {"cmutual": 64e-15, "cdrv": 850e-15, "cgtop": 21e-15}}
    card = characterise.model_card(parameters)
    assert ".param model_cmid    = 2.22e-13" in card
    assert ".param model_cdtop   = 0\n" in card
    assert "cconst" not in card


def test_fit_on_a_grid_end_fails_the_bench(monkeypatch, capsys):
    def characterised(*arguments):
        characterise.inside("M1 mj", 0.945, characterise.MJ_GRID)
    monkeypatch.setattr(characterise, "characterise", characterised)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, "unused")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert model.main(["psat"]) == 1
    captured = capsys.readouterr()
    assert "M1 mj = 0.945 ends on its grid, 0.02 to 0.945" in captured.err
    assert "=" not in captured.out


def test_bench_without_its_environment_fails():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join("benches", "model.py"), "psat"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
