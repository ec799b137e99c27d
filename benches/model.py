# =============================================================================
#  model.py : switch model against the transistors, command bench
# =============================================================================

import csv
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import characterise  # noqa: E402
import measure       # noqa: E402

# -----------------------------------------------------------------------------
#  Sweeps
# -----------------------------------------------------------------------------

AMLIN_PERCENT = (25.0, 50.0, 75.0, 100.0)
FINE_PERCENT  = tuple(10.0 + 2.5 * step for step in range(37))    # 10 to 100 %
LINE_FROM     = 25.0
LINE10_FROM   = 10.0
FULL          = 100.0
CSV_COLUMNS   = ("percent", "pout_dbm", "de_pct", "rel_db", "phase_deg", "ibot_ma", "itop_ma")
POINT_COLUMNS = ("vsrc", "vout", "ibot", "itop", "vbot", "vtop")


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
#  Figures
# -----------------------------------------------------------------------------

def label(percent):
    return f"{percent:g}"


def point(path, percent):
    """Output amplitude and phase, power, efficiency and supply currents of
    one supply point."""
    table = measure.read_table(path, "time", POINT_COLUMNS)
    window = measure.CycleWindow(table, *measure.SETTLED_CYCLES)
    output = window.fundamental(table["vout"])
    source = window.fundamental(table["vsrc"])
    if abs(output) == 0 or abs(source) == 0:
        raise BenchError(f"{path}: vout or vsrc has no fundamental")
    pout = measure.load_power(output)
    pdrain = (window.mean(table["vbot"] * table["ibot"])
              + window.mean(table["vtop"] * table["itop"]))
    if pdrain <= 0:
        raise BenchError(f"{path}: drain supplies deliver {pdrain * 1e3:.6g} mW")
    return {"percent": percent,
            "amplitude": abs(output),
            "phase": measure.phase_deg(output / source),
            "pout_dbm": measure.dbm(pout),
            "de_pct": 100.0 * pout / pdrain,
            "ibot_ma": window.mean(table["ibot"]) * 1e3,
            "itop_ma": window.mean(table["itop"]) * 1e3}


def wrapped(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def relative(points):
    """Level and phase of each point against the full-supply point."""
    full = [entry for entry in points if entry["percent"] == FULL]
    if len(full) != 1:
        raise BenchError("the points hold no single full-supply point")
    reference = full[0]
    rows = []
    for entry in points:
        scale = entry["percent"] / FULL
        rows.append(dict(entry,
                         rel_db=20.0 * math.log10(entry["amplitude"] / scale
                                                  / reference["amplitude"]),
                         phase_deg=wrapped(entry["phase"] - reference["phase"])))
    return rows


def line_error(points, start):
    """Half the spread of 20 log10(A/s) over the points from start to full."""
    levels = [20.0 * math.log10(entry["amplitude"] / (entry["percent"] / FULL))
              for entry in points if entry["percent"] >= start - 1e-9]
    if len(levels) < 2:
        raise BenchError(f"fewer than two points from {start:g} %")
    return (max(levels) - min(levels)) / 2.0


def phase_movement(points, start):
    phases = [entry["phase"] for entry in points if entry["percent"] >= start - 1e-9]
    if len(phases) < 2:
        raise BenchError(f"fewer than two points from {start:g} %")
    return measure.circular_spread(phases)


def psat_error(model, transistors):
    """Absolute and signed dB error of the model's full-supply output power."""
    signed = model["pout_dbm"] - transistors["pout_dbm"]
    return abs(signed), signed


def agreement(model, transistors):
    """Worst level error (dB) and worst phase error (deg, against each side's
    own full-supply phase) of the model at the transistors' points."""
    by_percent = {entry["percent"]: entry for entry in relative(model)}
    figures = {}
    worst_db, worst_deg = 0.0, 0.0
    for entry in relative(transistors):
        if entry["percent"] not in by_percent:
            raise BenchError(f"the model has no point at {entry['percent']:g} %")
        twin = by_percent[entry["percent"]]
        error_db = 20.0 * math.log10(twin["amplitude"] / entry["amplitude"])
        error_deg = wrapped(twin["phase_deg"] - entry["phase_deg"])
        figures[f"err_db_{label(entry['percent'])}"] = error_db
        figures[f"err_deg_{label(entry['percent'])}"] = error_deg
        worst_db = max(worst_db, abs(error_db))
        worst_deg = max(worst_deg, abs(error_deg))
    figures["amlin_err_db"] = worst_db
    figures["amlin_err_deg"] = worst_deg
    return figures


def write_csv(path, points):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CSV_COLUMNS)
        for entry in relative(points):
            writer.writerow([f"{entry[name]:.6g}" for name in CSV_COLUMNS])


# -----------------------------------------------------------------------------
#  Decks
# -----------------------------------------------------------------------------

