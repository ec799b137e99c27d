# =============================================================================
#  plots.py : datasheet plots from a sign-off run
# =============================================================================

import glob
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

# -----------------------------------------------------------------------------
#  Inputs
# -----------------------------------------------------------------------------

DEFAULT_RUN    = os.path.join("build", "signoff", "pa")
OUTPUT         = os.path.join(ROOT, "doc")
TYPICAL        = "tt"
NOMINAL        = "tt_vbot_0.32_vtop_0.64"
SWEEP_FILE     = "model_sweep.csv"
POINTS_FILE    = "transistor_points.csv"
CURVE_COLUMNS  = "percent pout_dbm de_pct rel_db phase_deg ibot_ma itop_ma".split()
SWEEP_PERCENT  = 10.0 + 2.5 * np.arange(37)
POINTS_PERCENT = np.array([25.0, 50.0, 75.0, 100.0])
WAVE_COLUMNS   = "vgbot vmid vdtop vgtop vgnd".split()
WAVE_CYCLES    = 2
BURST          = "tt_vbot_0.336_vtop_0.672"
BURST_COLUMNS  = "vsrc ven vout vmid vdtop vgtop vdd".split()
EDGE_RUNS      = (("fall", False), ("wake", True))
EDGE_SPAN_NS   = (-5.0, 35.0)

# -----------------------------------------------------------------------------
#  Figure format
# -----------------------------------------------------------------------------

SIZE_IN         = (6.0, 4.0)
DPI             = 100
FOOTNOTE_PT     = 7
MODEL_NOTE      = "Lines: Verilog-A model. Markers: transistors with the extracted core."
TRANSISTOR_NOTE = "Transistors with the extracted core."


class PlotError(Exception):
    pass


# -----------------------------------------------------------------------------
#  Reading
# -----------------------------------------------------------------------------

def read_curve(path, percents):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: file not found")
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = [line.strip() for line in handle.read().splitlines()]
    lines = [(number, line) for number, line in enumerate(lines, 1) if line]
    if not lines:
        raise PlotError(f"{path}: empty file")

    names = [name.strip() for name in lines[0][1].split(",")]
    if names != CURVE_COLUMNS:
        raise PlotError(f"{path}: columns are '{','.join(names)}', "
                        f"expected '{','.join(CURVE_COLUMNS)}'")

    rows = []
    for number, line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(names):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        values = []
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise PlotError(f"{path}:{number}: {name} is not a number ({field.strip()})") from None
            if not math.isfinite(value):
                raise PlotError(f"{path}:{number}: {name} is {field.strip()}")
            values.append(value)
        rows.append(values)

    # a sweep cut short must not pass for a finished one
    data = np.array(rows, dtype=float).reshape(-1, len(names))
    if len(data) != len(percents):
        raise PlotError(f"{path}: {len(data)} percent points, expected {len(percents)}")
    wrong = np.flatnonzero(np.abs(data[:, 0] - percents) > 1e-6)
    if len(wrong):
        raise PlotError(f"{path}: point {wrong[0] + 1} is at {data[wrong[0], 0]:g} %, "
                        f"expected {percents[wrong[0]]:g} %")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_model(run):
    folder = os.path.join(run, "spec", "model")
    typical = os.path.join(folder, TYPICAL)
    if not os.path.isdir(typical):
        raise PlotError(f"{typical}: folder not found")
    model = {"sweep": read_curve(os.path.join(typical, SWEEP_FILE), SWEEP_PERCENT),
             "points": read_curve(os.path.join(typical, POINTS_FILE), POINTS_PERCENT),
             "corners": {}}
    for corner in sorted(glob.glob(os.path.join(folder, "*", ""))):
        name = os.path.basename(os.path.dirname(corner))
        if name != TYPICAL:
            model["corners"][name] = read_curve(os.path.join(corner, SWEEP_FILE),
                                                SWEEP_PERCENT)
    return model


def read_waves(run):
    path = os.path.join(run, "spec", "drive", NOMINAL, "drive.dat")
    table = measure.read_table(path, "time", WAVE_COLUMNS)

    # The plot ends where the measured window ends, so a record cut short is refused.
    last = measure.DRIVE_CYCLES[1]
    window = measure.CycleWindow(table, last - WAVE_CYCLES, last)
    ground = table["vgnd"]
    waves = {}
    for name in ("vmid", "vdtop", "vgbot", "vgtop"):
        times, samples = window.piece(table[name] - ground)
        waves[name] = (times - window.start, samples)
    return waves


