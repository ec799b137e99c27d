# =============================================================================
#  test_measure.py : known-answer tests of the bench measurements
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

import measure  # noqa: E402

F0     = measure.F0
PERIOD = measure.PERIOD


# -----------------------------------------------------------------------------
#  Waveform files
# -----------------------------------------------------------------------------

def time_grid(cycles, per_cycle, corners=(), seed=7):
    rng = np.random.default_rng(seed)
    count = int(cycles * per_cycle * 1.2) + 10
    steps = PERIOD / per_cycle * rng.uniform(0.4, 1.6, size=count)
    times = np.concatenate(([0.0], np.cumsum(steps)))
    stop = cycles * PERIOD
    times = times[times < stop]
    return np.unique(np.concatenate((times, [stop], np.asarray(corners, dtype=float))))


def write_dat(path, scale, columns, scale_values):
    names = [scale] + list(columns)
    data = np.column_stack([scale_values] + [np.broadcast_to(values, scale_values.shape)
                                             for values in columns.values()])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names).rstrip() + "\n")
        for row in data:
            handle.write(" ".join(f"{value: .8e}" for value in row) + "\n")


def run_post(bench, folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, os.path.join("benches", "post.py"), bench],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result, figures


def assert_refused(result):
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert result.stderr.strip()


# -----------------------------------------------------------------------------
#  Drive signals
# -----------------------------------------------------------------------------

def drive_columns(times, **overrides):
    angle = 2 * np.pi * F0 * times
    cosine, sine = np.cos(angle), np.sin(angle)
    columns = {
        "vsrc":   0.6 + 0.6 * sine,
        "vin":    0.6 + 0.6 * sine,
        "vout":   1.0 * np.cos(angle + math.radians(30)),
        "vgbot":  0.65 + 0.60 * cosine,
        "vmid":   0.45 - 0.70 * cosine,
        "vdtop":  1.10 - 1.20 * cosine,
        "vgtop":  0.95 - 0.50 * cosine,
        "vgnd":   0.05 + 0 * times,
        "im1":   -0.03 + 0.05 * cosine,
        "ibot":   0.020 + 0.010 * cosine,
        "itop":   0.015 + 0.004 * sine,
        "idd":    0.005 + 0.002 * cosine,
        "vbot":   0.32 + 0.10 * cosine,
        "vtop":   0.64 + 0.20 * sine,
        "vdd":    1.2 + 0 * times,
        "p_lbot": 0.001 + 0.0005 * sine,
        "p_ltop": 0.002 + 0 * times,
    }
    columns.update(overrides)
    return columns


def write_drive(folder, per_cycle=96, cycles=40, corners=(), file_name="drive.dat",
                **overrides):
    times = time_grid(cycles, per_cycle, corners)
    columns = drive_columns(times, **{name: make(times) for name, make in overrides.items()})
    write_dat(os.path.join(folder, file_name), "time", columns, times)


def gate_trapezoid(rail, rise, high, fall):
    # one dip below 90 % on the plateau, as ringing would make
    offsets = [0.0, rise, rise + 40e-12, rise + 50e-12, rise + 60e-12,
               rise + high, rise + high + fall, PERIOD]
    levels = [0.0, rail, rail, 0.85 * rail, rail, rail, 0.0, 0.0]

    def make(times):
        phase = times - np.floor(times / PERIOD) * PERIOD
        return np.interp(phase, offsets, levels)

    corners = [cycle * PERIOD + offset for cycle in range(41) for offset in offsets[:-1]]
    return make, corners


# -----------------------------------------------------------------------------
#  Fundamental
# -----------------------------------------------------------------------------

def test_fundamental_of_sine_on_uneven_steps(tmp_path):
    times = time_grid(12, 128, seed=3)
    angle = 2 * np.pi * F0 * times
    wave = 0.3 + 0.7 * np.cos(angle - math.radians(120)) + 0.2 * np.cos(3 * angle)
    path = tmp_path / "sine.dat"
    write_dat(path, "time", {"vout": wave}, times)

    table = measure.read_table(str(path), "time", ["vout"])
    value = measure.CycleWindow(table, 2, 10).fundamental(table["vout"])
    assert abs(abs(value) - 0.7) < 1e-3
    assert abs(measure.phase_deg(value) - (-120.0)) < 0.1


