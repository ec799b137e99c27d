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
#  Signal builders
# -----------------------------------------------------------------------------

DRIVE_RECORD = measure.DRIVE_CYCLES[1]

# DC node levels that give every stress pair its own answer
STRESS_LEVELS = {
    "vgbot": 1.15,
    "vmid":  1.05,
    "vdtop": 0.60,
    "vgtop": 1.35,
    "vgnd":  0.20,
    "vdrv":  0.55,
    "vpre":  0.50,
    "va2":   0.40,
    "vrail": 1.20,
}
STRESS_ANSWERS = {
    "vgs_bottom_v": 0.95, "vgd_bottom_v": 0.10, "vds_bottom_v": 0.85,
    "vgs_top_v":    0.30, "vgd_top_v":    0.75, "vds_top_v":    0.45,
    "vbulk_v":      0.85,
    "inv_n_vgs_v":  0.35, "inv_n_vgd_v":  0.60, "inv_n_vds_v":  0.95,
    "inv_p_vgs_v":  0.65, "inv_p_vgd_v":  0.60, "inv_p_vds_v":  0.05,
    "pre_n_vgs_v":  0.40, "pre_n_vgd_v":  0.10, "pre_n_vds_v":  0.50,
    "pre_p_vgs_v":  0.80, "pre_p_vgd_v":  0.10, "pre_p_vds_v":  0.70,
    "inv_pair_v":   0.95, "pre_pair_v":   0.80, "pair_v":       0.95,
}


def spike(times, cycle, height):
    # the flat top is wider than the largest time step, so a sample lands on it
    edges = (cycle + np.array([0.40, 0.45, 0.55, 0.60])) * PERIOD
    return np.interp(times, edges, [0.0, height, height, 0.0])


def swing(times):
    # no carrier swing until the supplies ramp over cycles 36 to 48
    return np.clip((times / PERIOD - 36) / 12, 0, 1)


def spiked(node, height, cycle=2):
    return {node: lambda times: STRESS_LEVELS[node] + spike(times, cycle, height)}


def level_columns(times, levels, overrides):
    columns = {name: value + 0 * times for name, value in levels.items()}
    columns.update({name: make(times) for name, make in overrides.items()})
    return columns


def stress_table(cycles=6, **overrides):
    times = time_grid(cycles, 32)
    columns = level_columns(times, STRESS_LEVELS, overrides)
    data = np.column_stack([times] + list(columns.values()))
    return measure.Table("levels", ["time"] + list(columns), data)


def cut_table(table, names, first_row=0):
    data = np.column_stack([table[name] for name in names])[first_row:]
    return measure.Table("cut", names, data)


