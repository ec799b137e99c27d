# =============================================================================
#  test_measure_pa3.py : known-answer tests of the three-device figures
# =============================================================================

import math
import os

import numpy as np
import pytest

from test_measure import (EN_CYCLE, F0, PERIOD, assert_refused, carrier, corrupt,
                          cycles_ns, drop_column, enable_ramp, falling, measure,
                          replace_field, run_post, spike, steps, supply_ramp, time_grid,
                          write_dat)

# -----------------------------------------------------------------------------
#  Levels and records
# -----------------------------------------------------------------------------

# DC node levels that give every pair of the three switches its own answer
LEVELS = {
    "vgbot": 1.15,
    "vn1":   0.90,
    "vn2":   0.55,
    "vdtop": 1.30,
    "vg2":   1.40,
    "vg3":   1.70,
    "vgnd":  0.20,
    "vdrv":  0.55,
    "vpre":  0.50,
    "va2":   0.40,
    "vrail": 1.20,
}
SWITCH_ANSWERS = {
    "vgs_bottom_v": 0.95, "vgd_bottom_v": 0.25, "vds_bottom_v": 0.70,
    "vgs_middle_v": 0.50, "vgd_middle_v": 0.85, "vds_middle_v": 0.35,
    "vgs_top_v":    1.15, "vgd_top_v":    0.40, "vds_top_v":    0.75,
}
# M3's bulk is n2, so dtop - vgnd (1.10) is no answer. The deep n-well is on
# dtop against the bench ground, not vgnd (1.10).
STRESS_ANSWERS = dict(SWITCH_ANSWERS, vbulk_v=0.75, vnwell_v=1.30, iso_forward_v=-0.75,
                      inv_pair_v=0.95, pre_pair_v=0.80, pair_v=1.15)

SUPPLIES = {"vbot": 0.336, "vmid": 0.672, "vtop": 1.008}
CURRENTS = ("idd", "ibot", "imid", "itop")


def level_columns(times, levels, overrides):
    columns = {name: value + 0 * times for name, value in levels.items()}
    columns.update({name: make(times) for name, make in overrides.items()})
    return columns


def stress_table(**overrides):
    times = time_grid(6, 32)
    columns = level_columns(times, LEVELS, overrides)
    data = np.column_stack([times] + list(columns.values()))
    return measure.Table("levels", ["time"] + list(columns), data)


def lifted(node, height, cycle=2):
    return lambda times: LEVELS[node] + spike(times, cycle, height)


def substrate_dip(depth, cycle=4):
    """dtop pulled to -depth and n2 0.1 V under it, so the substrate
    junction is the forward one."""
    return {"vdtop": lambda times: LEVELS["vdtop"] - spike(times, cycle, LEVELS["vdtop"] + depth),
            "vn2":   lambda times: LEVELS["vn2"] - spike(times, cycle, LEVELS["vn2"] + depth + 0.1)}


# -----------------------------------------------------------------------------
#  Terminal stress and isolation
# -----------------------------------------------------------------------------

def test_stress_of_three_switches():
    figures = measure.stress(stress_table(), measure.PA3)
    for name, value in STRESS_ANSWERS.items():
        assert abs(figures[name] - value) < 1e-9, name
    assert list(figures)[:9] == list(SWITCH_ANSWERS)


# p-well forward in one, substrate forward in the other, both reverse
@pytest.mark.parametrize("well, depth, answer", [
    (1.0, 0.10, 0.25),
    (0.6, 0.20, 0.20),
    (0.0, None, -0.75),
])
def test_isolation_forward_bias(well, depth, answer):
    overrides = {"vn2": lifted("vn2", well)}
    if depth is not None:
        dip = substrate_dip(depth)
        overrides = {"vdtop": dip["vdtop"],
                     "vn2": lambda times: dip["vn2"](times) + spike(times, 2, well)}
    figures = measure.stress(stress_table(**overrides), measure.PA3)
    assert abs(figures["iso_forward_v"] - answer) < 1e-9


# M3's drain over its own bulk, then M2's drain over ground
@pytest.mark.parametrize("node, height, answer", [("vdtop", 0.5, 1.25), ("vn2", 1.0, 1.35)])
def test_bulk_worst_of_either_device(node, height, answer):
    figures = measure.stress(stress_table(**{node: lifted(node, height)}), measure.PA3)
    assert abs(figures["vbulk_v"] - answer) < 1e-9


def test_nwell_is_dtop_to_bench_ground():
    figures = measure.stress(stress_table(vgnd=lambda times: -0.4 + 0 * times,
                                          vdtop=lifted("vdtop", 0.9)), measure.PA3)
    assert abs(figures["vnwell_v"] - 2.20) < 1e-9


def test_pair_of_middle_switch_is_the_worst():
    figures = measure.stress(stress_table(vg2=lifted("vg2", 0.8)), measure.PA3)
    assert abs(figures["vgd_middle_v"] - 1.65) < 1e-9
    assert abs(figures["pair_v"] - 1.65) < 1e-9