def enable_edge(table, rising):
    level = 0.5 * float(np.mean(table["vdd"]))
    ven = table["ven"]
    if rising:
        found = np.nonzero((ven[:-1] < level) & (ven[1:] >= level))[0]
    else:
        found = np.nonzero((ven[:-1] > level) & (ven[1:] <= level))[0]
    if found.size == 0:
        raise PlotError(f"{table.path}: en never {'rises' if rising else 'falls'} "
                        f"through {level:.3g} V")
    k = int(found[0])
    return measure.crossing(table.scale[k], table.scale[k + 1], ven[k], ven[k + 1], level)


def read_burst(run):
    folder = os.path.join(run, "spec", "burst", BURST)
    edges = {}
    for name, rising in EDGE_RUNS:
        table = measure.read_table(os.path.join(folder, f"burst_{name}.dat"), "time",
                                   BURST_COLUMNS)
        time = (table.scale - enable_edge(table, rising)) * 1e9
        if time[0] > EDGE_SPAN_NS[0] or time[-1] < EDGE_SPAN_NS[1]:
            raise PlotError(f"{table.path}: record runs {time[0]:.3g} to {time[-1]:.3g} ns "
                            f"about the en edge, the plot needs {EDGE_SPAN_NS[0]:g} to "
                            f"{EDGE_SPAN_NS[1]:g} ns")
        shown = (time >= EDGE_SPAN_NS[0]) & (time <= EDGE_SPAN_NS[1])
        edges[name] = {column: table[column][shown] for column in BURST_COLUMNS}
        edges[name]["time"] = time[shown]
    return edges


def describe(run):
    name = os.path.basename(os.path.normpath(run))
    if os.path.isfile(os.path.join(ROOT, "signoff", f"{name}.toml")):
        return f"signoff run signoff/{name}.toml"
    return f"sign-off results in {run}"


# -----------------------------------------------------------------------------
#  Drawing
# -----------------------------------------------------------------------------

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_IN, sharex=True, squeeze=False)
    return figure, [row[0] for row in axes]