def drive_columns(times, **overrides):
    angle = 2 * np.pi * F0 * times
    cosine, sine = np.cos(angle), np.sin(angle)
    columns = {
        "vsrc":   0.6 + 0.6 * sine,
        "ven":    1.2 + 0 * times,
        "vin":    0.6 + 0.6 * sine,
        "vout":   1.0 * np.cos(angle + math.radians(30)),
        "vgbot":  0.65 + 0.60 * cosine,
        "vmid":   0.45 - 0.70 * cosine,
        "vdtop":  1.10 - 1.20 * cosine,
        "vgtop":  0.95 - 0.50 * cosine,
        "vgnd":   0.05 + 0 * times,
        "vdrv":   0.60 - 0.60 * cosine,
        "vpre":   0.60 - 0.60 * cosine,
        "va2":    0.60 + 0.60 * cosine,
        "vrail":  1.2 + 0 * times,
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


def write_drive(folder, per_cycle=96, cycles=DRIVE_RECORD, corners=(), file_name="drive.dat",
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

    corners = [cycle * PERIOD + offset for cycle in range(DRIVE_RECORD + 1)
               for offset in offsets[:-1]]
    return make, corners


# Park records settle from a large start-up current before cycle 15, and carry
# a carrier ripple that averages out over the last 10 cycles.
PARK_RECORD = 30
PARK_CASES = [f"{pad}_{supply}" for pad in measure.PARK_PADS
              for supply in measure.PARK_SUPPLIES]
PARK_CURRENTS = {
    "low_100":     (2.5e-6, 0.8e-6, -1.5e-6),
    "low_105":     (2.6e-6, 0.9e-6,  0.4e-6),
    "rail_100":    (3.0e-6, 0.2e-6,  0.1e-6),
    "rail_105":    (3.2e-6, 0.3e-6,  0.1e-6),
    "carrier_100": (4.0e-6, 1.0e-6,  0.5e-6),
    "carrier_105": (4.2e-6, 1.1e-6,  0.6e-6),
}
HELD_CURRENTS = {"idd": 1.8e-3, "ibot": 0.5e-3, "itop": -0.2e-3, "im1": 12e-3}


def settling_current(times, value):
    angle = 2 * np.pi * F0 * times
    return value + np.where(times < 15 * PERIOD, 1e-3, 0.0) + 2e-6 * np.sin(angle)


def write_park_record(path, currents, seed, **overrides):
    times = time_grid(PARK_RECORD, 48, seed=seed)
    levels = dict(STRESS_LEVELS, vsrc=0.0, ven=0.0, vbot=0.32, vtop=0.64, vdd=1.2)
    columns = level_columns(times, levels, overrides)
    for name, value in currents.items():
        columns[name] = settling_current(times, value)
    write_dat(path, "time", columns, times)


def write_park(folder, currents=None, spikes=None, skip=None, held_overrides=None):
    currents = dict(PARK_CURRENTS, **(currents or {}))
    for index, case in enumerate(PARK_CASES):
        if case == skip:
            continue
        idd, ibot, itop = currents[case]
        write_park_record(os.path.join(folder, f"park_{case}.dat"),
                          {"idd": idd, "ibot": ibot, "itop": itop, "im1": 0.0},
                          seed=21 + index, **(spikes or {}).get(case, {}))
    if skip != "held_100":
        write_park_record(os.path.join(folder, "held_100.dat"), HELD_CURRENTS, seed=29,
                          **dict({"ven": lambda times: 1.2 + 0 * times}, **(held_overrides or {})))


# The wake record's carrier runs from t = 0, en crosses half of vdd at cycle
# 20.3 on a two-cycle ramp, and vrail sits below vdd so that the gate's
# reference is told apart.
WAKE_RECORD = 60
EN_CYCLE = 20.3
OUTPUT_STEPS = [(0, 0.02), (21, 0.3), (24, 0.8), (31, 0.95), (35, 1.0)]
GATE_STEPS = [(0, 0.0), (21, 0.60), (26, 0.78), (31, 0.83)]


def steps(times, changes):
    value = 0 * times
    for cycle, level in changes:
        value = np.where(times >= cycle * PERIOD, level, value)
    return value


def enable_ramp(times):
    return np.interp(times / PERIOD, [EN_CYCLE - 1, EN_CYCLE + 1], [0.0, 1.2])


def carrier(times):
    return np.sin(2 * np.pi * F0 * times)


def write_burst_record(path, cycles=WAKE_RECORD, output=OUTPUT_STEPS, gate=GATE_STEPS,
                       seed=31, **overrides):
    times = time_grid(cycles, 64, seed=seed)
    levels = dict(STRESS_LEVELS, vrail=1.10, vdd=1.20, vbot=0.336, vtop=0.672, im1=0.06)
    columns = level_columns(times, levels, {
        "vsrc":  lambda times: 0.6 + 0.6 * carrier(times),
        "ven":   enable_ramp,
        "vout":  lambda times: steps(times, output) * carrier(times),
        "vgtop": lambda times: steps(times, gate) + 0.3 * carrier(times),
        **overrides})
    write_dat(path, "time", columns, times)


# The sequence record follows the bench: carrier from cycle 36 to 220, both
# supplies ramped up over cycles 48 to 96 and down over 148 to 196. vout
# holds its full amplitude in the hold and its floor amplitude only in the
# floor window, with other levels on either side.
SEQUENCE_RECORD = 224
FULL_AMPLITUDE  = 0.95
FLOOR_AMPLITUDE = 0.1            # 0.1 mW into 50 ohm, -10 dBm
SUPPLY_CORNERS  = [0, 48, 96, 148, 196]


def supply_ramp(level, corners=SUPPLY_CORNERS):
    return lambda times: np.interp(times / PERIOD, corners + [SEQUENCE_RECORD],
                                   [0, 0, level, level, 0, 0])


def write_sequence_record(path, floor=FLOOR_AMPLITUDE, full=FULL_AMPLITUDE, start=36,
                          **overrides):
    output = [(0, 0.0), (start, 0.5), (96, full), (148, 0.5), (196, 0.3),
              (206, floor), (216, 0.05)]
    # the simulator steps onto the corners of the supplies' ramps
    times = time_grid(SEQUENCE_RECORD, 32, [cycle * PERIOD for cycle in SUPPLY_CORNERS],
                      seed=37)
    levels = dict(STRESS_LEVELS, vrail=1.10, vdd=1.20, ven=1.20, im1=0.06)
    columns = level_columns(times, levels, {
        "vsrc":  lambda times: steps(times, [(start, 1.0), (220, 0.0)])
                               * (0.6 + 0.6 * carrier(times)),
        "vout":  lambda times: steps(times, output) * carrier(times),
        "vgtop": lambda times: 0.9 + 0.3 * carrier(times),
        "vbot":  supply_ramp(0.336),
        "vtop":  supply_ramp(0.672),
        **overrides})
    write_dat(path, "time", columns, times)


def falling(times):
    return 1.2 - enable_ramp(times)


def toggled(times):
    return falling(times) + enable_ramp(times - 12 * PERIOD)


# In the fall run the top gate holds its bias until cycle 35, 14.7 cycles
# after en falls through half the rail at cycle 20.3, and then parks.
FALL_GATE_STEPS = [(0, 0.83), (35, 0.0)]


def write_burst(folder, sequence=None, fall=None, toggle=None, **wake):
    write_sequence_record(os.path.join(folder, "burst_sequence.dat"), **(sequence or {}))
    write_burst_record(os.path.join(folder, "burst_wake.dat"), **wake)
    write_burst_record(os.path.join(folder, "burst_fall.dat"), seed=41,
                       **dict({"ven": falling, "gate": FALL_GATE_STEPS}, **(fall or {})))
    write_burst_record(os.path.join(folder, "burst_toggle.dat"), seed=43,
                       **dict({"ven": toggled}, **(toggle or {})))


def cycles_ns(cycles):
    return cycles * PERIOD * 1e9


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
    # half the output until cycle 77, ahead of the settled window
    def vout(times):
        level = np.where(times < 77 * PERIOD, 0.5, 1.0)
        return level * np.cos(2 * np.pi * F0 * times + math.radians(30))
    write_drive(tmp_path, vout=vout)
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


# cycle 2 above the settled peak, then below it
@pytest.mark.parametrize("bump, current, vds_top, im1_peak", [
    (0.90, -0.09, 1.55, 120.0),
    (0.30, -0.02, 1.15, 80.0),
])
def test_drive_peaks_from_rest(tmp_path, bump, current, vds_top, im1_peak):
    def cosine(times):
        return np.cos(2 * np.pi * F0 * times) * swing(times)
    write_drive(tmp_path,
                vmid=lambda times: 0.45 - 0.70 * cosine(times),
                vdtop=lambda times: 1.10 - 1.20 * cosine(times) + spike(times, 2, bump),
                im1=lambda times: -0.03 + 0.05 * cosine(times) + spike(times, 2, current))
    result, figures = run_post("drive", tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["vds_top_v"] - vds_top) < 3e-3
    assert abs(figures["im1_peak_ma"] - im1_peak) < 0.1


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
        "pout_dbm pdrain_mw de_pct ppre_mw ptotal_mw h2_dbc h3_dbc "
        "loss_lbot_mw loss_ltop_mw loss_rest_mw im1_mean_ma im1_peak_ma "
        "gbot_rise_ps gbot_fall_ps gbot_edge_ps gbot_duty_pct vds_on_bottom_v "
        "top_turn_ons vds_on_top_v".split() + list(STRESS_ANSWERS))


# -----------------------------------------------------------------------------
#  Terminal stress
# -----------------------------------------------------------------------------

def test_stress_pairs_known_answers():
    figures = measure.stress(stress_table())
    assert list(figures) == list(STRESS_ANSWERS)
    for name, value in STRESS_ANSWERS.items():
        assert abs(figures[name] - value) < 1e-9, name


# each spike moves the worst pair to another member or group
@pytest.mark.parametrize("node, height, expected", [
    ("vdrv",   1.0, {"inv_pair_v": 1.35, "pre_pair_v": 0.80, "pair_v": 1.35, "vbulk_v": 0.85}),
    ("vpre",   1.0, {"inv_pair_v": 0.95, "pre_pair_v": 1.50, "pair_v": 1.50, "vbulk_v": 0.85}),
    ("va2",   -1.0, {"inv_pair_v": 0.95, "pre_pair_v": 1.80, "pair_v": 1.80, "vbulk_v": 0.85}),
    ("vdtop",  2.0, {"inv_pair_v": 0.95, "pre_pair_v": 0.80, "pair_v": 1.55, "vbulk_v": 2.40}),
])
def test_stress_worst_pairs(node, height, expected):
    figures = measure.stress(stress_table(**spiked(node, height)))
    for name, value in expected.items():
        assert abs(figures[name] - value) < 1e-9, name


# cycle 2 above the settled swing, then below it
@pytest.mark.parametrize("height, expected", [(-0.80, 1.25), (-0.30, 0.95)])
def test_stress_peaks_from_rest(height, expected):
    def vdtop(times):
        return (0.60 + 0.50 * np.sin(2 * np.pi * F0 * times) * swing(times)
                + spike(times, 2, height))
    figures = measure.stress(stress_table(cycles=50, vdtop=vdtop))
    assert abs(figures["vds_top_v"] - expected) < 3e-3


def test_stress_needs_the_record_from_rest():
    table = stress_table()
    with pytest.raises(measure.MeasureError, match="from rest"):
        measure.stress(cut_table(table, table.names, first_row=5))


def test_stress_needs_every_node():
    table = stress_table()
    names = [name for name in table.names if name != "va2"]
    with pytest.raises(measure.MeasureError, match="missing columns: va2"):
        measure.stress(cut_table(table, names))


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
#  Park bench
# -----------------------------------------------------------------------------

def test_park_late_means(tmp_path):
    write_park(tmp_path)
    result, figures = run_post("park", tmp_path)
    assert result.returncode == 0, result.stderr

    # low_100's top supply sinks 1.5 uA and keeps its sign
    for case, currents in PARK_CURRENTS.items():
        for name, value in zip(("idd", "ibot", "itop"), currents):
            assert abs(figures[f"{case}_{name}_ua"] - value * 1e6) < 0.01, (case, name)
        total = sum(abs(value) for value in currents) * 1e6
        assert abs(figures[f"{case}_total_ua"] - total) < 0.02, case
    assert abs(figures["low_100_itop_ua"] - (-1.5)) < 0.01
    assert abs(figures["park_ua"] - 5.9) < 0.02


@pytest.mark.parametrize("worst, other", [("rail_105", "carrier_100"),
                                          ("carrier_100", "rail_105")])
def test_park_worst_total(tmp_path, worst, other):
    # a signed sum would make both 7 uA
    write_park(tmp_path, currents={worst: (6e-6, 2e-6, -1e-6), other: (4e-6, 2e-6, 1e-6)})
    result, figures = run_post("park", tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures[f"{worst}_total_ua"] - 9.0) < 0.02
    assert abs(figures[f"{other}_total_ua"] - 7.0) < 0.02
    assert abs(figures["park_ua"] - 9.0) < 0.02


@pytest.mark.parametrize("worst, other", [("low_100", "carrier_105"),
                                          ("carrier_105", "low_100")])
def test_park_worst_stress(tmp_path, worst, other):
    write_park(tmp_path, spikes={worst: spiked("vdtop", 2.0, cycle=3),
                                 other: spiked("vdtop", 1.5, cycle=3)})
    result, figures = run_post("park", tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["park_pair_v"] - 1.55) < 1e-6
    assert abs(figures["park_bulk_v"] - 2.40) < 1e-6


def test_held_case_stands_apart(tmp_path):
    write_park(tmp_path, held_overrides=spiked("va2", -3.0))
    result, figures = run_post("park", tmp_path)
    assert result.returncode == 0, result.stderr
    for name, value in HELD_CURRENTS.items():
        assert abs(figures[f"held_{name}_ma"] - value * 1e3) < 1e-4, name
    assert abs(figures["park_ua"] - 5.9) < 0.02
    assert abs(figures["park_pair_v"] - 0.95) < 1e-6


# -----------------------------------------------------------------------------
#  Burst bench
# -----------------------------------------------------------------------------

# output back within 1 dB after an undershoot, an overshoot and a late dip
@pytest.mark.parametrize("output, settled", [
    (OUTPUT_STEPS, 31),
    ([(0, 0.02), (21, 0.3), (24, 1.2), (33, 1.05), (36, 1.0)], 33),
    ([(0, 0.02), (21, 0.3), (24, 0.95), (38, 0.7), (39, 1.0)], 39),
])
def test_wake_output_time(tmp_path, output, settled):
    write_burst(tmp_path, output=output)
    result, figures = run_post("burst", tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["wake_out_ns"] - cycles_ns(settled - EN_CYCLE)) < 1e-3


@pytest.mark.parametrize("output_cycle, gate_cycle", [(31, 36), (36, 31)])
def test_wake_takes_the_later_of_output_and_gate(tmp_path, output_cycle, gate_cycle):
    write_burst(tmp_path, output=[(0, 0.02), (24, 0.8), (output_cycle, 1.0)],
                gate=[(0, 0.0), (21, 0.60), (gate_cycle, 0.83)])
    result, figures = run_post("burst", tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["wake_out_ns"] - cycles_ns(output_cycle - EN_CYCLE)) < 1e-3
    assert abs(figures["wake_gate_ns"] - cycles_ns(gate_cycle - EN_CYCLE)) < 1e-3
    assert abs(figures["wake_ns"] - cycles_ns(max(output_cycle, gate_cycle) - EN_CYCLE)) < 1e-3
    assert figures["gate_at_bias"] == 1


def test_wake_already_settled_before_en(tmp_path):
    write_burst(tmp_path, output=[(0, 0.02), (15, 1.0)], gate=[(0, 0.0), (15, 0.83)])
    result, figures = run_post("burst", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["wake_out_ns"] == 0
    assert figures["wake_gate_ns"] == 0
    assert figures["wake_ns"] == 0
    assert figures["gate_at_bias"] == 1


# low, high, and at its ratio of vdd rather than of vrail, in a record that
# ends half a cycle past its last whole cycle
@pytest.mark.parametrize("level", [0.60, 0.87, measure.GATE_RATIO * 1.20])
def test_wake_gate_off_bias(tmp_path, level):
    write_burst(tmp_path, cycles=WAKE_RECORD + 0.5, gate=[(0, 0.0), (21, level)])
    result, figures = run_post("burst", tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["wake_gate_ns"] - cycles_ns(WAKE_RECORD + 0.5 - EN_CYCLE)) < 1e-3
    assert abs(figures["wake_ns"] - figures["wake_gate_ns"]) < 1e-9
    assert figures["gate_at_bias"] == 0


@pytest.mark.parametrize("enable, reason", [
    (lambda times: 0 * times, "never rises"),
    (lambda times: 1.2 - enable_ramp(times), "never rises"),
    (lambda times: enable_ramp(times - 30 * PERIOD), "last 10 whole cycles"),
])
def test_wake_refuses_without_en_rise(tmp_path, enable, reason):
    write_burst(tmp_path, ven=enable)
    result, _ = run_post("burst", tmp_path)
    assert_refused(result)
    assert reason in result.stderr


def test_wake_refuses_en_low_at_the_end(tmp_path):
    write_burst(tmp_path, ven=lambda times: enable_ramp(times)
                * (times < (WAKE_RECORD - 5) * PERIOD))
    result, _ = run_post("burst", tmp_path)
    assert_refused(result)
    assert "expected high" in result.stderr


def test_park_refuses_en_high(tmp_path):
    write_park(tmp_path, spikes={"rail_105": {"ven": lambda times: 1.2 + 0 * times}})
    result, _ = run_post("park", tmp_path)
    assert_refused(result)
    assert "park_rail_105.dat" in result.stderr and "expected low" in result.stderr


def test_held_refuses_en_low(tmp_path):
    write_park(tmp_path, held_overrides={"ven": lambda times: 0 * times})
    result, _ = run_post("park", tmp_path)
    assert_refused(result)
    assert "held_100.dat" in result.stderr and "expected high" in result.stderr


# Each run has its own peaks, and the worst pair and the worst bulk sit in
# different runs, taken in turn from first to last.
@pytest.mark.parametrize("worst", range(len(measure.BURST_RUNS)))
def test_burst_stress_worst_of_every_run(tmp_path, worst):
    runs = measure.BURST_RUNS
    bulk_worst = (worst + 1) % len(runs)
    pair_heights, bulk_heights, records = {}, {}, {}
    for index, run in enumerate(runs):
        pair_heights[run] = -2.4 if index == worst else -2.0 + 0.1 * index
        bulk_heights[run] = 1.3 if index == bulk_worst else 0.8 - 0.1 * index
        records[run] = {**spiked("va2", pair_heights[run]),
                        **spiked("vdtop", bulk_heights[run], cycle=4)}
    write_burst(tmp_path, sequence=records["sequence"], fall=records["fall"],
                toggle=records["toggle"], **records["wake"])
    result, figures = run_post("burst", tmp_path)
    assert result.returncode == 0, result.stderr

    # va2 against a 1.10 V rail, vdtop against a 0.20 V ground
    for run in runs:
        assert abs(figures[f"{run}_pair_v"] - (0.70 - pair_heights[run])) < 1e-6, run
        assert abs(figures[f"{run}_vbulk_v"] - (0.40 + bulk_heights[run])) < 1e-6, run
        assert all(f"{run}_{name}" in figures for name in STRESS_ANSWERS)
    assert abs(figures["pair_v"] - 3.1) < 1e-6
    assert abs(figures["bulk_v"] - 1.7) < 1e-6


# M1's current: the peak of every run against a 60 mA level, the worst run
# taken in turn, and the hold's mean from the sequence alone
def im1_spike(height, cycle):
    return {"im1": lambda times: 0.06 + spike(times, cycle, height)}


@pytest.mark.parametrize("worst", range(len(measure.BURST_RUNS)))
def test_burst_m1_peak_worst_of_every_run(tmp_path, worst):
    runs = measure.BURST_RUNS
    heights = {run: (0.25 if index == worst else 0.10 + 0.02 * index)
               for index, run in enumerate(runs)}
    records = {run: im1_spike(heights[run], cycle=5) for run in runs}
    write_burst(tmp_path, sequence=records["sequence"], fall=records["fall"],
                toggle=records["toggle"], **records["wake"])
    result, figures = run_post("burst", tmp_path)
    assert result.returncode == 0, result.stderr
    for run in runs:
        assert abs(figures[f"{run}_im1_peak_ma"] - 1e3 * (0.06 + heights[run])) < 1e-6, run
    assert abs(figures["im1_peak_ma"] - 310.0) < 1e-6
    assert abs(figures["im1_hold_ma"] - 60.0) < 1e-6


def test_burst_m1_hold_mean_is_the_sequence_hold(tmp_path):
    hold = {"im1": lambda times: np.where((times > 130 * PERIOD) & (times < 150 * PERIOD),
                                          0.12, 0.03)}
    write_burst(tmp_path, sequence=hold)
    result, figures = run_post("burst", tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["im1_hold_ma"] - 120.0) < 1e-6


def test_burst_refuses_m1_current_that_never_flows(tmp_path):
    write_burst(tmp_path, sequence={"im1": lambda times: 0 * times})
    result, _ = run_post("burst", tmp_path)
    assert_refused(result)
    assert "burst_sequence.dat" in result.stderr and "im1 averages" in result.stderr


def test_burst_refuses_record_without_m1_current(tmp_path):
    write_burst(tmp_path)
    path = tmp_path / "burst_toggle.dat"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    keep = [index for index, name in enumerate(header) if name != "im1"]
    path.write_text("\n".join(" ".join(line.split()[k] for k in keep) for line in lines) + "\n")
    result, _ = run_post("burst", tmp_path)
    assert_refused(result)
    assert "burst_toggle.dat" in result.stderr


# The park delay runs from en's half-rail crossing to the end of the first
# cycle whose top gate mean is under half its bias.
@pytest.mark.parametrize("park_cycle", [35, 45])
def test_burst_park_delay_known(tmp_path, park_cycle):
    write_burst(tmp_path, fall={"gate": [(0, 0.83), (park_cycle, 0.0)]})
    result, figures = run_post("burst", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["fall_gate_parked"] == 1.0
    assert abs(figures["fall_park_ns"] - cycles_ns(park_cycle + 1 - EN_CYCLE)) < 0.01


def test_burst_fall_that_never_parks_reads_the_rest_of_the_record(tmp_path):
    write_burst(tmp_path, fall={"gate": [(0, 0.83)]})
    result, figures = run_post("burst", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["fall_gate_parked"] == 0.0
    assert abs(figures["fall_park_ns"] - cycles_ns(WAKE_RECORD - EN_CYCLE)) < 0.01


# the toggle run's top gate late in the run, against the 1.10 V rail
@pytest.mark.parametrize("level", [0.83, 0.55])
def test_burst_toggle_gate_ratio(tmp_path, level):
    write_burst(tmp_path, toggle={"gate": [(0, 0.83), (30, level)]})
    result, figures = run_post("burst", tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["toggle_gate_ratio"] - level / 1.10) < 1e-3


# -----------------------------------------------------------------------------
#  Envelope floor
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("floor, answer", [(FLOOR_AMPLITUDE, -10.0),
                                           (2 * FLOOR_AMPLITUDE, -3.979)])
def test_floor_of_known_sine(tmp_path, floor, answer):
    write_burst(tmp_path, sequence={"floor": floor})
    result, figures = run_post("burst", tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["floor_dbm"] - answer) < 0.05
    assert abs(figures["floor_db"] - 20 * math.log10(FULL_AMPLITUDE / floor)) < 0.05


def test_floor_refers_to_the_hold(tmp_path):
    write_burst(tmp_path, sequence={"full": 2 * FULL_AMPLITUDE})
    result, figures = run_post("burst", tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["floor_dbm"] + 10.0) < 0.05
    assert abs(figures["floor_db"] - 25.575) < 0.05


@pytest.mark.parametrize("overrides, reason", [
    ({"vbot": supply_ramp(0.336, [0, 48, 96, 154, 202])}, "vbot reaches"),
    ({"vtop": lambda times: 0.672 + 0 * times}, "vtop reaches"),
    ({"vtop": supply_ramp(0.672, [0, 48, 96, 140, 196])}, "vtop is not flat"),
    ({"start": 180}, "carrier is not steady"),
    ({"ven": lambda times: 1.2 * (times < 200 * PERIOD)}, "expected high"),
])
def test_floor_refuses_a_wrong_sequence(tmp_path, overrides, reason):
    write_burst(tmp_path, sequence=overrides)
    result, _ = run_post("burst", tmp_path)
    assert_refused(result)
    assert "burst_sequence.dat" in result.stderr and reason in result.stderr


@pytest.mark.parametrize("run, enable, reason", [
    ("fall", lambda times: 1.2 + 0 * times, "expected low"),
    ("fall", enable_ramp, "expected high"),
    ("toggle", lambda times: 1.2 + 0 * times, "never falls"),
    ("toggle", falling, "expected high"),
])
def test_burst_refuses_en_out_of_its_run(tmp_path, run, enable, reason):
    write_burst(tmp_path, **{run: {"ven": enable}})
    result, _ = run_post("burst", tmp_path)
    assert_refused(result)
    assert f"burst_{run}.dat" in result.stderr and reason in result.stderr


@pytest.mark.parametrize("fault", ["missing_file", "garbled"])
@pytest.mark.parametrize("run", measure.BURST_RUNS)
def test_bad_burst_run_refused(tmp_path, run, fault):
    write_burst(tmp_path)
    path = tmp_path / f"burst_{run}.dat"
    if fault == "missing_file":
        path.unlink()
        reason = "file not found"
    else:
        corrupt(path, replace_field(50, 2, "0.3x1"))
        reason = "is not a number (0.3x1)"
    result, _ = run_post("burst", tmp_path)
    assert_refused(result)
    assert path.name in result.stderr and reason in result.stderr


# -----------------------------------------------------------------------------
#  Start bench
# -----------------------------------------------------------------------------

def test_start_stress_from_rest(tmp_path):
    write_burst_record(tmp_path / "start.dat", **spiked("va2", -2.0))
    result, figures = run_post("start", tmp_path)
    assert result.returncode == 0, result.stderr
    assert sorted(figures) == sorted(list(STRESS_ANSWERS) + ["im1_peak_ma"])
    assert abs(figures["im1_peak_ma"] - 60.0) < 1e-6
    assert abs(figures["pre_p_vgs_v"] - 2.7) < 1e-6
    assert abs(figures["pair_v"] - 2.7) < 1e-6
    assert abs(figures["vbulk_v"] - 0.85) < 1e-6


# -----------------------------------------------------------------------------
#  Bias bench
# -----------------------------------------------------------------------------

BIAS_STOP    = 42e-9
BIAS_ENABLED = 2.05e-9            # half of the 1.2 V vdd on a 100 ps ramp from 2 ns
BIAS_RAIL    = 1.14               # vdd12 apart from vdd, so the target is 0.855 V
BIAS_TARGET  = measure.GATE_RATIO * BIAS_RAIL


def bias_times(seed=23):
    rng = np.random.default_rng(seed)
    steps = 10e-12 * rng.uniform(0.4, 1.6, size=5000)
    times = np.concatenate(([0.0], np.cumsum(steps)))
    return np.concatenate((times[times < BIAS_STOP], [BIAS_STOP]))


def write_bias(folder, gate, ven=None):
    times = bias_times()
    enable = np.interp(times, [2.0e-9, 2.1e-9], [0.0, 1.2]) if ven is None else ven(times)
    columns = {"ven": enable, "vgtop": gate(times), "vrail": BIAS_RAIL + 0 * times,
               "vdd": 1.2 + 0 * times}
    write_dat(os.path.join(folder, "bias.dat"), "time", columns, times)


def charging(level, delay, tau):
    def gate(times):
        start = BIAS_ENABLED + delay
        return level * (1 - np.exp(-np.clip(times - start, 0, None) / tau))
    return gate


# An RC rise into the band: the delay plus tau times ln(100).
@pytest.mark.parametrize("tau", [1e-9, 2e-9])
def test_bias_ready_of_rc_rise(tmp_path, tau):
    write_bias(tmp_path, charging(BIAS_TARGET, 1e-9, tau))
    result, figures = run_post("bias", tmp_path)
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["gtop_ready_ns"]
    assert abs(figures["gtop_ready_ns"] - (1.0 + tau * 1e9 * math.log(100))) < 0.02


# An overshoot through the band counts from the gate's last way back in:
# 1.05 of the target at 8 ns, down to the target at 18 ns, in at 16 ns.
def test_bias_ready_after_overshoot(tmp_path):
    points = ([0, 3e-9, 8e-9, 18e-9, BIAS_STOP], [0, 0, 1.05, 1.0, 1.0])
    write_bias(tmp_path, lambda times: BIAS_TARGET * np.interp(times, *points))
    result, figures = run_post("bias", tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["gtop_ready_ns"] - (16.0 - BIAS_ENABLED * 1e9)) < 0.02


# settled 2 % low, 2 % high, at 0.75 of vdd instead of vdd12, or rising
# through the band and out again: each reads the rest of the record
@pytest.mark.parametrize("gate", [
    charging(0.98 * BIAS_TARGET, 1e-9, 1e-9),
    charging(1.02 * BIAS_TARGET, 1e-9, 1e-9),
    charging(measure.GATE_RATIO * 1.2, 1e-9, 1e-9),
    lambda times: np.interp(times, [3e-9, 13e-9], [0.0, BIAS_RAIL]),
])
def test_bias_gate_off_its_target_reads_the_record(tmp_path, gate):
    write_bias(tmp_path, gate)
    result, figures = run_post("bias", tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["gtop_ready_ns"] - (BIAS_STOP - BIAS_ENABLED) * 1e9) < 1e-3


def test_bias_gate_at_its_target_before_en(tmp_path):
    write_bias(tmp_path, lambda times: BIAS_TARGET + 0 * times)
    result, figures = run_post("bias", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["gtop_ready_ns"] == 0


@pytest.mark.parametrize("fault, reason", [
    ("missing_file",   "file not found"),
    ("missing_column", "missing columns: vrail"),
    ("garbled",        "vgtop is not a number (0.8x5)"),
    ("falling_en",     "never rises"),
])
def test_bias_bad_record_refused(tmp_path, fault, reason):
    falling = (lambda times: np.interp(times, [2.0e-9, 2.1e-9], [1.2, 0.0]))
    write_bias(tmp_path, charging(BIAS_TARGET, 1e-9, 1e-9),
               ven=falling if fault == "falling_en" else None)
    path = tmp_path / "bias.dat"
    if fault == "missing_file":
        path.unlink()
    elif fault == "missing_column":
        corrupt(path, drop_column("vrail"))
    elif fault == "garbled":
        corrupt(path, replace_field(1200, 2, "0.8x5"))
    result, _ = run_post("bias", tmp_path)
    assert_refused(result)
    assert "bias.dat" in result.stderr and reason in result.stderr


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
    "garbled_line":   (replace_field(2000, 4, "0.3x1"), "vout is not a number"),
    "short_row":      (lambda lines: lines[:2000] + [" ".join(lines[2000].split()[:-1])]
                       + lines[2001:], "22 fields"),
    "nan_value":      (replace_field(2000, 4, "nan"), "vout is nan"),
    "short_record":   (lambda lines: lines[:3400], "window needs"),
    "cut_in_window":  (lambda lines: lines[:len(lines) * 85 // DRIVE_RECORD], "window needs"),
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


NEW_BENCHES = {
    "park":  (write_park, "park_rail_100.dat", "itop"),
    "burst": (write_burst, "burst_wake.dat", "vrail"),
    "start": (lambda folder: write_burst_record(os.path.join(folder, "start.dat")),
              "start.dat", "va2"),
}


@pytest.mark.parametrize("fault", ["missing_file", "missing_column", "garbled"])
@pytest.mark.parametrize("bench", sorted(NEW_BENCHES))
def test_bad_record_of_new_bench_refused(tmp_path, bench, fault):
    write, file_name, column = NEW_BENCHES[bench]
    write(tmp_path)
    path = tmp_path / file_name
    if fault == "missing_file":
        path.unlink()
        reason = "file not found"
    elif fault == "missing_column":
        corrupt(path, drop_column(column))
        reason = f"missing columns: {column}"
    else:
        corrupt(path, replace_field(50, 2, "0.3x1"))
        reason = "is not a number (0.3x1)"
    result, _ = run_post(bench, tmp_path)
    assert_refused(result)
    assert file_name in result.stderr
    assert reason in result.stderr


@pytest.mark.parametrize("skip", ["carrier_105", "held_100"])
def test_park_needs_every_case(tmp_path, skip):
    write_park(tmp_path, skip=skip)
    result, _ = run_post("park", tmp_path)
    assert_refused(result)
    assert f"{skip}.dat" in result.stderr