def test_stress_needs_every_node_of_the_stack():
    table = stress_table()
    names = [name for name in table.names if name != "vg3"]
    cut = measure.Table("cut", names, np.column_stack([table[name] for name in names]))
    with pytest.raises(measure.MeasureError, match="missing columns: vg3"):
        measure.stress(cut, measure.PA3)


# -----------------------------------------------------------------------------
#  Drive bench
# -----------------------------------------------------------------------------

DRIVE_RECORD = measure.DRIVE_CYCLES[1]


def drive_columns(times, **overrides):
    angle = 2 * np.pi * F0 * times
    cosine, sine = np.cos(angle), np.sin(angle)
    columns = {
        "vsrc":   0.6 + 0.6 * sine,
        "ven":    1.2 + 0 * times,
        "vin":    0.6 + 0.6 * sine,
        "vout":   1.0 * np.cos(angle + math.radians(30)),
        "vgbot":  0.65 + 0.60 * cosine,
        "vn1":    0.30 - 0.30 * sine,
        "vn2":    0.65 - 0.60 * cosine,
        "vdtop":  1.00 - 0.90 * cosine,
        "vg2":    0.90 - 0.30 * cosine,
        "vg3":    1.25 - 0.40 * cosine,
        "vgnd":   0.05 + 0 * times,
        "vdrv":   0.60 - 0.60 * cosine,
        "vpre":   0.60 - 0.60 * cosine,
        "va2":    0.60 + 0.60 * cosine,
        "vrail":  1.2 + 0 * times,
        "im1":   -0.03 + 0.05 * cosine,
        "in1":   -0.023 + 0.005 * cosine,
        "in2":   -0.012 - 0.010 * sine,
        "idtop": -0.010 - 0.020 * cosine,
        "ibot":   0.020 + 0.010 * cosine,
        "imid":   0.030 + 0 * times,
        "itop":   0.015 + 0.004 * sine,
        "idd":    0.005 + 0.002 * cosine,
        "vbot":   0.32 + 0.10 * cosine,
        "vmid":   0.64 + 0 * times,
        "vtop":   0.96 + 0.20 * sine,
        "vdd":    1.2 + 0 * times,
        "p_lfb":  0.001 + 0.0005 * sine,
        "p_lfm":  0.002 + 0 * times,
    }
    columns.update(overrides)
    return columns


def write_drive(folder, per_cycle=96, **overrides):
    times = time_grid(DRIVE_RECORD, per_cycle)
    columns = drive_columns(times, **{name: make(times) for name, make in overrides.items()})
    write_dat(os.path.join(folder, "drive.dat"), "time", columns, times)


def test_drive_power_over_three_supplies(tmp_path):
    write_drive(tmp_path)
    result, figures = run_post("pa3_drive", tmp_path)
    assert result.returncode == 0, result.stderr

    # 6.9 mW from vbot, 19.2 from vmid and 14.8 from vtop
    assert abs(figures["pout_dbm"] - 10.0) < 0.02
    assert abs(figures["pdrain_mw"] - 40.9) < 0.03
    assert abs(figures["de_pct"] - 100 * 10.0 / 40.9) < 0.1
    assert abs(figures["ppre_mw"] - 6.0) < 0.01
    assert abs(figures["ptotal_mw"] - 46.9) < 0.03


def test_drive_switch_currents_and_losses(tmp_path):
    write_drive(tmp_path)
    result, figures = run_post("pa3_drive", tmp_path)
    assert result.returncode == 0, result.stderr

    # M3 0.010 + 0.020 cos, M2 adds 0.012 + 0.010 sin, M1 adds 0.023 - 0.005 cos
    expected = {
        "top":    (10.0, 30.0,                       0.35 * 10 - 0.30 * 20 / 2),
        "middle": (22.0, 22.0 + math.hypot(20, 10), 0.35 * 22 - 0.60 * 20 / 2 + 0.30 * 10 / 2),
        "bottom": (45.0, 45.0 + math.hypot(15, 10), 0.25 * 45 - 0.30 * 10 / 2),
    }
    for name, (mean, peak, loss) in expected.items():
        assert abs(figures[f"switch_{name}_mean_ma"] - mean) < 0.02, name
        assert abs(figures[f"switch_{name}_peak_ma"] - peak) < 0.05, name
        assert abs(figures[f"switch_{name}_loss_mw"] - loss) < 0.02, name

    # the rest is what neither the inductors nor the switches take
    switches = sum(value[2] for value in expected.values())
    assert abs(figures["loss_lfb_mw"] - 1.0) < 0.005
    assert abs(figures["loss_lfm_mw"] - 2.0) < 0.005
    assert abs(figures["loss_rest_mw"] - (40.9 - 10.0 - 3.0 - switches)) < 0.05