def test_fundamental_of_sine_starts_at_minus_90(tmp_path):
    times = time_grid(6, 128, seed=5)
    path = tmp_path / "sine.dat"
    write_dat(path, "time", {"vout": 0.25 * np.sin(2 * np.pi * F0 * times)}, times)

    table = measure.read_table(str(path), "time", ["vout"])
    value = measure.CycleWindow(table, 1, 5).fundamental(table["vout"])
    assert abs(abs(value) - 0.25) < 5e-4
    assert abs(measure.phase_deg(value) - (-90.0)) < 0.1


def test_harmonics_on_uneven_steps(tmp_path):
    times = time_grid(12, 128, seed=9)
    angle = 2 * np.pi * F0 * times
    wave = (0.1 + 0.8 * np.cos(angle + math.radians(40))
            + 0.08 * np.cos(2 * angle - math.radians(70))
            + 0.02 * np.sin(3 * angle))
    path = tmp_path / "harmonics.dat"
    write_dat(path, "time", {"vout": wave}, times)

    table = measure.read_table(str(path), "time", ["vout"])
    window = measure.CycleWindow(table, 2, 10)
    assert window.harmonic(table["vout"], 1) == window.fundamental(table["vout"])
    second = window.harmonic(table["vout"], 2)
    third = window.harmonic(table["vout"], 3)
    assert abs(abs(second) - 0.08) < 1e-3
    assert abs(measure.phase_deg(second) - (-70.0)) < 1.0
    assert abs(abs(third) - 0.02) < 1e-3
    assert abs(measure.phase_deg(third) - (-90.0)) < 2.0


# -----------------------------------------------------------------------------
#  Drive bench
# -----------------------------------------------------------------------------

def test_drive_power_and_efficiency(tmp_path):
    write_drive(tmp_path)
    result, figures = run_post("drive", tmp_path)
    assert result.returncode == 0, result.stderr

    # vout of 1 V peak in 50 ohm is 10 mW
    assert abs(figures["pout_dbm"] - 10.0) < 0.02
    # 0.32 * 0.020 + 0.10 * 0.010 / 2 plus 0.64 * 0.015 + 0.20 * 0.004 / 2
    assert abs(figures["pdrain_mw"] - 16.9) < 0.02
    assert abs(figures["de_pct"] - 100 * 10.0 / 16.9) < 0.1
    assert abs(figures["ppre_mw"] - 6.0) < 0.01
    assert abs(figures["ptotal_mw"] - 22.9) < 0.03


# second above third, then third above second
@pytest.mark.parametrize("second_dbc, third_dbc", [(-20.0, -32.0), (-41.0, -27.0)])
def test_drive_output_harmonics(tmp_path, second_dbc, third_dbc):
    def vout(times):
        angle = 2 * np.pi * F0 * times
        return (1.0 * np.cos(angle + math.radians(30))
                + 10 ** (second_dbc / 20) * np.cos(2 * angle + math.radians(75))
                + 10 ** (third_dbc / 20) * np.cos(3 * angle - math.radians(130)))
    write_drive(tmp_path, per_cycle=128, vout=vout)
    result, figures = run_post("drive", tmp_path)
    assert result.returncode == 0, result.stderr

    assert abs(figures["h2_dbc"] - second_dbc) < 0.2
    assert abs(figures["h3_dbc"] - third_dbc) < 0.2
    assert abs(figures["pout_dbm"] - 10.0) < 0.02


def test_drive_silent_output_refused(tmp_path):
    write_drive(tmp_path, vout=lambda times: 0.0 * times)
    result, _ = run_post("drive", tmp_path)
    assert_refused(result)


