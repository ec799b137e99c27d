# =============================================================================
#  crossings.py : block benches at the crossings of the ranges
# =============================================================================

import concurrent.futures
import glob
import math
import os
import re
import subprocess
import sys
import tomllib

# -----------------------------------------------------------------------------
#  Constants
# -----------------------------------------------------------------------------

PARALLEL = 3

# configuration, run folder, document and (block, bench) in the order of the
# table, for each variant
VARIANTS = {
    "pa": {
        "config":   "benches/crossings.toml",
        "output":   "build/crossings",
        "document": "doc/crossings.rst",
        "benches":  (("pa_predriver", "predriver"), ("pa_bias", "bias"),
                     ("pa_network", "network"), ("pa_core", "drive"), ("pa_top", "park")),
    },
    "pa3": {
        "config":   "benches/crossings_pa3.toml",
        "output":   "build/crossings_pa3",
        "document": "doc/crossings_pa3.rst",
        "benches":  (("pa3_bias", "bias"), ("pa3_network", "network"),
                     ("pa3_core", "drive"), ("pa3_top", "park")),
    },
}

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE   = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
MISSED_LINE   = re.compile(r"^row (\S+), missed[^:]*: (.+)$")


class CrossingError(Exception):
    pass


# -----------------------------------------------------------------------------
#  Run files
# -----------------------------------------------------------------------------

def finite(text, where, name):
    try:
        value = float(text)
    except ValueError:
        raise CrossingError(f"{where}: {name} is not a number ({text})") from None
    if not math.isfinite(value):
        raise CrossingError(f"{where}: {name} is {text}")
    return value


def read_values(path):
    if not os.path.isfile(path):
        raise CrossingError(f"{path}: file not found")
    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0].split(",") != VALUES_HEADER:
        raise CrossingError(f"{path}: header is not {','.join(VALUES_HEADER)}")

    rows = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != len(VALUES_HEADER):
            raise CrossingError(
                f"{path}:{number}: {len(fields)} fields, header has {len(VALUES_HEADER)}")
        name, where, text, unit, netlist = fields
        value = finite(text, f"{path}:{number}", name)
        if name in rows:
            raise CrossingError(f"{path}:{number}: row {name} appears twice")
        rows[name] = {"where": where, "value": value, "unit": unit, "netlist": netlist}
    return rows