def test_drive_bottom_loss_uses_its_own_drain(tmp_path):
    # n1 in phase with M1's current: 0.25 * 45 + 0.30 * 15 / 2
    write_drive(tmp_path, vn1=lambda times: 0.30 + 0.30 * np.cos(2 * np.pi * F0 * times))
    result, figures = run_post("pa3_drive", tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["switch_bottom_loss_mw"] - 13.5) < 0.02


def test_drive_stress_of_three_switches(tmp_path):
    write_drive(tmp_path, per_cycle=128)
    result, figures = run_post("pa3_drive", tmp_path)
    assert result.returncode == 0, result.stderr

    expected = {
        "vgs_bottom_v":  1.20,
        "vgd_bottom_v":  math.hypot(0.60, 0.30) + 0.35,
        "vds_middle_v":  0.35 + math.hypot(0.60, 0.30),
        "vgs_top_v":     0.60 + 0.20,
        "vgd_top_v":     0.25 + 0.50,
        "vds_top_v":     0.35 + 0.30,
        "vbulk_v":       1.20,
        "vnwell_v":      1.90,
        "iso_forward_v": -0.35 + 0.30,
    }
    for name, value in expected.items():
        assert abs(figures[name] - value) < 3e-3, name


# middle rises at angle 0 and top at pi, then the other way round
@pytest.mark.parametrize("middle, top, answers, counts", [
    (1, -1, (0.05 - 0.30, 1.90 - 1.25), (9, 10)),
    (-1, 1, (1.25 - 0.30, 0.10 - 0.05), (10, 9)),
])
def test_drive_upper_switches_at_turn_on(tmp_path, middle, top, answers, counts):
    def sine(times):
        return np.sin(2 * np.pi * F0 * times)
    write_drive(tmp_path, per_cycle=256,
                vg2=lambda times: 0.70 - 0.30 * sine(times) + middle * 0.30 * sine(times),
                vg3=lambda times: 1.05 - 0.60 * np.cos(2 * np.pi * F0 * times)
                + top * 0.30 * sine(times))
    result, figures = run_post("pa3_drive", tmp_path)
    assert result.returncode == 0, result.stderr

    # n1 is 0.30 at both instants, n2 0.05 and 1.25, dtop 0.10 and 1.90
    assert abs(figures["vds_on_middle_v"] - answers[0]) < 3e-3
    assert abs(figures["vds_on_top_v"] - answers[1]) < 3e-3
    assert (figures["middle_turn_ons"], figures["top_turn_ons"]) == counts
    # the bottom gate rises through 0.6 V at 3 pi / 2, where n1 is 0.60
    assert abs(figures["vds_on_bottom_v"] - 0.55) < 3e-3


