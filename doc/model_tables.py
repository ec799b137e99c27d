# =============================================================================
#  model_tables.py : datasheet tables of the switch model
# =============================================================================

import csv
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEFAULT_RUN = os.path.join("build", "signoff", "pa")
OUTPUT = os.path.join(ROOT, "doc", "model.rst")
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold", "slow_hot_bcs")
SWEEP_ROWS = tuple(float(percent) for percent in range(10, 101, 10))

# parameter, device, scale, unit
PARAMETERS = (
    ("ron",    "m1", 1.0,   "ohm"), ("vth",  "m1", 1.0, "V"), ("vsub", "m1", 1e3, "mV"),
    ("alpha",  "m1", 1.0,   ""),    ("vcrit", "m1", 1.0, "V"), ("lambda", "m1", 1.0, "1/V"),
    ("cj0",    "m1", 1e15,  "fF"),  ("phi",  "m1", 1.0, "V"), ("mj",   "m1", 1.0, ""),
    ("covd",   "m1", 1e15,  "fF"),  ("cch",  "m1", 1e15, "fF"),
    ("ron",    "m2", 1.0,   "ohm"), ("vth",  "m2", 1.0, "V"), ("kbody", "m2", 1.0, ""),
    ("vsub",   "m2", 1e3,   "mV"),  ("alpha", "m2", 1.0, ""), ("vcrit", "m2", 1.0, "V"),
    ("lambda", "m2", 1.0,   "1/V"), ("cj0",  "m2", 1e15, "fF"), ("phi", "m2", 1.0, "V"),
    ("mj",     "m2", 1.0,   ""),    ("covs", "m2", 1e15, "fF"), ("covd", "m2", 1e15, "fF"),
    ("cch",    "m2", 1e15,  "fF"),
)
CORE_PARAMETERS = (("model_cmid", "mid to ground", 1e15, "fF"),
                   ("model_cdtop", "dtop to ground", 1e15, "fF"),
                   ("model_cmutual", "mid to dtop", 1e15, "fF"),
                   ("model_cdrv", "drv to ground", 1e15, "fF"),
                   ("model_cgtop", "gtop to ground", 1e15, "fF"))
AGREEMENT = ("err_db_25", "err_db_50", "err_db_75", "err_db_100",
             "err_deg_25", "err_deg_50", "err_deg_75")


class TableError(Exception):
    pass


# -----------------------------------------------------------------------------
#  Inputs
# -----------------------------------------------------------------------------

def read_text(path):
    if not os.path.isfile(path):
        raise TableError(f"{path}: file not found")
    with open(path) as handle:
        return handle.read()