def amplifier_deck(title, includes, prefix, percents):
    """pa_top at the corner's supplies scaled by each percent, 50 ohm load."""
    lines = [title]
    lines += [f".include {path}" for path in includes]
    lines += [
        f".include {os.path.join(ROOT, 'pa', 'pa_top.spice')}",
        ".param period = 416.6667p",
        ".param scale  = 1",
        "ven     en_s   0       pwl(0 0 100p {vdd})",
        "ren     en_s   en      1k",
        "vsrc    src    0       pulse(0 1.2 0 30p 30p {period/2 - 30p} {period})",
        "rsrc    src    in      50",
        ".ic v(xpa.xpre.term) = 0.6 v(xpa.xpre.enf) = {vdd}",
        "vddsrc  vdd_s  0       {vdd}",
        "rdd     vdd_s  vdd_b   0.1",
        "ldd     vdd_b  vdd12   1n",
        "vbotsrc vbot_s 0       {vbot*scale}",
        "rbot    vbot_s vbot_b  0.1",
        "lbot    vbot_b vbot    1n",
        "vtopsrc vtop_s 0       {vtop*scale}",
        "rtop    vtop_s vtop_b  0.1",
        "ltop    vtop_b vtop    1n",
        "xpa     in     en      out     vdd12   vbot   vtop   0   pa_top",
        "rload   out    0       50",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "foreach percent " + " ".join(label(percent) for percent in percents),
        "  let fraction = $percent/100",
        "  alterparam scale = $&fraction",
        "  reset",
        "  tran 1p 16.66667n 0 2p",
        "  let vsrc = v(src)",
        "  let vout = v(out)",
        "  let ibot = -i(vbotsrc)",
        "  let itop = -i(vtopsrc)",
        "  let vbot = v(vbot_s)",
        "  let vtop = v(vtop_s)",
        f"  wrdata {prefix}_{{$percent}}.dat vsrc vout ibot itop vbot vtop",
        "end",
        ".endc",
        ".end",
        ""]
    return "\n".join(lines)


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def run_points(folder, name, deck, prefix, percents):
    characterise.run_deck(folder, name, deck)
    return [point(os.path.join(folder, f"{prefix}_{label(percent)}.dat"), percent)
            for percent in percents]


def simulate(folder, header, netlist, vdd, transistor_percents, model_percents):
    parameters = characterise.characterise(folder, header, netlist, vdd)
    card = os.path.join(folder, "model_card.spice")
    with open(card, "w") as handle:
        handle.write(characterise.model_card(parameters))
    with open(netlist) as handle:
        cells = characterise.without_subckt(handle.read(), "pa_core")
    model_cells = os.path.join(folder, "model_cells.spice")
    with open(model_cells, "w") as handle:
        handle.write(cells)

    transistors = run_points(
        folder, "transistors",
        amplifier_deck("amplifier on transistors", [header, netlist], "transistor",
                       transistor_percents),
        "transistor", transistor_percents)
    model = run_points(
        folder, "model",
        amplifier_deck("amplifier on the switch model",
                       [header, model_cells, card,
                        os.path.join(ROOT, "model", "pa_core_model.spice")],
                       "model", model_percents),
        "model", model_percents)
    return parameters, transistors, model


def parameter_figures(parameters):
    figures = {}
    for device in ("m1", "m2"):
        values = parameters[device]
        figures[f"{device}_ron_ohm"] = values["ron"]
        figures[f"{device}_vth_v"] = values["vth"]
        figures[f"{device}_alpha"] = values["alpha"]
        figures[f"{device}_cconst_ff"] = values["cconst"] * 1e15
        figures[f"{device}_cj0_ff"] = values["cj0"] * 1e15
        figures[f"{device}_phi_v"] = values["phi"]
        figures[f"{device}_mj"] = values["mj"]
    figures["m2_kbody"] = parameters["m2"]["kbody"]
    return figures


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in ("psat", "sweep"):
        print("usage: model.py psat|sweep", file=sys.stderr)
        return 2
    try:
        folder = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))

        if arguments[0] == "psat":
            parameters, transistors, model = simulate(folder, header, netlist, vdd,
                                                      (FULL,), (FULL,))
            error, signed = psat_error(model[0], transistors[0])
            figures = {"psat_err_db": error, "psat_signed_db": signed,
                       "pout_model_dbm": model[0]["pout_dbm"],
                       "pout_transistor_dbm": transistors[0]["pout_dbm"]}
        else:
            parameters, transistors, model = simulate(folder, header, netlist, vdd,
                                                      AMLIN_PERCENT, FINE_PERCENT)
            figures = {"line_err_db": line_error(model, LINE_FROM),
                       "phase_deg": phase_movement(model, LINE_FROM),
                       "line10_err_db": line_error(model, LINE10_FROM)}
            figures.update(agreement(model, transistors))
            write_csv(os.path.join(folder, "model_sweep.csv"), model)
            write_csv(os.path.join(folder, "transistor_points.csv"), transistors)
        figures.update(parameter_figures(parameters))
    except (BenchError, characterise.CharacteriseError, measure.MeasureError,
            ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    broken = [name for name, value in figures.items() if not math.isfinite(value)]
    if broken:
        print(f"model.py: no finite value for {' '.join(broken)}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