def test_drive_prints_every_figure_once(tmp_path):
    write_drive(tmp_path)
    result, _ = run_post("pa3_drive", tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    switches = [f"switch_{name}_{kind}" for name in ("bottom", "middle", "top")
                for kind in ("mean_ma", "peak_ma", "loss_mw")]
    drivers = [f"{stage}_{kind}_{pair}_v" for stage in ("inv", "pre") for kind in "np"
               for pair in ("vgs", "vgd", "vds")]
    assert len(names) == len(set(names))
    assert sorted(names) == sorted(
        "pout_dbm pdrain_mw de_pct ppre_mw ptotal_mw h2_dbc h3_dbc "
        "loss_lfb_mw loss_lfm_mw loss_rest_mw im1_mean_ma im1_peak_ma "
        "gbot_rise_ps gbot_fall_ps gbot_edge_ps gbot_duty_pct vds_on_bottom_v "
        "middle_turn_ons vds_on_middle_v top_turn_ons".split() + switches + drivers
        + list(STRESS_ANSWERS))


# -----------------------------------------------------------------------------
#  Amplitude line
# -----------------------------------------------------------------------------

def write_amlin(folder, offsets_db=(0.0,) * 4, skip=None):
    for index, (label, scale) in enumerate(measure.AMLIN_POINTS):
        if label == skip:
            continue
        times = time_grid(40, 128, seed=11 + index)
        angle = 2 * np.pi * F0 * times
        cosine = np.cos(angle)
        amplitude = scale * 10 ** (offsets_db[index] / 20)
        columns = {
            "vsrc":  0.6 + 0.6 * np.cos(angle + 0.3 * index),
            "vout":  amplitude * np.cos(angle + 0.3 * index + 2.0),
            "vn1":   0.2 + 0.3 * scale * cosine,
            "vn2":   0.5 + 0.6 * scale * cosine,
            "vg2":   0.8 + 0.1 * cosine,
            "vg3":   1.2 + 0.2 * cosine,
            "ibot":  0.04 * scale + 0.01 * cosine,
            "imid":  0.02 * scale + 0.001 + 0 * times,
            "itop":  0.03 * scale - 0.002 + 0.005 * np.sin(angle),
            "vbot":  0.32 * scale + 0 * times,
            "vmid":  0.64 * scale + 0 * times,
            "vtop":  0.96 * scale + 0 * times,
        }
        write_dat(os.path.join(folder, f"amlin_{label}.dat"), "time", columns, times)


def test_amlin_upper_gates_and_supplies(tmp_path):
    write_amlin(tmp_path, offsets_db=(0.4, -0.2, 0.0, -0.6))
    result, figures = run_post("pa3_amlin", tmp_path)
    assert result.returncode == 0, result.stderr

    # least of 0.6 + (0.1 - 0.3 s) cos and of 0.7 + (0.2 - 0.6 s) cos
    middle = {"25": 0.575, "50": 0.55, "75": 0.475, "100": 0.40}
    top = {"25": 0.65, "50": 0.60, "75": 0.45, "100": 0.30}
    for label, scale in measure.AMLIN_POINTS:
        assert abs(figures[f"vgs_middle_min_v_{label}"] - middle[label]) < 1e-3
        assert abs(figures[f"vgs_top_min_v_{label}"] - top[label]) < 1e-3
        assert abs(figures[f"ibot_ma_{label}"] - 40 * scale) < 0.01
        assert abs(figures[f"imid_ma_{label}"] - (20 * scale + 1)) < 0.01
        assert abs(figures[f"itop_ma_{label}"] - (30 * scale - 2)) < 0.01
    assert abs(figures["line_err_db"] - 0.5) < 0.005
    assert abs(figures["rel_db_25"] - 0.4) < 0.01


# -----------------------------------------------------------------------------
#  Quiet and function benches
# -----------------------------------------------------------------------------

QUIET_NODES = ("vout", "vn1", "vn2", "vdtop", "vg2", "vg3", "vgbot")


def write_quiet(folder, loud="vn2"):
    rng = np.random.default_rng(13)
    times = np.concatenate(([0.0], np.cumsum(rng.uniform(2e-12, 8e-12, size=6500))))
    times = times[times < 30e-9]
    settle = 1.0 / (1.0 + np.exp((times - 12e-9) / 0.3e-9))

    columns = {name: 2.0 * np.exp(-times / 1e-9) * np.sin(2 * np.pi * 3e9 * times)
               for name in QUIET_NODES}
    others = [node for node in QUIET_NODES if node != loud]
    for index, name in enumerate(others):
        columns[name] += 0.001 * (index + 1) / len(others) * np.sin(2 * np.pi * 1.3e9 * times)
    columns[loud] += 0.0045 * np.sin(2 * np.pi * 1.7e9 * times)
    columns.update({
        "im1":  0.035 + 0.045 * settle,
        "ibot": -0.002 + 0 * times,
        "imid": 0.0007 + 0.01 * settle,
        "itop": 0.0017 + 0 * times,
        "idd":  0.0021 + 0 * times,
        "vbot": 0.32 * (1 - settle),
        "vmid": 0.64 * (1 - settle),
        "vtop": 0.96 * (1 - settle),
        "vdd":  1.2 * (1 - settle),
    })
    write_dat(folder / "quiet.dat", "time", columns, times)


@pytest.mark.parametrize("loud", ["vn2", "vg3"])
def test_quiet_worst_node_and_four_supplies(tmp_path, loud):
    write_quiet(tmp_path, loud)
    result, figures = run_post("pa3_quiet", tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["osc_pp_mv"] - 9.0) < 0.02
    assert abs(figures["ibot_rest_ma"] - (-2.0)) < 0.01
    assert abs(figures["imid_rest_ma"] - 0.7) < 0.01
    assert abs(figures["itop_rest_ma"] - 1.7) < 0.01
    assert abs(figures["idd_rest_ma"] - 2.1) < 0.01


def write_function(folder, names=("vsrc", "vout", "vbot", "vmid", "vtop")):
    start = 40 * PERIOD
    times = time_grid(100, 64, corners=[start, start + 5e-9], seed=17)
    amplitude = np.interp(times, [start, start + 5e-9], [0.5, 1.0])
    angle = 2 * np.pi * F0 * times
    columns = {
        "vsrc": 0.6 + 0.6 * np.cos(angle),
        "vout": amplitude * np.cos(angle + math.radians(20)),
        "vbot": 0.32 * amplitude,
        "vmid": 0.64 * amplitude,
        "vtop": 0.96 * amplitude,
    }
    write_dat(folder / "function.dat", "time", {name: columns[name] for name in names}, times)


def test_function_step_over_three_supplies(tmp_path):
    write_function(tmp_path)
    result, figures = run_post("pa3_function", tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["step_db"] - 20 * math.log10(2.0)) < 0.01


def test_function_needs_the_middle_supply(tmp_path):
    write_function(tmp_path, names=("vsrc", "vout", "vbot", "vtop"))
    result, _ = run_post("pa3_function", tmp_path)
    assert_refused(result)
    assert "missing columns: vmid" in result.stderr


# -----------------------------------------------------------------------------
#  Park bench
# -----------------------------------------------------------------------------

PARK_CASES = [f"{pad}_{supply}" for pad in measure.PARK_PADS
              for supply in measure.PARK_SUPPLIES]
PARK_CURRENTS = {case: (2.5e-6, 0.8e-6, 1.2e-6, -0.4e-6) for case in PARK_CASES}


def settling(times, value):
    return value + np.where(times < 15 * PERIOD, 1e-3, 0.0) + 2e-6 * carrier(times)


def write_park_record(path, currents, seed, **overrides):
    times = time_grid(30, 48, seed=seed)
    levels = dict(LEVELS, vsrc=0.0, ven=0.0, vdd=1.2, im1=0.0, **SUPPLIES)
    columns = level_columns(times, levels, overrides)
    for name, value in zip(CURRENTS, currents):
        columns[name] = settling(times, value)
    write_dat(path, "time", columns, times)


def write_park(folder, currents=None, spikes=None, skip_column=None):
    currents = dict(PARK_CURRENTS, **(currents or {}))
    for index, case in enumerate(PARK_CASES):
        write_park_record(os.path.join(folder, f"park_{case}.dat"), currents[case],
                          seed=21 + index, **(spikes or {}).get(case, {}))
    write_park_record(os.path.join(folder, "held_100.dat"), (1.8e-3, 0.5e-3, 0.3e-3, -0.2e-3),
                      seed=29, ven=lambda times: 1.2 + 0 * times)
    if skip_column:
        corrupt(os.path.join(folder, "park_rail_100.dat"), drop_column(skip_column))


@pytest.mark.parametrize("worst, other", [("rail_105", "carrier_100"),
                                          ("carrier_100", "rail_105")])
def test_park_current_of_four_supplies(tmp_path, worst, other):
    # imid carries the difference, so a total without it would tie
    write_park(tmp_path, currents={worst: (4e-6, 1e-6, 3e-6, -1e-6),
                                   other: (4e-6, 1e-6, 1e-6, -1e-6)})
    result, figures = run_post("pa3_park", tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures[f"{worst}_imid_ua"] - 3.0) < 0.01
    assert abs(figures[f"{worst}_total_ua"] - 9.0) < 0.02
    assert abs(figures[f"{other}_total_ua"] - 7.0) < 0.02
    assert abs(figures["park_ua"] - 9.0) < 0.02
    assert abs(figures["held_imid_ma"] - 0.3) < 1e-4


@pytest.mark.parametrize("worst, other", [("low_100", "carrier_105"),
                                          ("carrier_105", "low_100")])
def test_park_isolation_and_bulk(tmp_path, worst, other):
    write_park(tmp_path, spikes={worst: {"vn2": lifted("vn2", 1.0, cycle=3)},
                                 other: {"vn2": lifted("vn2", 0.9, cycle=3)}})
    result, figures = run_post("pa3_park", tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["park_iso_forward_v"] - 0.25) < 1e-6
    # n2 at 1.55 V over vgnd
    assert abs(figures["park_bulk_v"] - 1.35) < 1e-6


# -----------------------------------------------------------------------------
#  Burst bench
# -----------------------------------------------------------------------------

RECORD = 60
G2_LEVEL, G3_LEVEL = 0.55, 1.0


def burst_record(path, cycles=RECORD, output=((0, 0.02), (21, 0.3), (24, 0.8), (31, 1.0)),
                 g2=((0, 0.0), (21, 0.4), (26, G2_LEVEL)),
                 g3=((0, 0.0), (21, 0.8), (23, G3_LEVEL)),
                 gbot_cycle=25, seed=31, **overrides):
    times = time_grid(cycles, 64, seed=seed)
    levels = dict(LEVELS, vrail=1.10, vdd=1.20, im1=0.06, **SUPPLIES)

    # half-wave of the rail from gbot_cycle, half of vdd 1/12 cycle later
    def gbot(times):
        wave = 1.2 * np.clip(carrier(times), 0, None)
        return np.where(times >= gbot_cycle * PERIOD, wave, 0.0)

    columns = level_columns(times, levels, {
        "vsrc":  lambda times: 0.6 + 0.6 * carrier(times),
        "ven":   enable_ramp,
        "vout":  lambda times: steps(times, output) * carrier(times),
        "vgbot": gbot,
        "vg2":   lambda times: steps(times, g2) + 0.1 * carrier(times),
        "vg3":   lambda times: steps(times, g3) + 0.3 * carrier(times),
        **overrides})
    write_dat(path, "time", columns, times)


def toggled(times):
    return falling(times) + enable_ramp(times - 12 * PERIOD)


SEQUENCE_RECORD = 224


def sequence_record(path, **overrides):
    output = [(0, 0.0), (36, 0.5), (96, 0.95), (148, 0.5), (196, 0.3), (206, 0.1),
              (216, 0.05)]
    times = time_grid(SEQUENCE_RECORD, 32, [cycle * PERIOD for cycle in (0, 48, 96, 148, 196)],
                      seed=37)
    levels = dict(LEVELS, vrail=1.10, vdd=1.20, ven=1.20, im1=0.06)
    columns = level_columns(times, levels, {
        "vsrc":  lambda times: steps(times, [(36, 1.0), (220, 0.0)])
                               * (0.6 + 0.6 * carrier(times)),
        "vout":  lambda times: steps(times, output) * carrier(times),
        **{name: supply_ramp(level) for name, level in SUPPLIES.items()},
        **overrides})
    write_dat(path, "time", columns, times)


# Fall and toggle runs hold both gates at their levels until en falls at
# cycle 20.3.
HELD_G2 = ((0, G2_LEVEL),)
HELD_G3 = ((0, G3_LEVEL),)


def write_burst(folder, sequence=None, wake=None, fall=None, toggle=None):
    sequence_record(os.path.join(folder, "burst_sequence.dat"), **(sequence or {}))
    burst_record(os.path.join(folder, "burst_wake.dat"), **(wake or {}))
    burst_record(os.path.join(folder, "burst_fall.dat"), seed=41,
                 **dict({"ven": falling, "g2": HELD_G2 + ((40, 0.2),),
                         "g3": HELD_G3 + ((35, 0.3),)}, **(fall or {})))
    burst_record(os.path.join(folder, "burst_toggle.dat"), seed=43,
                 **dict({"ven": toggled, "g2": HELD_G2, "g3": HELD_G3}, **(toggle or {})))


def run_burst(folder, **records):
    write_burst(folder, **records)
    result, figures = run_post("pa3_burst", folder)
    assert result.returncode == 0, result.stderr
    return figures


# the later gate sets the wake, g2 late and then g3 late
@pytest.mark.parametrize("g2_cycle, g3_cycle", [(36, 30), (30, 36)])
def test_wake_waits_for_both_gates(tmp_path, g2_cycle, g3_cycle):
    figures = run_burst(tmp_path, wake={
        "g2": ((0, 0.0), (21, 0.4), (g2_cycle, G2_LEVEL)),
        "g3": ((0, 0.0), (21, 0.8), (g3_cycle, G3_LEVEL))})
    assert abs(figures["wake_gate_ns"] - cycles_ns(36 - EN_CYCLE)) < 1e-3
    assert abs(figures["wake_out_ns"] - cycles_ns(31 - EN_CYCLE)) < 1e-3
    assert abs(figures["wake_ns"] - cycles_ns(36 - EN_CYCLE)) < 1e-3
    assert figures["gate_at_bias"] == 1


# a gate still rising 10 % over the last 10 cycles is not at its bias
def test_wake_gate_still_moving(tmp_path):
    def rising(times):
        return 0.1 * carrier(times) + G3_LEVEL * np.interp(
            times / PERIOD, [21, RECORD - 10, RECORD], [0.9, 0.9, 1.0])
    figures = run_burst(tmp_path, wake={"vg3": rising})
    assert figures["gate_at_bias"] == 0
    assert abs(figures["wake_gate_ns"] - cycles_ns(RECORD - EN_CYCLE)) < 1e-3


# g3 settled two cycles ahead of the bottom gate, then one behind it
@pytest.mark.parametrize("gbot_cycle, g3_cycle", [(25, 23), (22, 23)])
def test_top_gate_lead(tmp_path, gbot_cycle, g3_cycle):
    figures = run_burst(tmp_path, wake={"gbot_cycle": gbot_cycle,
                                        "g3": ((0, 0.0), (21, 0.8), (g3_cycle, G3_LEVEL))})
    expected = cycles_ns(gbot_cycle + 1 / 12 - g3_cycle)
    assert abs(figures["g3_lead_ns"] - expected) < 2e-3


# a bottom gate glitch while en is still low is not the first rise
def test_top_gate_lead_counts_from_en(tmp_path):
    def glitched(times):
        wave = 1.2 * np.clip(carrier(times), 0, None)
        return np.where(times >= 25 * PERIOD, wave, 0.0) + spike(times, 5, 0.9)
    figures = run_burst(tmp_path, wake={"vgbot": glitched})
    assert abs(figures["g3_lead_ns"] - cycles_ns(25 + 1 / 12 - 23)) < 2e-3


def test_top_gate_lead_needs_a_bottom_gate_rise(tmp_path):
    write_burst(tmp_path, wake={"gbot_cycle": RECORD + 1})
    result, _ = run_post("pa3_burst", tmp_path)
    assert_refused(result)
    assert "burst_wake.dat" in result.stderr and "never rises" in result.stderr


# The later gate to fall under half its own level parks the stack. g2 first
# drops to 0.35 V, which is under half of 0.75 of vrail but not under half
# of its own 0.55 V.
@pytest.mark.parametrize("g2_cycle, g3_cycle", [(40, 35), (35, 40)])
def test_fall_park_waits_for_later_gate(tmp_path, g2_cycle, g3_cycle):
    figures = run_burst(tmp_path, fall={
        "g2": HELD_G2 + ((g2_cycle - 8, 0.35), (g2_cycle, 0.2)),
        "g3": HELD_G3 + ((g3_cycle, 0.45),)})
    assert figures["fall_gate_parked"] == 1
    assert abs(figures["fall_park_ns"] - cycles_ns(41 - EN_CYCLE)) < 0.01


def test_fall_gate_that_never_parks(tmp_path):
    figures = run_burst(tmp_path, fall={"g3": HELD_G3})
    assert figures["fall_gate_parked"] == 0
    assert abs(figures["fall_park_ns"] - cycles_ns(RECORD - EN_CYCLE)) < 0.01


def test_fall_needs_cycles_before_the_edge(tmp_path):
    # en falls in cycle 9, late enough to pass as high over the first 10
    write_burst(tmp_path, fall={"ven": lambda times: 1.2 - enable_ramp(times + 10.8 * PERIOD)})
    result, _ = run_post("pa3_burst", tmp_path)
    assert_refused(result)
    assert "burst_fall.dat" in result.stderr and "whole cycles" in result.stderr


# g2 3 % high and g3 5 % low late in the run, then 6 % low and 2 % high
@pytest.mark.parametrize("g2, g3, answer", [(1.03, 0.95, 5.0), (0.94, 1.02, 6.0)])
def test_toggle_gate_departure(tmp_path, g2, g3, answer):
    figures = run_burst(tmp_path, toggle={"g2": HELD_G2 + ((36, g2 * G2_LEVEL),),
                                          "g3": HELD_G3 + ((36, g3 * G3_LEVEL),)})
    assert abs(figures["toggle_gate_dev_pct"] - answer) < 0.05
    assert "toggle_gate_ratio" not in figures


# g2 steps down five cycles before the dip, so its level is the mean of the
# ten cycles before en falls, 0.55 V, and not its last cycle's 0.50 V
def test_toggle_level_is_ten_cycles_before_the_dip(tmp_path):
    figures = run_burst(tmp_path, toggle={"g2": ((0, 0.60), (15, 0.50), (36, 0.55)),
                                          "g3": HELD_G3 + ((36, 1.01 * G3_LEVEL),)})
    assert abs(figures["toggle_gate_dev_pct"] - 1.0) < 0.05


# the worst forward bias and the worst bulk in different runs, in turn
@pytest.mark.parametrize("worst", range(len(measure.BURST_RUNS)))
def test_burst_isolation_worst_of_every_run(tmp_path, worst):
    runs = measure.BURST_RUNS
    bulk_worst = (worst + 1) % len(runs)
    records = {}
    for index, run in enumerate(runs):
        well = 1.0 if index == worst else 0.5 + 0.1 * index
        bulk = 1.4 if index == bulk_worst else 0.6 - 0.1 * index
        records[run] = {"vn2": lifted("vn2", well, cycle=3),
                        "vn1": lifted("vn1", bulk, cycle=5)}
    figures = run_burst(tmp_path, sequence=records["sequence"], fall=records["fall"],
                        toggle=records["toggle"], wake=records["wake"])
    for index, run in enumerate(runs):
        well = 1.0 if index == worst else 0.5 + 0.1 * index
        assert abs(figures[f"{run}_iso_forward_v"] - (well - 0.75)) < 1e-6, run
    assert abs(figures["iso_forward_v"] - 0.25) < 1e-6
    # n1 at 2.30 V over vgnd
    assert abs(figures["bulk_v"] - 2.10) < 1e-6


def test_floor_needs_the_middle_supply_at_zero(tmp_path):
    write_burst(tmp_path, sequence={"vmid": supply_ramp(0.672, [0, 48, 96, 154, 202])})
    result, _ = run_post("pa3_burst", tmp_path)
    assert_refused(result)
    assert "burst_sequence.dat" in result.stderr and "vmid reaches" in result.stderr


def test_floor_of_the_sequence(tmp_path):
    figures = run_burst(tmp_path)
    assert abs(figures["floor_dbm"] + 10.0) < 0.05
    assert abs(figures["floor_db"] - 20 * math.log10(0.95 / 0.1)) < 0.05


# -----------------------------------------------------------------------------
#  Start bench
# -----------------------------------------------------------------------------

def test_start_stress_and_isolation(tmp_path):
    burst_record(tmp_path / "start.dat", vn2=lifted("vn2", 1.0))
    result, figures = run_post("pa3_start", tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["iso_forward_v"] - 0.25) < 1e-6
    assert abs(figures["vbulk_v"] - 1.35) < 1e-6
    assert abs(figures["vnwell_v"] - 1.30) < 1e-6
    assert abs(figures["im1_peak_ma"] - 60.0) < 1e-6
    assert "vgs_middle_v" in figures and "vds_top_v" in figures


# -----------------------------------------------------------------------------
#  Refused inputs
# -----------------------------------------------------------------------------

BENCHES = {
    "pa3_drive":    (write_drive, "drive.dat", "in2"),
    "pa3_amlin":    (write_amlin, "amlin_50.dat", "vg3"),
    "pa3_quiet":    (write_quiet, "quiet.dat", "imid"),
    "pa3_function": (write_function, "function.dat", "vmid"),
    "pa3_park":     (write_park, "park_low_105.dat", "imid"),
    "pa3_burst":    (write_burst, "burst_toggle.dat", "vg2"),
    "pa3_start":    (lambda folder: burst_record(folder / "start.dat"), "start.dat", "vn2"),
}


@pytest.mark.parametrize("fault", ["missing_file", "missing_column", "garbled"])
@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_bad_record_refused(tmp_path, bench, fault):
    write, file_name, column = BENCHES[bench]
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
    assert file_name in result.stderr and reason in result.stderr


def test_drive_record_short_of_its_window_refused(tmp_path):
    write_drive(tmp_path)
    corrupt(tmp_path / "drive.dat", lambda lines: lines[:len(lines) * 130 // DRIVE_RECORD])
    result, _ = run_post("pa3_drive", tmp_path)
    assert_refused(result)
    assert "window needs" in result.stderr


# -----------------------------------------------------------------------------
#  Bias bench
# -----------------------------------------------------------------------------

BIAS3_STOP    = 30e-9
BIAS3_ENABLED = 2.05e-9           # half of the 1.2 V vdd on a 100 ps ramp from 2 ns


def write_bias3(folder, g2, g3, ven=None):
    rng = np.random.default_rng(29)
    steps = 10e-12 * rng.uniform(0.4, 1.6, size=4000)
    times = np.concatenate(([0.0], np.cumsum(steps)))
    times = np.concatenate((times[times < BIAS3_STOP], [BIAS3_STOP]))
    enable = np.interp(times, [2.0e-9, 2.1e-9], [0.0, 1.2]) if ven is None else ven(times)
    columns = {"ven": enable, "vg2": g2(times), "vg3": g3(times),
               "vrail": 1.2 + 0 * times, "vdd": 1.2 + 0 * times}
    write_dat(os.path.join(folder, "bias.dat"), "time", columns, times)


def rc_gate(level, delay, tau):
    def gate(times):
        start = BIAS3_ENABLED + delay
        return level * (1 - np.exp(-np.clip(times - start, 0, None) / tau))
    return gate


# Each gate reads its own delay plus tau times ln(100), in both orders, and
# its settled level.
@pytest.mark.parametrize("tau2, tau3", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_bias3_ready_of_each_gate(tmp_path, tau2, tau3):
    write_bias3(tmp_path, rc_gate(0.78, 1e-9, tau2), rc_gate(1.07, 0.5e-9, tau3))
    result, figures = run_post("pa3_bias", tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["g2_ready_ns"] - (1.0 + tau2 * 1e9 * math.log(100))) < 0.02
    assert abs(figures["g3_ready_ns"] - (0.5 + tau3 * 1e9 * math.log(100))) < 0.02
    assert abs(figures["g2_v"] - 0.78) < 1e-4
    assert abs(figures["g3_v"] - 1.07) < 1e-4


# A gate still moving at the end reads the rest of the record.
def test_bias3_gate_still_moving(tmp_path):
    write_bias3(tmp_path, lambda times: 0.8 * times / BIAS3_STOP, rc_gate(1.07, 0.5e-9, 1e-9))
    result, figures = run_post("pa3_bias", tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["g2_ready_ns"] - (BIAS3_STOP - BIAS3_ENABLED) * 1e9) < 1e-3


@pytest.mark.parametrize("fault, reason", [
    ("missing_file",   "file not found"),
    ("missing_column", "missing columns: vg3"),
    ("garbled",        "vg2 is not a number (0.7x1)"),
    ("falling_en",     "never rises"),
    ("late_en",        "last 2 ns"),
])
def test_bias3_bad_record_refused(tmp_path, fault, reason):
    ven = None
    if fault == "falling_en":
        ven = lambda times: np.interp(times, [2.0e-9, 2.1e-9], [1.2, 0.0])
    elif fault == "late_en":
        ven = lambda times: np.interp(times, [29.0e-9, 29.1e-9], [0.0, 1.2])
    write_bias3(tmp_path, rc_gate(0.78, 1e-9, 1e-9), rc_gate(1.07, 0.5e-9, 1e-9), ven=ven)
    path = tmp_path / "bias.dat"
    if fault == "missing_file":
        path.unlink()
    elif fault == "missing_column":
        corrupt(path, drop_column("vg3"))
    elif fault == "garbled":
        corrupt(path, replace_field(1200, 2, "0.7x1"))
    result, _ = run_post("pa3_bias", tmp_path)
    assert_refused(result)
    assert "bias.dat" in result.stderr and reason in result.stderr