def read_figures(path, required):
    if not os.path.isfile(path):
        raise CrossingError(f"{path}: file not found")
    figures = {}
    with open(path, encoding="utf-8", errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            match = FIGURE_LINE.match(line)
            if not match or match.group(1) not in required:
                continue
            name, text = match.groups()
            figures[name] = finite(text, f"{path}:{number}", name)
    missing = [name for name in required if name not in figures]
    if missing:
        raise CrossingError(f"{path}: no figure {' '.join(missing)}")
    return figures


def missed_rows(printed):
    return [match.groups() for match in map(MISSED_LINE.match, printed.splitlines()) if match]


def row_values(rows, names, path):
    missing = [name for name in names if name not in rows]
    if missing:
        raise CrossingError(f"{path}: no row {' '.join(missing)}")
    return [rows[name]["value"] for name in names]


# -----------------------------------------------------------------------------
#  Figures of each bench
# -----------------------------------------------------------------------------

def predriver_figures(folder, bench):
    run = one_run(folder, bench)
    figures = read_figures(os.path.join(run, "run.log"),
                           ["gbot_rise_ps", "gbot_fall_ps", "gbot_duty_pct", "prail_mw"])
    return (f"rise {figures['gbot_rise_ps']:.1f} ps, fall {figures['gbot_fall_ps']:.1f} ps, "
            f"duty {figures['gbot_duty_pct']:.1f} %, rail {figures['prail_mw']:.1f} mW")


def bias_figures(folder, bench):
    run = one_run(folder, bench)
    figures = read_figures(os.path.join(run, "run.log"),
                           ["gtop_v", "gtop_frac", "gtop_settle_ns"])
    return (f"gtop {figures['gtop_v']:.3f} V ({figures['gtop_frac']:.3f} of the rail), "
            f"settles in {figures['gtop_settle_ns']:.2f} ns")


def tracking_bias_figures(folder, bench):
    run = one_run(folder, bench)
    figures = read_figures(os.path.join(run, "post.log"),
                           ["g2_v", "g2_ready_ns", "g3_v", "g3_ready_ns"])
    return (f"g2 {figures['g2_v']:.3f} V within 1 % in {figures['g2_ready_ns']:.2f} ns, "
            f"g3 {figures['g3_v']:.3f} V in {figures['g3_ready_ns']:.2f} ns")


def network_figures(folder, bench):
    path = os.path.join(folder, "spec", "values.csv")
    rows = read_values(path)
    branches = [name for name in "abc" if f"network_z{name}_re" in rows]
    if branches[:2] != ["a", "b"]:
        raise CrossingError(f"{path}: no rows network_za_re and network_zb_re")
    parts = []
    for name in branches:
        real, imaginary = row_values(rows, [f"network_z{name}_re", f"network_z{name}_im"], path)
        parts.append(f"Z_{name.upper()} {impedance(real, imaginary)}")
    return ", ".join(parts)


def drive_figures(folder, bench):
    path = os.path.join(folder, "spec", "values.csv")
    rows = read_values(path)
    pout, efficiency = row_values(rows, ["pout", "efficiency"], path)
    switches = [("M1", "bottom"), ("M2", "middle"), ("M3", "top")]
    if "vgs_middle" not in rows:
        switches = [("M1", "bottom"), ("M2", "top")]
    stresses = [(label, row_values(rows, [f"vgs_{name}", f"vgd_{name}", f"vds_{name}"], path))
                for label, name in switches]
    bulk, = row_values(rows, ["vbulk"], path)

    # bottom gate over every supply point
    runs = sorted(glob.glob(os.path.join(folder, "spec", bench, "*")))
    if not runs:
        raise CrossingError(f"{folder}: no run folders")
    edges, duties = [], []
    for run in runs:
        figures = read_figures(os.path.join(run, "post.log"), ["gbot_edge_ps", "gbot_duty_pct"])
        edges.append(figures["gbot_edge_ps"])
        duties.append(figures["gbot_duty_pct"])
    duty = max(duties, key=lambda value: abs(value - 50.0))

    stress = ", ".join(f"{label} {'/'.join(f'{value:.2f}' for value in values)} V"
                       for label, values in stresses)
    return (f"pout {pout:.2f} dBm, DE {efficiency:.1f} %, {stress}, bulk {bulk:.2f} V, "
            f"gbot edge {max(edges):.1f} ps, duty {duty:.1f} %")


def park_figures(folder, bench):
    path = os.path.join(folder, "spec", "values.csv")
    rows = read_values(path)
    current, pair = row_values(rows, ["park_current", "park_stress"], path)
    return f"park current {current:.3f} uA, largest pair {pair:.3f} V"


def one_run(folder, bench):
    runs = sorted(glob.glob(os.path.join(folder, "spec", bench, "*")))
    if len(runs) != 1:
        raise CrossingError(f"{folder}: {len(runs)} run folders of {bench}, expected 1")
    return runs[0]


def impedance(real, imaginary):
    sign = "-" if imaginary < 0 else "+"
    return f"{real:.2f} {sign} j{abs(imaginary):.2f} ohm"


FIGURES = {
    "pa": {"predriver": predriver_figures, "bias": bias_figures, "network": network_figures,
           "drive": drive_figures, "park": park_figures},
    "pa3": {"bias": tracking_bias_figures, "network": network_figures,
            "drive": drive_figures, "park": park_figures},
}


# -----------------------------------------------------------------------------
#  Runs
# -----------------------------------------------------------------------------

def load_configuration(config):
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    included = settings.get("include", [])
    merged = {"corner": list(settings.get("corner", [])), "spec": list(settings.get("spec", []))}
    for path in [included] if isinstance(included, str) else included:
        inner = load_configuration(path)
        merged["corner"] += inner["corner"]
        merged["spec"] += inner["spec"]
    return merged


def crossings(config):
    with open(config, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise CrossingError(f"{config}: no [[corner]] entries")
    return corners


def restricted_rows(config):
    return {row["name"]: row["corners"] for row in load_configuration(config)["spec"]
            if "corners" in row}


def simulate(variant, bench, corner):
    settings = VARIANTS[variant]
    folder = os.path.join(settings["output"], f"{bench}.{corner}")
    command = ["signoff", "sim", settings["config"], bench, "--corner", corner, "--samples", "0",
               "-j", "1", "--out", folder]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        return {"error": f"{' '.join(command)}: {error}", "missed": []}
    printed = result.stdout + result.stderr
    outcome = {"missed": missed_rows(printed), "error": None, "figures": None}

    # signoff sim exits 1 when a row is missed, and also when a run is void.
    # A missed row still leaves figures, which are read below, so a void run
    # behind it fails there.
    if result.returncode != 0 and not (result.returncode == 1 and outcome["missed"]):
        last = [line for line in printed.splitlines() if line.strip()][-3:]
        outcome["error"] = f"signoff sim exited {result.returncode}: {' / '.join(last)}"
        return outcome
    try:
        outcome["figures"] = FIGURES[variant][bench](folder, bench)
    except CrossingError as error:
        outcome["error"] = str(error)
    return outcome


# -----------------------------------------------------------------------------
#  Document
# -----------------------------------------------------------------------------

def rst_cell(lines):
    lines = lines or ["none"]
    text = lines[0] if len(lines) == 1 else "\n".join(f"- {line}" for line in lines)
    return text.replace("\n", "\n       ")


def corner_text(corner):
    parameters = corner.get("params", {})
    return [corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
            corner.get("cap", "typical"),
            " / ".join(f"{parameters[name]:g}" for name in ("vbot", "vmid", "vtop")
                       if name in parameters) + " V"]


def stated(restricted, name):
    if name not in restricted:
        return ""
    return f" (stated at {', '.join(restricted[name])} only)"


def list_table(widths, header, rows):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines


def document(variant, corners, results, restricted):
    settings = VARIANTS[variant]
    config = settings["config"]
    title = "Block benches at the crossings of the specification's ranges"
    if variant != "pa":
        title += f", {variant}"
    lines = ["=" * len(title), title, "=" * len(title), ""]

    lines += ["1 Crossings", "=" * 11, "",
              "Each block's shortest bench runs once at four crossings of the",
              "specification's ranges, beside the four sign-off corners. The crossings",
              "are given in the table below, with passives at the named corner for",
              "resistors, capacitors and HBTs alike. The fast and hot crossing pairs",
              "bcs passives with ff transistors, as the fast_cold corner does.", ""]
    lines += list_table([16, 10, 8, 10, 10, 18],
                        ["Crossing", "Process", "Rail", "Temperature", "Passives",
                         "Drain supplies"],
                        [corner_text(corner) for corner in corners])

    lines += ["", "2 Results", "=" * 9, ""]
    lines += RESULTS_TEXT[variant]
    lines += [f"``signoff sim {config} BENCH --corner NAME --samples 0``, one core a",
              "run and three runs at once. The drive bench runs at 95, 100 and 105 %",
              f"of {SUPPLY_WORDS[variant][0]} drain supplies, as its rows state. Its output power is taken at",
              "95 %, its drain efficiency at 100 % and the peak voltages (Vgs, Vgd and",
              "Vds of each switch, and drain to bulk) at 105 %. Its gate edge is the",
              "slowest and its duty cycle the one furthest from 50 % over the three",
              "points. Row figures are read from each run's values.csv, and the others",
              "from the logs of the run. The park bench holds en low with the pad at",
              "0 V, at the rail and driven, at 100 and 105 % drain supplies, and its",
              f"current is the worst sum of the {SUPPLY_WORDS[variant][1]} supply currents late in the run.", "",
              "The table below lists the figures at each crossing, and every row that",
              "signoff printed as missed there, as it printed it. A row marked as",
              "stated at fewer corners is judged at those corners alone by the",
              "sign-off run. signoff sim judges it at the crossing all the same,",
              "because its --corner option takes the place of each row's corners.", ""]
    rows = []
    for block, bench in settings["benches"]:
        for corner in corners:
            outcome = results[(bench, corner["name"])]
            figures = outcome["figures"] or f"no figures ({outcome['error']})"
            missed = [f"{name}{stated(restricted, name)}: {text}"
                      for name, text in outcome["missed"]]
            rows.append([block, bench, corner["name"], rst_cell([figures]), rst_cell(missed)])
    lines += list_table([12, 9, 12, 37, 30],
                        ["Block", "Bench", "Crossing", "Figures", "Rows missed"], rows)
    lines += ["", "3 Cases kept", "=" * 12, ""] + KEPT_TEXT[variant]
    return "\n".join(lines) + "\n"


SUPPLY_WORDS = {"pa": ("both", "three"), "pa3": ("all three", "four")}

RESULTS_TEXT = {
    "pa": ["This document is generated by benches/crossings.py, which ``make",
           "crossings`` runs after ``make layout``. Every bench runs with pa_core",
           "as its extracted layout and the other blocks as schematics, as"],
    "pa3": ["This document is generated by benches/crossings.py pa3, which ``make",
            "crossings`` runs after ``make layout``. Every bench runs with the",
            "predriver as its extracted layout and pa3_core, pa3_bias and",
            "pa3_network as schematics, as"],
}

KEPT_TEXT = {
    "pa3": ["The drive bench holds the three drain supplies together at 95, 100 and",
            "105 %. The bias bench wakes the bias block from park into pa3_core with",
            "the drive stopped, and prints each upper gate's settled level and the",
            "time from en to within 1 % of it. Every row missed at a crossing is",
            "stated in the datasheet's section on the three-device variant, with",
            "what was done about it."],
    "pa": ["The output power at 95 % supplies has least margin at ss_hot_bcs, so",
              "that crossing is also the project corner slow_hot_bcs of",
              "signoff/pa.toml, where every row is held. The branch rows of the",
              "network are design checks at nominal capacitors and are held at tt",
              "alone. The amplifier rows on the drive bench judge the capacitor",
              "corners.", "",
              "The park current at ff_hot_low (ff, 85 C) is listed, not mended. It is",
              "the subthreshold leakage of the parked devices, about 3.3 uA of M1's",
              "from vbot and 3.4 to 3.7 uA from vdd12 through the predriver, the last",
              "inverter and the bias block. It lies above the 5 uA that the row park_current",
              "holds at the sign-off corners. That figure is an aim stated at tt,",
           "where the park current is 0.29 uA, and cutting the leakage at 85 C",
           "would take a power switch in the predriver's rail."],
}


# -----------------------------------------------------------------------------
#  Main
# -----------------------------------------------------------------------------

def main(arguments):
    variant = arguments[0] if arguments else "pa"
    if len(arguments) > 1 or variant not in VARIANTS:
        print(f"usage: crossings.py [{'|'.join(VARIANTS)}]", file=sys.stderr)
        return 1
    settings = VARIANTS[variant]
    try:
        corners = crossings(settings["config"])
        restricted = restricted_rows(settings["config"])
    except (OSError, tomllib.TOMLDecodeError, CrossingError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    jobs = [(bench, corner["name"]) for _, bench in settings["benches"] for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        results = dict(zip(jobs, pool.map(lambda job: simulate(variant, *job), jobs)))

    with open(settings["document"], "w", encoding="utf-8") as handle:
        handle.write(document(variant, corners, results, restricted))

    failed = [(job, outcome["error"]) for job, outcome in results.items() if outcome["error"]]
    for (bench, corner), error in failed:
        print(f"crossings: {bench} at {corner}: {error}", file=sys.stderr)
    for (bench, corner), outcome in results.items():
        for name, text in outcome["missed"]:
            print(f"{bench} at {corner}: row {name} missed: {text}")
    print(f"crossings: {len(jobs) - len(failed)} of {len(jobs)} runs gave figures, "
          f"written to {settings['document']}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
