# =============================================================================
#  characteristics.py : datasheet table from a sign-off run
# =============================================================================

import argparse
import csv
import json
import math
import os
import re
import sys
import tempfile
import tomllib

# -----------------------------------------------------------------------------
#  Constants
# -----------------------------------------------------------------------------

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN    = "build/signoff/pa"
CONFIG = "signoff/pa.toml"
OUTPUT = "doc/characteristics.rst"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

MODEL_BENCHES  = ("model", "model_psat")
MODEL_KIND     = "model (Verilog-A), characterised from the extracted core"
EXTRACTED_KIND = "extracted core, other blocks schematic"
SCHEMATIC_KIND = "schematic, every block"
CORE_CELLS     = ("pa_top", "pa_core")
DIFFERENCE     = {"dBm": "dB"}
NOT_MEASURED   = "not measured in this run"


class CharacteristicsError(Exception):
    pass


# -----------------------------------------------------------------------------
#  Configuration
# -----------------------------------------------------------------------------

def read_toml(path):
    if not os.path.isfile(path):
        raise CharacteristicsError(f"{path}: file not found")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CharacteristicsError(f"{path}: not TOML ({error})") from None


def number(table, key, where):
    value = table.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CharacteristicsError(f"{where}: {key} is not a number ({value!r})")
    return float(value)