def printed(path, names):
    """Figures printed as 'name = number' in a bench's log."""
    figures = {}
    for line in read_text(path).splitlines():
        match = re.fullmatch(r"\s*([a-z0-9_]+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TableError(f"{path}: '{line.strip()}' holds no number") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise TableError(f"{path}: no figure {' '.join(missing)}")
    if not all(math.isfinite(figures[name]) for name in names):
        raise TableError(f"{path}: a figure is not finite")
    return figures


def model_card(path):
    """Parameters of each .model line and each .param of the card."""
    cards, params = {}, {}
    for line in read_text(path).splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == ".model":
            device = fields[1].replace("pa_", "")
            values = {}
            for field in fields[3:]:
                key, _, value = field.partition("=")
                values[key] = float(value)
            cards[device] = values
        elif fields[0] == ".param":
            params[fields[1]] = float(fields[3])
    for _, device, _, _ in PARAMETERS:
        if device not in cards:
            raise TableError(f"{path}: no .model for {device}")
    for key, device, _, _ in PARAMETERS:
        if key not in cards[device]:
            raise TableError(f"{path}: {device} has no {key}")
    for key, _, _, _ in CORE_PARAMETERS:
        if key not in params:
            raise TableError(f"{path}: no .param {key}")
    return cards, params


def sweep(path):
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        for row in reader:
            try:
                rows[float(row["percent"])] = {key: float(value) for key, value in row.items()}
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{path}: garbled row {row}") from None
    missing = [percent for percent in SWEEP_ROWS if percent not in rows]
    if missing:
        raise TableError(f"{path}: no point at {missing[0]:g} %")
    return rows


# -----------------------------------------------------------------------------
#  Tables
# -----------------------------------------------------------------------------

def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def number(value, digits=3):
    return f"{value:.{digits}g}"


def build(run):
    spec = os.path.join(run, "spec")
    cards, psat, sweeps, core = {}, {}, {}, {}
    for corner in CORNERS:
        folder = os.path.join(spec, "model", corner)
        cards[corner], core[corner] = model_card(os.path.join(folder, "model_card.spice"))
        sweeps[corner] = printed(os.path.join(folder, "command.log"),
                                 AGREEMENT + ("line_err_db", "phase_deg", "line10_err_db",
                                              "amlin_err_db", "amlin_err_deg"))
        psat[corner] = printed(os.path.join(spec, "model_psat", corner, "command.log"),
                               ("psat_err_db", "psat_signed_db", "pout_model_dbm",
                                "pout_transistor_dbm"))
    currents = sweep(os.path.join(spec, "model", "tt", "model_sweep.csv"))

    text = [f".. Generated by doc/model_tables.py from {os.path.relpath(run, ROOT)}"
            " (signoff run signoff/pa.toml). Do not edit by hand.", ""]

    text.append("The parameters below were characterised from the extracted core at each "
                "corner by the model bench.\n")
    rows = []
    for key, device, scale, unit in PARAMETERS:
        rows.append([f"{device.upper()} {key}" + (f" ({unit})" if unit else "")]
                    + [number(cards[corner][device][key] * scale, 4) for corner in CORNERS])
    for key, name, scale, unit in CORE_PARAMETERS:
        rows.append([f"{name} ({unit})"]
                    + [number(core[corner][key] * scale, 4) for corner in CORNERS])
    text.append(list_table(["Parameter"] + list(CORNERS), rows, [28, 14, 14, 14, 14, 16]))

    text.append("The saturated output power of the model and the transistors at each "
                "corner's drain supplies is listed below (model_psat bench). The signed "
                "error is the model's power less the transistors'.\n")
    rows = [[corner, number(psat[corner]["pout_transistor_dbm"], 4),
             number(psat[corner]["pout_model_dbm"], 4),
             f"{psat[corner]['psat_signed_db']:+.3f}", f"{psat[corner]['psat_err_db']:.3f}"]
            for corner in CORNERS]
    text.append(list_table(["Corner", "Transistors (dBm)", "Model (dBm)", "Signed error (dB)",
                            "psat_err_db (dB)"], rows, [18, 18, 16, 20, 18]))

    text.append("The model's error against transistor runs at the four amlin points is "
                "listed below (model bench). Level errors are in dB, and phase errors in "
                "degrees are taken against each side's full-supply phase, so the 100 % "
                "point has none.\n")
    rows = [[corner] + [f"{sweeps[corner][name]:+.3f}" for name in AGREEMENT]
            for corner in CORNERS]
    text.append(list_table(["Corner", "25 % dB", "50 % dB", "75 % dB", "100 % dB",
                            "25 % deg", "50 % deg", "75 % deg"], rows,
                           [16, 12, 12, 12, 12, 12, 12, 12]))

    text.append("The model's own sweep figures at each corner are listed below (model "
                "bench, 2.5 % steps).\n")
    rows = [[corner, f"{sweeps[corner]['line_err_db']:.3f}",
             f"{sweeps[corner]['phase_deg']:.2f}", f"{sweeps[corner]['line10_err_db']:.3f}"]
            for corner in CORNERS]
    text.append(list_table(["Corner", "Line 25 to 100 % (dB)", "Phase 25 to 100 % (deg)",
                            "Line 10 to 100 % (dB)"], rows, [18, 24, 24, 24]))

    text.append("The output and the mean drain supply currents over the sweep at tt are "
                "listed below (model bench). A negative vbot current flows into the vbot "
                "supply.\n")
    rows = [[f"{percent:g}", f"{currents[percent]['pout_dbm']:.2f}",
             f"{currents[percent]['de_pct']:.1f}", f"{currents[percent]['ibot_ma']:.2f}",
             f"{currents[percent]['itop_ma']:.2f}"] for percent in SWEEP_ROWS]
    text.append(list_table(["Supply scale (%)", "Output (dBm)", "Drain efficiency (%)",
                            "vbot (mA)", "vtop (mA)"], rows, [18, 16, 20, 14, 14]))
    return "\n".join(text)


def main(arguments):
    if len(arguments) > 1:
        print("usage: model_tables.py [RUN_FOLDER]", file=sys.stderr)
        return 2
    run = os.path.abspath(arguments[0] if arguments else os.path.join(ROOT, DEFAULT_RUN))
    try:
        text = build(run)
    except (TableError, OSError) as error:
        print(f"model_tables.py: {error}", file=sys.stderr)
        return 1
    with open(OUTPUT, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