def test_dbc_needs_a_fundamental():
    assert abs(measure.relative_db(0.05, 0.5j) - (-20.0)) < 1e-9
    with pytest.raises(measure.MeasureError):
        measure.relative_db(0.05, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.relative_db(0.0, 0.5)


def test_drive_losses_and_switch_current(tmp_path):
    write_drive(tmp_path)
    result, figures = run_post("drive", tmp_path)
    assert result.returncode == 0, result.stderr

    assert abs(figures["loss_lbot_mw"] - 1.0) < 0.005
    assert abs(figures["loss_ltop_mw"] - 2.0) < 0.005
    assert abs(figures["loss_rest_mw"] - (16.9 - 10.0 - 3.0)) < 0.03
    assert abs(figures["im1_mean_ma"] - (-30.0)) < 0.05
    # largest magnitude is on the negative side
    assert abs(figures["im1_peak_ma"] - 80.0) < 0.1


def test_drive_terminal_peaks(tmp_path):
    write_drive(tmp_path, per_cycle=128)
    result, figures = run_post("drive", tmp_path)
    assert result.returncode == 0, result.stderr

    # each pair has its own answer, and vgd_top peaks on its negative side
    expected = {
        "vgs_bottom_v": 1.20,
        "vgd_bottom_v": 1.50,
        "vds_bottom_v": 1.10,
        "vgs_top_v":    0.70,
        "vgd_top_v":    0.85,
        "vds_top_v":    1.15,
        "vbulk_v":      2.25,
    }
    for name, value in expected.items():
        assert abs(figures[name] - value) < 3e-3, name


def test_drive_bulk_from_intermediate_node(tmp_path):
    write_drive(tmp_path, per_cycle=128, vdtop=lambda times: 0.55 + 0 * times)
    result, figures = run_post("drive", tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["vbulk_v"] - 1.10) < 3e-3


@pytest.mark.parametrize("rise, fall", [(20e-12, 30e-12), (30e-12, 20e-12)])
def test_drive_gate_edges_and_duty(tmp_path, rise, fall):
    rail = 1.1
    make, corners = gate_trapezoid(rail, rise=rise, high=175e-12, fall=fall)
    write_drive(tmp_path, corners=corners, vgbot=make,
                vdd=lambda times: rail + 0 * times)
    result, figures = run_post("drive", tmp_path)
    assert result.returncode == 0, result.stderr

    # 10 to 90 % of a linear ramp is 80 % of it
    assert abs(figures["gbot_rise_ps"] - 0.8e12 * rise) < 0.05
    assert abs(figures["gbot_fall_ps"] - 0.8e12 * fall) < 0.05
    assert abs(figures["gbot_edge_ps"] - 24.0) < 0.05
    # above half rail from mid-rise to mid-fall
    assert abs(figures["gbot_duty_pct"] - 100 * (175e-12 + (rise + fall) / 2) / PERIOD) < 0.05


def test_drive_switch_voltage_at_turn_on(tmp_path):
    # M1's gate rises through half the rail where sin < 0, so vmid - vgnd is
    # 0.40 + 0.70 sqrt(1 - 1/144) there and 0.40 - 0.6976 on the falling edge
    # M2's Vgs rises through 0.40 V at angle 0, where vdtop - vmid is
    # -0.10 - 0.45 (at angle pi it would be 2.30 - 0.45)
    def angle(times):
        return 2 * np.pi * F0 * times
    write_drive(tmp_path, per_cycle=256,
                vmid=lambda times: 0.45 - 0.70 * np.sin(angle(times)),
                vgtop=lambda times: 0.85 - 0.70 * np.sin(angle(times))
                + 0.30 * np.sin(angle(times)))
    result, figures = run_post("drive", tmp_path)
    assert result.returncode == 0, result.stderr

    assert abs(figures["vds_on_bottom_v"] - (0.40 + 0.70 * math.sqrt(1 - 1 / 144))) < 3e-3
    assert abs(figures["vds_on_top_v"] - (-0.55)) < 3e-3
    # the rise at the window's first instant has no low side, so 9 of 10
    assert figures["top_turn_ons"] == 9


def test_drive_top_switch_that_never_turns_off(tmp_path):
    write_drive(tmp_path, vgtop=lambda times: 1.5 + 0 * times)
    result, figures = run_post("drive", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["top_turn_ons"] == 0
    assert "vds_on_top_v" not in figures


def test_drive_ringing_gate_counts_once(tmp_path):
    rail = 1.1
    make, corners = gate_trapezoid(rail, rise=20e-12, high=175e-12, fall=30e-12)
    write_drive(tmp_path, corners=corners, vgbot=make,
                vdd=lambda times: rail + 0 * times)
    result, figures = run_post("drive", tmp_path)
    assert result.returncode == 0, result.stderr
    # the 85 % dip on the plateau stays above the band, so no extra turn-on
    # vmid is 0.45 - 0.70 cos at mid-rise, 10 ps into each cycle
    expected = 0.45 - 0.70 * math.cos(2 * np.pi * F0 * 10e-12) - 0.05
    assert abs(figures["vds_on_bottom_v"] - expected) < 3e-3


def test_drive_refuses_gate_with_no_rise(tmp_path):
    write_drive(tmp_path, vgbot=lambda times: 0.0 * times)
    result, _ = run_post("drive", tmp_path)
    assert_refused(result)


def test_core_reads_its_own_file(tmp_path):
    write_drive(tmp_path, file_name="core.dat")
    result, figures = run_post("core", tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["pout_dbm"] - 10.0) < 0.02


def test_core_refuses_drive_file(tmp_path):
    write_drive(tmp_path)
    result, _ = run_post("core", tmp_path)
    assert_refused(result)
    assert "core.dat" in result.stderr


def test_drive_prints_every_figure_once(tmp_path):
    write_drive(tmp_path)
    result, _ = run_post("drive", tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert sorted(names) == sorted(
        "pout_dbm pdrain_mw de_pct ppre_mw ptotal_mw h2_dbc h3_dbc vgs_bottom_v "
        "vgd_bottom_v vds_bottom_v vgs_top_v vgd_top_v vds_top_v vbulk_v "
        "loss_lbot_mw loss_ltop_mw loss_rest_mw im1_mean_ma im1_peak_ma "
        "gbot_rise_ps gbot_fall_ps gbot_edge_ps gbot_duty_pct vds_on_bottom_v "
        "top_turn_ons vds_on_top_v".split())


# -----------------------------------------------------------------------------
#  Amplitude line
# -----------------------------------------------------------------------------

AMLIN_SCALES = (0.25, 0.50, 0.75, 1.00)
SOURCE_PHASES = (-170.0, 20.0, 95.0, 160.0)


def write_amlin(folder, offsets_db, phases_deg, skip=None):
    for index, (label, scale) in enumerate(measure.AMLIN_POINTS):
        if label == skip:
            continue
        times = time_grid(40, 128, seed=11 + index)
        angle = 2 * np.pi * F0 * times
        source = math.radians(SOURCE_PHASES[index])
        output = source + math.radians(phases_deg[index])
        amplitude = scale * 10 ** (offsets_db[index] / 20)
        columns = {
            "vsrc":  0.6 + 0.6 * np.cos(angle + source),
            "vout":  amplitude * np.cos(angle + output),
            "vmid":  0.3 + 0.5 * scale * np.cos(angle),
            "vgtop": 0.9 + 0.2 * np.cos(angle),
            "ibot":  0.04 * scale + 0.01 * np.cos(angle),
            "itop":  0.03 * scale - 0.002 + 0.005 * np.sin(angle),
            "vbot":  0.32 * scale + 0 * times,
            "vtop":  0.64 * scale + 0 * times,
        }
        write_dat(os.path.join(folder, f"amlin_{label}.dat"), "time", columns, times)


@pytest.mark.parametrize("order", [1, -1])
def test_amlin_line_error_and_phase(tmp_path, order):
    offsets = [0.4, -0.2, 0.0, -0.6][::order]
    phases = [179.0, -179.0, 175.0, -178.0][::order]
    write_amlin(tmp_path, offsets, phases)
    result, figures = run_post("amlin", tmp_path)
    assert result.returncode == 0, result.stderr

    # worst pair is +0.4 and -0.6 dB
    assert abs(figures["line_err_db"] - 0.5) < 0.005
    # 175 to 182 degrees across the wrap
    assert abs(figures["phase_deg"] - 7.0) < 0.1
    for label, value in zip(("25", "50", "75", "100"), offsets):
        assert abs(figures[f"rel_db_{label}"] - value) < 0.01


def test_amlin_point_figures(tmp_path):
    write_amlin(tmp_path, [0.0] * 4, [10.0] * 4)
    result, figures = run_post("amlin", tmp_path)
    assert result.returncode == 0, result.stderr

    # least of 0.6 + (0.2 - 0.5 s) cos
    least = {"25": 0.525, "50": 0.55, "75": 0.425, "100": 0.30}
    for (label, scale) in measure.AMLIN_POINTS:
        assert abs(figures[f"vgs_top_min_v_{label}"] - least[label]) < 1e-3
        assert abs(figures[f"ibot_ma_{label}"] - 40 * scale) < 0.01
        assert abs(figures[f"itop_ma_{label}"] - (30 * scale - 2)) < 0.01
    assert abs(figures["line_err_db"]) < 0.005
    assert abs(figures["phase_deg"]) < 0.1


def test_circular_spread_across_wrap():
    assert abs(measure.circular_spread([179.0, -179.0]) - 2.0) < 1e-9
    assert abs(measure.circular_spread([-179.0, 179.0]) - 2.0) < 1e-9
    assert abs(measure.circular_spread([-10.0, 30.0, 5.0]) - 40.0) < 1e-9


# -----------------------------------------------------------------------------
#  Stability
# -----------------------------------------------------------------------------

# unilateral with S11 = 0.5j, S22 = 0.2 gives 0.75 / 0.15
# S21 = 2, S12 = 0.75, matched gives 1 / 1.5
# matched 6 dB attenuator gives 1 / 0.25
# series 50 ohm between 50 ohm ports gives 1
TWO_PORTS = [
    (0.5j, 0.0,  2.0,  0.2,   5.0),
    (0.0,  0.75, 2.0,  0.0,   2.0 / 3.0),
    (0.0,  0.5,  0.5,  0.0,   4.0),
    (1 / 3, 2 / 3, 2 / 3, 1 / 3, 1.0),
]


def test_mu_of_known_two_ports():
    for s11, s12, s21, s22, mu in TWO_PORTS:
        value = measure.stability_mu(np.array([s11]), np.array([s12]),
                                     np.array([s21]), np.array([s22]))[0]
        assert abs(value - mu) < 1e-9


def test_stability_case_file():
    result, figures = run_post("stability", os.path.join(CASES, "measure_stability"))
    assert result.returncode == 0, result.stderr
    assert abs(figures["mu_min"] - 2.0 / 3.0) < 1e-5
    assert abs(figures["f_mu_min_ghz"] - 2.0) < 1e-9


@pytest.mark.parametrize("order", [1, -1])
def test_stability_least_in_either_order(tmp_path, order):
    rows = TWO_PORTS[::order]
    frequency = np.array([1e9, 2e9, 3e9, 4e9])
    columns = {}
    for index, name in enumerate(("s11", "s12", "s21", "s22")):
        values = np.array([complex(row[index]) for row in rows])
        columns[f"{name}_re"] = values.real
        columns[f"{name}_im"] = values.imag
    write_dat(tmp_path / "stability.dat", "frequency", columns, frequency)

    result, figures = run_post("stability", tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["mu_min"] - 2.0 / 3.0) < 1e-6
    assert abs(figures["f_mu_min_ghz"] - (2.0 if order == 1 else 3.0)) < 1e-9


# -----------------------------------------------------------------------------
#  Quiet bench
# -----------------------------------------------------------------------------

QUIET_NODES = ("vout", "vmid", "vdtop", "vgtop", "vgbot")


@pytest.mark.parametrize("loud", ["vout", "vgbot"])
def test_quiet_window_and_worst_node(tmp_path, loud):
    rng = np.random.default_rng(13)
    times = np.concatenate(([0.0], np.cumsum(rng.uniform(2e-12, 8e-12, size=6500))))
    times = times[times < 30e-9]
    settle = 1.0 / (1.0 + np.exp((times - 12e-9) / 0.3e-9))

    # large start-up swing dies out before the last 10 ns
    columns = {name: 2.0 * np.exp(-times / 1e-9) * np.sin(2 * np.pi * 3e9 * times)
               for name in QUIET_NODES}
    quiet_nodes = [node for node in QUIET_NODES if node != loud]
    for amplitude, name in zip((0.003, 0.002, 0.001, 0.0005), quiet_nodes):
        columns[name] += amplitude * np.sin(2 * np.pi * 1.3e9 * times)
    columns[loud] += 0.0045 * np.sin(2 * np.pi * 1.7e9 * times)
    columns.update({
        "im1":  0.035 + 0.045 * settle,
        "ibot": -0.035 + 0 * times,
        "itop": 0.035 + 0.010 * settle,
        "idd":  0.0021 + 0 * times,
        "vbot": 0.32 * (1 - settle),
        "vtop": 0.64 * (1 - settle),
        "vdd":  1.2 * (1 - settle),
    })
    write_dat(tmp_path / "quiet.dat", "time", columns, times)

    result, figures = run_post("quiet", tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["osc_pp_mv"] - 9.0) < 0.02
    assert abs(figures["im1_rest_ma"] - 35.0) < 0.01
    assert abs(figures["ibot_rest_ma"] - (-35.0)) < 0.01
    assert abs(figures["itop_rest_ma"] - 35.0) < 0.01
    assert abs(figures["idd_rest_ma"] - 2.1) < 0.01


# -----------------------------------------------------------------------------
#  Function bench
# -----------------------------------------------------------------------------

def test_function_step(tmp_path):
    start = 40 * PERIOD
    times = time_grid(100, 64, corners=[start, start + 5e-9], seed=17)
    amplitude = np.interp(times, [start, start + 5e-9], [0.5, 1.0])
    angle = 2 * np.pi * F0 * times
    columns = {
        "vsrc": 0.6 + 0.6 * np.cos(angle),
        "vout": amplitude * np.cos(angle + math.radians(20)),
        "vbot": 0.32 * amplitude,
        "vtop": 0.64 * amplitude,
    }
    write_dat(tmp_path / "function.dat", "time", columns, times)

    result, figures = run_post("function", tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["step_db"] - 20 * math.log10(2.0)) < 0.01


# -----------------------------------------------------------------------------
#  Refused inputs
# -----------------------------------------------------------------------------

STABILITY_CASES = {
    "measure_stability_garbled":        "s21_re is not a number",
    "measure_stability_short_row":      "8 fields",
    "measure_stability_missing_column": "missing columns: s21_im",
    "measure_stability_nan":            "s12_re is nan",
}


@pytest.mark.parametrize("case", sorted(STABILITY_CASES))
def test_stability_bad_case_refused(case):
    result, _ = run_post("stability", os.path.join(CASES, case))
    assert_refused(result)
    assert STABILITY_CASES[case] in result.stderr


def test_missing_file_refused(tmp_path):
    result, _ = run_post("drive", tmp_path)
    assert_refused(result)
    assert "drive.dat" in result.stderr


def test_missing_amlin_point_refused(tmp_path):
    write_amlin(tmp_path, [0.0] * 4, [0.0] * 4, skip="75")
    result, _ = run_post("amlin", tmp_path)
    assert_refused(result)


def test_unset_folder_and_unknown_bench_refused(tmp_path):
    assert_refused(run_post("drive", None)[0])
    assert_refused(run_post("nokit", tmp_path)[0])


def corrupt(path, change):
    with open(path) as handle:
        lines = handle.read().splitlines()
    with open(path, "w") as handle:
        handle.write("\n".join(change(lines)) + "\n")


def drop_column(name):
    def change(lines):
        index = lines[0].split().index(name)
        return [" ".join(field for position, field in enumerate(line.split())
                         if position != index) for line in lines]
    return change


def replace_field(row, column, text):
    def change(lines):
        fields = lines[row].split()
        fields[column] = text
        return lines[:row] + [" ".join(fields)] + lines[row + 1:]
    return change


DRIVE_FAULTS = {
    "missing_column": (drop_column("vmid"), "missing columns: vmid"),
    "garbled_line":   (replace_field(2000, 3, "0.3x1"), "vout is not a number"),
    "short_row":      (lambda lines: lines[:2000] + [" ".join(lines[2000].split()[:-1])]
                       + lines[2001:], "17 fields"),
    "nan_value":      (replace_field(2000, 3, "nan"), "vout is nan"),
    "short_record":   (lambda lines: lines[:3400], "window needs"),
    "coarse_steps":   (lambda lines: lines[:1] + lines[1:-1:8] + lines[-1:], "samples in the window"),
    "time_reversed":  (lambda lines: lines[:3000] + lines[3001:3002] + lines[3000:3001]
                       + lines[3002:], "not monotonic"),
    "header_only":    (lambda lines: lines[:1], "no data rows"),
    "empty":          (lambda lines: [], "empty file"),
}


@pytest.mark.parametrize("fault", sorted(DRIVE_FAULTS))
def test_bad_drive_record_refused(tmp_path, fault):
    write_drive(tmp_path)
    result, _ = run_post("drive", tmp_path)
    assert result.returncode == 0, result.stderr

    change, reason = DRIVE_FAULTS[fault]
    corrupt(tmp_path / "drive.dat", change)
    result, _ = run_post("drive", tmp_path)
    assert_refused(result)
    assert reason in result.stderr


def test_record_short_of_second_window_refused(tmp_path):
    times = time_grid(95, 64, seed=19)
    angle = 2 * np.pi * F0 * times
    columns = {"vsrc": np.cos(angle), "vout": np.cos(angle),
               "vbot": 0.32 + 0 * times, "vtop": 0.64 + 0 * times}
    write_dat(tmp_path / "function.dat", "time", columns, times)
    result, _ = run_post("function", tmp_path)
    assert_refused(result)
    assert "window" in result.stderr