def finish(figure, footnote, name):
    figure.text(0.01, 0.01, footnote, fontsize=FOOTNOTE_PT, ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    path = os.path.join(OUTPUT, name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots.py: {os.path.relpath(path, ROOT)}, {os.path.getsize(path)} bytes")


def draw_pout_de(model, source):
    sweep, points = model["sweep"], model["points"]
    figure, (power,) = new_figure()
    efficiency = power.twinx()

    power.plot(sweep["percent"], sweep["pout_dbm"], color="C0", label="Pout, model")
    power.plot(points["percent"], points["pout_dbm"], "o", color="C0",
               label="Pout, transistors")
    efficiency.plot(sweep["percent"], sweep["de_pct"], color="C1", label="DE, model")
    efficiency.plot(points["percent"], points["de_pct"], "s", color="C1",
                    label="DE, transistors")

    power.set_xlabel("Drain supply scale (%)")
    power.set_ylabel("Output power (dBm)", color="C0")
    efficiency.set_ylabel("Drain efficiency (%)", color="C1")
    power.set_xlim(0, 105)
    power.grid(True, linewidth=0.4)
    handles = power.get_legend_handles_labels()
    others = efficiency.get_legend_handles_labels()
    power.legend(handles[0] + others[0], handles[1] + others[1], fontsize=8,
                 loc="lower right")
    power.set_title("Output power and drain efficiency against supply, tt")
    finish(figure, f"{source}, model bench at tt.\n{MODEL_NOTE}", "pout_de.png")


def draw_phase(model, source):
    sweep, points = model["sweep"], model["points"]
    figure, (axis,) = new_figure()

    for index, (corner, curve) in enumerate(model["corners"].items()):
        axis.plot(curve["percent"], curve["phase_deg"], linewidth=0.8,
                  color=f"C{index + 1}", label=f"model, {corner}")
    axis.plot(sweep["percent"], sweep["phase_deg"], linewidth=1.8, color="C0",
              label="model, tt")
    axis.plot(points["percent"], points["phase_deg"], "o", color="C0",
              label="transistors, tt")

    axis.set_xlabel("Drain supply scale (%)")
    axis.set_ylabel("Output phase against 100 % (deg)")
    axis.set_xlim(0, 105)
    axis.grid(True, linewidth=0.4)
    axis.legend(fontsize=8)
    axis.set_title("Output phase against supply")
    corners = ", ".join([TYPICAL] + list(model["corners"]))
    finish(figure, f"{source}, model bench at {corners}.\n{MODEL_NOTE}", "phase.png")


def draw_waves(waves, source):
    figure, (drains, gates) = new_figure(rows=2)

    for axis, names, labels in ((drains, ("vmid", "vdtop"), ("mid (M1 drain)", "dtop (M2 drain)")),
                                (gates, ("vgbot", "vgtop"), ("gbot (M1 gate)", "gtop (M2 gate)"))):
        for name, label in zip(names, labels):
            times, samples = waves[name]
            axis.plot(times * 1e9, samples, label=label)
        # headroom above the traces keeps the legend clear of them
        bottom, top = axis.get_ylim()
        axis.set_ylim(bottom, top + 0.3 * (top - bottom))
        axis.grid(True, linewidth=0.4)
        axis.legend(fontsize=8, loc="upper right", ncol=2)

    drains.set_ylabel("Drains (V)")
    gates.set_ylabel("Gates (V)")
    gates.set_xlabel("Time in the last two carrier cycles (ns)")
    drains.set_title("Drain and gate waveforms at tt, vbot 0.32 V, vtop 0.64 V")
    finish(figure, f"{source}, drive bench at {NOMINAL}.\n"
           f"{TRANSISTOR_NOTE} Node voltages against the core's ground (vgnd).",
           "waveforms.png")


def draw_burst(burst, source):
    figure, axes = plt.subplots(3, 2, figsize=(6.0, 5.0), sharex=True, sharey="row")
    # the carrier is drawn faint and first, so that en stays visible over it
    traces = (
        (("vsrc", "carrier source", 0.3), ("ven", "en", 1.0)),
        (("vout", "out", 1.0),),
        (("m2_vds", "M2 drain to source", 1.0), ("vgtop", "gtop", 1.0)),
    )
    labels = ("Control (V)", "Output (V)", "Top switch (V)")
    titles = {"fall": "en falls", "wake": "en rises from park"}

    for column, (name, _) in enumerate(EDGE_RUNS):
        run = dict(burst[name], m2_vds=burst[name]["vdtop"] - burst[name]["vmid"])
        for row, (group, label) in enumerate(zip(traces, labels)):
            axis = axes[row][column]
            for trace, legend, alpha in group:
                axis.plot(run["time"], run[trace], linewidth=0.6, alpha=alpha, label=legend)
            axis.tick_params(labelsize=7)
            axis.grid(True, linewidth=0.4)
            if column == 0:
                axis.set_ylabel(label, fontsize=8)
            else:
                axis.legend(fontsize=6, loc="upper right")
        axes[0][column].set_title(titles[name], fontsize=9)
        axes[-1][column].set_xlabel("Time from the en edge (ns)", fontsize=8)

    figure.suptitle("en edges with the carrier running, tt, drain supplies at 105 %",
                    fontsize=9)
    finish(figure, f"{source}, burst bench at {BURST}, runs fall and wake.\n"
           f"{TRANSISTOR_NOTE}", "burst.png")


# -----------------------------------------------------------------------------
#  Main
# -----------------------------------------------------------------------------

def main(arguments):
    if len(arguments) > 1:
        print("usage: plots.py [sign-off run folder]", file=sys.stderr)
        return 1
    run = arguments[0] if arguments else os.path.join(ROOT, DEFAULT_RUN)
    if not os.path.isdir(run):
        print(f"plots.py: {run}: folder not found", file=sys.stderr)
        return 1
    source = describe(run)

    # every input is read before the first plot is drawn
    try:
        model = read_model(run)
        waves = read_waves(run)
        burst = read_burst(run)
    except (PlotError, measure.MeasureError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1

    draw_pout_de(model, source)
    draw_phase(model, source)
    draw_waves(waves, source)
    draw_burst(burst, source)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