def tables(table, key, where):
    entries = table.get(key, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise CharacteristicsError(f"{where}: [[{key}]] is not a list of tables")
    return entries


def read_config(path):
    """Rows, corners, benches and cells of a configuration and its include."""
    project = read_toml(path)
    include = project.get("include")
    if not isinstance(include, str):
        raise CharacteristicsError(f"{path}: no include of the limits file")
    limits_path = os.path.join(ROOT, include)
    limits = read_toml(limits_path)

    rows = []
    for source, table, owner in ((limits_path, limits, "specification"),
                                 (path, project, "project")):
        for index, spec in enumerate(tables(table, "spec", source)):
            where = f"{source}: spec {index + 1}"
            name, figure = spec.get("name"), spec.get("figure")
            if not isinstance(name, str) or not isinstance(figure, str) or "." not in figure:
                raise CharacteristicsError(f"{where}: needs a name and a figure BENCH.NAME")
            low, high = number(spec, "min", where), number(spec, "max", where)
            if low is None and high is None:
                raise CharacteristicsError(f"{where}: {name} has neither min nor max")
            rows.append({"name": name, "bench": figure.split(".")[0], "min": low, "max": high,
                         "unit": str(spec.get("unit", "")), "about": str(spec.get("about", name)),
                         "stretch": spec.get("stretch") is True, "owner": owner})
    names = [row["name"] for row in rows]
    for name in names:
        if names.count(name) > 1:
            raise CharacteristicsError(f"{path}: row {name} is written twice")

    corners = {}
    for source, table in ((limits_path, limits), (path, project)):
        for corner in tables(table, "corner", source):
            name, params = corner.get("name"), corner.get("params", {})
            if not isinstance(name, str) or not isinstance(params, dict):
                raise CharacteristicsError(f"{source}: a corner has no name or params")
            corners[name] = {"vdd": number(corner, "vdd", f"{path}: corner {name}"),
                             **{key: number(params, key, f"{path}: corner {name}")
                                for key in params}}

    benches = {bench.get("name"): bench.get("deck") for bench in tables(project, "bench", path)}
    extracted = {cell.get("name"): cell.get("extracted") for cell in tables(project, "cell", path)}
    library = project.get("library", {})
    cells = library.get("cells", []) if isinstance(library, dict) else None
    if not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
        raise CharacteristicsError(f"{path}: [library] cells is not a list of names")
    return {"name": os.path.splitext(os.path.basename(path))[0], "rows": rows,
            "corners": corners, "benches": benches, "extracted": extracted, "cells": cells}


def instanced_cells(deck, cells):
    """Cells that a deck includes or instantiates, comments left out."""
    path = os.path.join(ROOT, deck)
    if not os.path.isfile(path):
        raise CharacteristicsError(f"{path}: file not found")
    found = []
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle.read().splitlines()[1:]:
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".include":
                names = [os.path.splitext(os.path.basename(words[-1].strip("'\"")))[0]]
            elif words[0][0] in "xX":
                names = words[1:]
            else:
                continue
            found += [name for name in names if name in cells and name not in found]
    return found


# -----------------------------------------------------------------------------
#  Run folder
# -----------------------------------------------------------------------------

def read_report(path):
    if not os.path.isfile(path):
        raise CharacteristicsError(f"{path}: file not found")
    try:
        with open(path, encoding="utf-8") as handle:
            report = json.load(handle)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CharacteristicsError(f"{path}: not JSON ({error})") from None
    if (not isinstance(report, dict) or not isinstance(report.get("name"), str)
            or not isinstance(report.get("inputs"), dict)
            or not isinstance(report.get("checks"), dict)):
        raise CharacteristicsError(f"{path}: no name, checks and inputs")
    return report


def parse_where(text, corners, where):
    words = text.split()
    if not words or words[0] not in corners:
        raise CharacteristicsError(f"{where}: unknown corner in '{text}'")
    supplies, sample = dict(corners[words[0]]), None
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit():
            sample = int(rest.pop(0))
        elif "=" in word:
            key, value = word.split("=", 1)
            try:
                supplies[key] = float(value)
            except ValueError:
                raise CharacteristicsError(f"{where}: {key} is not a number ({value})") from None
        else:
            raise CharacteristicsError(f"{where}: cannot read '{text}'")
    return {"corner": words[0], "supplies": supplies, "sample": sample}


def read_values(path, rows, corners):
    """Every value of values.csv, by row name in file order."""
    if not os.path.isfile(path):
        raise CharacteristicsError(f"{path}: file not found")
    with open(path, encoding="utf-8", errors="replace", newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise CharacteristicsError(f"{path}: header is not {','.join(VALUES_HEADER)}")

    units = {row["name"]: row["unit"] for row in rows}
    values = {}
    for line_number, fields in enumerate(lines[1:], start=2):
        where = f"{path}:{line_number}"
        if len(fields) != len(VALUES_HEADER):
            raise CharacteristicsError(f"{where}: {len(fields)} fields where 5 were expected")
        name, text, value, unit, _ = fields
        if name not in units:
            raise CharacteristicsError(f"{where}: no row {name} in the configuration")
        if unit != units[name]:
            raise CharacteristicsError(f"{where}: {name} is in '{unit}', the row in '{units[name]}'")
        try:
            value = float(value)
        except ValueError:
            raise CharacteristicsError(f"{where}: {name} is not a number ({value})") from None
        if not math.isfinite(value):
            raise CharacteristicsError(f"{where}: {name} is {value}")
        values.setdefault(name, []).append({"value": value, **parse_where(text, corners, where)})
    return values


# -----------------------------------------------------------------------------
#  Worst value
# -----------------------------------------------------------------------------

def margin(row, value):
    # positive when the value meets the row
    sides = []
    if row["min"] is not None:
        sides.append(value - row["min"])
    if row["max"] is not None:
        sides.append(row["max"] - value)
    return min(sides)


def worst(row, entries):
    """The entry with the least margin, the first of equals."""
    if not entries:
        raise CharacteristicsError(f"{row['name']}: no values")
    return min(entries, key=lambda entry: margin(row, entry["value"]))


# -----------------------------------------------------------------------------
#  Table
# -----------------------------------------------------------------------------

def quantity(value, unit, digits=4):
    text = f"{value:#.{digits}g}".rstrip(".")
    if "e" in text:
        text = f"{value:.{digits - 1}e}"
    return f"{text} {unit}".strip()


def limit_text(row):
    low, high, unit = row["min"], row["max"], row["unit"]
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}".strip()
    if low is not None:
        return f"at least {low:g} {unit}".strip()
    return f"at most {high:g} {unit}".strip()


def supplies_text(supplies):
    words = [f"{key} {supplies[key]:g} V" for key in sorted(supplies) if key != "vdd"]
    if supplies.get("vdd") is not None:
        words.append(f"rail {supplies['vdd']:g} V")
    return ", ".join(words)


def netlist_kind(row, config, core_extracted):
    if row["bench"] in MODEL_BENCHES:
        return MODEL_KIND
    deck = config["benches"].get(row["bench"])
    if not isinstance(deck, str):
        raise CharacteristicsError(f"row {row['name']}: no bench {row['bench']} in the configuration")
    cells = instanced_cells(deck, config["cells"] + list(CORE_CELLS))
    if any(cell in CORE_CELLS for cell in cells):
        return EXTRACTED_KIND if core_extracted else SCHEMATIC_KIND
    if not cells:
        raise CharacteristicsError(f"{deck}: instantiates no cell of the library")
    return f"schematic ({', '.join(cells)}), no core"


def table_rows(config, report, values):
    extracted = config["extracted"].get("pa_core")
    core_extracted = isinstance(extracted, str) and extracted in report["inputs"]
    run = f"signoff run {os.path.relpath(config['path'], ROOT)}"

    lines = []
    for row in config["rows"]:
        about = row["about"]
        if row["owner"] == "project":
            about += " (project row)"
        if row["stretch"] and "stretch" not in about:
            about += " (stretch)"
        kind = netlist_kind(row, config, core_extracted)
        entries = values.get(row["name"], [])
        if not entries:
            lines.append([row["name"], about, limit_text(row), NOT_MEASURED, "", "", "", kind, run])
            continue
        entry = worst(row, entries)
        corner = entry["corner"]
        if entry["sample"] is not None:
            corner += f", sample {entry['sample']}"
        lines.append([row["name"], about, limit_text(row), quantity(entry["value"], row["unit"]),
                      corner, supplies_text(entry["supplies"]),
                      quantity(margin(row, entry["value"]),
                               DIFFERENCE.get(row["unit"], row["unit"]), 3), kind, run])
    return lines


def escape(text):
    # |Vgs| would be a substitution and a trailing _ a reference
    text = re.sub(r"([\\`*|])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def render(lines, run_folder):
    header = ["Row", "Description", "Limit", "Worst", "Corner", "Supplies", "Margin",
              "Netlist", "Run"]
    text = [f".. Generated by doc/characteristics.py from the run folder {run_folder}.",
            "   Do not edit by hand, run the script again.",
            "",
            ".. list-table::",
            "   :header-rows: 1",
            "   :widths: 10 26 9 8 9 12 7 12 10",
            ""]
    for cells in [header] + lines:
        for index, cell in enumerate(cells):
            text.append(f"   {'*' if index == 0 else ' '} - {escape(cell)}".rstrip())
    return "\n".join(text) + "\n"


def collect(run_folder, config_path):
    config = read_config(config_path)
    config["path"] = os.path.abspath(config_path)
    report = read_report(os.path.join(run_folder, "report.json"))
    if report["name"] != config["name"]:
        raise CharacteristicsError(
            f"{run_folder}: the run of {report['name']}, not of {config['name']}")
    values = read_values(os.path.join(run_folder, "spec", "values.csv"),
                         config["rows"], config["corners"])
    return table_rows(config, report, values)


# -----------------------------------------------------------------------------
#  Main
# -----------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(prog="characteristics.py")
    parser.add_argument("run", nargs="?", default=RUN)
    parser.add_argument("--config", default=os.path.join(ROOT, CONFIG))
    parser.add_argument("--output", default=os.path.join(ROOT, OUTPUT))
    options = parser.parse_args(arguments)

    try:
        text = render(collect(options.run, options.config), os.path.normpath(options.run))
    except CharacteristicsError as error:
        print(f"characteristics.py: {error}", file=sys.stderr)
        return 1

    # The table goes to a temporary file first, so a failed write leaves
    # the old table whole.
    folder = os.path.dirname(os.path.abspath(options.output))
    try:
        with tempfile.NamedTemporaryFile("w", dir=folder, delete=False,
                                         encoding="utf-8") as handle:
            handle.write(text)
        os.replace(handle.name, options.output)
    except OSError as error:
        print(f"characteristics.py: {options.output}: {error.strerror}", file=sys.stderr)
        return 1
    print(f"characteristics.py: {options.output}, {text.count('   * - ') - 1} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
