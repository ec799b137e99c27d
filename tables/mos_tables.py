#!/usr/bin/env python3
# =============================================================================
#  mos_tables.py : sg13_lv sizing tables from ngspice sweeps
# =============================================================================

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tables" / "mos_sweep.spice"
OUTPUT = ROOT / "build" / "tables"

# -----------------------------------------------------------------------------
#  Sweep settings
# -----------------------------------------------------------------------------
WIDTH_UM     = 10.0
VDS_SWEEP    = 0.6
VDS_ON       = 0.05
VDS_OFF_LOW  = 0.3
VDS_OFF_HIGH = 1.2
VGS_STEP     = 0.025
VGS_STOP     = 1.2
FREQUENCY    = 1e6

# name, library section, temperature (C), rail (V)
CORNERS = [
    ("tt", "mos_tt",  27, 1.20),
    ("ss", "mos_ss",  85, 1.14),
    ("ff", "mos_ff", -40, 1.26),
]

GMID_POINTS = [0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2]


class TableError(Exception):
    pass


# -----------------------------------------------------------------------------
#  Arithmetic
# -----------------------------------------------------------------------------
def drain_current(source_current):
    """Current into the drain, from the current through its drain source."""
    return -np.asarray(source_current, dtype=float)


def gm_over_id(vgs, current):
    """gm/ID (1/V) as d ln|ID| / d|VGS|, for either polarity.

    Returns (gm, gm_over_id) with gm in siemens."""
    magnitude_v = np.abs(np.asarray(vgs, dtype=float))
    magnitude_i = np.abs(np.asarray(current, dtype=float))
    if magnitude_v.size < 3 or magnitude_v.size != magnitude_i.size:
        raise TableError("transfer sweep needs at least three matching points")
    if np.any(np.diff(magnitude_v) <= 0):
        raise TableError("transfer sweep is not monotonic in |Vgs|")
    if np.any(magnitude_i <= 0):
        raise TableError("transfer sweep has a zero drain current")
    gm = np.gradient(magnitude_i, magnitude_v)
    return gm, gm / magnitude_i


def on_resistance_width(vds, current, width_um):
    """Ron * W in ohm*um from the drain voltage and the current into the drain."""
    vds = float(vds)
    current = float(current)
    if not vds * current > 0:
        raise TableError(f"drain current {current:g} A does not follow Vds {vds:g} V")
    return vds / current * width_um


def capacitance(imag_source_current, frequency):
    """Capacitance (F) seen by an AC source of 1 V, from the imaginary part of
    the current through that source (which is minus the current into the node)."""
    value = -np.asarray(imag_source_current, dtype=float) / (2 * math.pi * frequency)
    if np.any(~np.isfinite(value)) or np.any(value <= 0):
        raise TableError("capacitance is not positive, check the current sign")
    return value


def capacitance_per_width(imag_source_current, frequency, width_um):
    """Capacitance per width in fF/um."""
    return capacitance(imag_source_current, frequency) * 1e15 / width_um


def transit_frequency(gm, cgg):
    """fT = gm / (2 pi Cgg) in Hz."""
    return np.asarray(gm, dtype=float) / (2 * math.pi * np.asarray(cgg, dtype=float))


# -----------------------------------------------------------------------------
#  Simulator output
# -----------------------------------------------------------------------------
def read_columns(path):
    """Read a whitespace table with a header row into {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing sweep output {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise TableError(f"no data rows in {path}")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise TableError(f"{path}:{number}: expected {len(names)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TableError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name, path):
    if name not in table:
        raise TableError(f"{path}: column {name} missing")
    return table[name]


def corner_tables(folder):
    """Turn one corner's sweep files into tables."""
    folder = Path(folder)
    result = {}

    path = folder / "on_current.txt"
    on = read_columns(path)
    for device, name, sign in (("nmos", "i(vdnon)", 1), ("pmos", "i(vdpon)", -1)):
        current = drain_current(column(on, name, path))[0]
        result[f"ron_w_{device}"] = on_resistance_width(sign * VDS_ON, current, WIDTH_UM)

    path = folder / "switch_ac.txt"
    ac = read_columns(path)
    frequency = column(ac, "frequency", path)[0]
    names = {
        "cgg_w_nmos":      "imag(i(vgnon))",
        "cgg_w_pmos":      "imag(i(vgpon))",
        "cdd_low_w_nmos":  "imag(i(vdnlo))",
        "cdd_high_w_nmos": "imag(i(vdnhi))",
        "cdd_low_w_pmos":  "imag(i(vdplo))",
        "cdd_high_w_pmos": "imag(i(vdphi))",
    }
    for key, name in names.items():
        result[key] = float(capacitance_per_width(column(ac, name, path), frequency, WIDTH_UM)[0])

    path = folder / "gate_ac.txt"
    gate = read_columns(path)
    gate_vgs = column(gate, "vgs", path)
    for device, source, gate_name in (("nmos", "i(vdn)", "imag_vgn"), ("pmos", "i(vdp)", "imag_vgp")):
        sweep_path = folder / f"transfer_{device}.txt"
        sweep = read_columns(sweep_path)
        vgs = column(sweep, "v-sweep", sweep_path)
        current = drain_current(column(sweep, source, sweep_path))
        expected = int(round(VGS_STOP / VGS_STEP)) + 1
        if vgs.size != expected or gate_vgs.size != expected:
            raise TableError(f"{folder}: {device} sweep has {vgs.size} and {gate_vgs.size} points, expected {expected}")
        if not np.allclose(np.abs(vgs), gate_vgs, atol=1e-6):
            raise TableError(f"{folder}: {device} transfer and gate sweeps disagree in Vgs")
        gm, ratio = gm_over_id(vgs, current)
        cgg = capacitance(column(gate, gate_name, path), FREQUENCY)
        result[f"sweep_{device}"] = {
            "vgs_v":              vgs,
            "id_ua_per_um":       current * 1e6 / WIDTH_UM,
            "gm_ms":              gm * 1e3,
            "gm_over_id_per_v":   ratio,
            "cgg_ff_per_um":      cgg * 1e15 / WIDTH_UM,
            "ft_ghz":             transit_frequency(gm, cgg) / 1e9,
        }
    return result


def interpolate(table, vgs, key):
    magnitude = np.abs(table["vgs_v"])
    return float(np.interp(vgs, magnitude, table[key]))


# -----------------------------------------------------------------------------
#  Corner runs
# -----------------------------------------------------------------------------
def setup_text(library, section, temperature, rail):
    return "\n".join([
        f".lib {library} {section}",
        f".temp {temperature}",
        f".param width={WIDTH_UM}u rail={rail} vds_sweep={VDS_SWEEP} vds_on={VDS_ON}",
        f".param vds_off_low={VDS_OFF_LOW} vds_off_high={VDS_OFF_HIGH}",
        f".param vgs_step={VGS_STEP} vgs_stop={VGS_STOP} frequency={FREQUENCY}",
        ".csparam rail={rail}",
        ".csparam vgs_stop={vgs_stop}",
        ".csparam vgs_step={vgs_step}",
        ".csparam frequency={frequency}",
        "",
    ])


def run_corner(kit, output, deck, name, section, temperature, rail):
    folder = output / f"run_{name}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    models = kit / "libs.tech" / "ngspice"
    shutil.copy(models / ".spiceinit", folder / ".spiceinit")
    shutil.copy(deck, folder / deck.name)
    (folder / "setup.spice").write_text(
        setup_text(models / "models" / "cornerMOSlv.lib", section, temperature, rail))

    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / "ngspice.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "ngspice.log").read_text()
    if status != 0 or "error" in text.lower():
        raise TableError(f"ngspice failed at {name}, see {folder / 'ngspice.log'}")
    return corner_tables(folder)


# -----------------------------------------------------------------------------
#  Output files
# -----------------------------------------------------------------------------
def write_sweep(path, table):
    keys = list(table)
    data = np.column_stack([table[key] for key in keys])
    np.savetxt(path, data, delimiter=",", header=",".join(keys), comments="", fmt="%.6g")


def summary_text(results):
    lines = ["sg13_lv device tables, l = 0.13 um, one 10 um finger", ""]

    lines.append("Ron*W (ohm*um) at |Vgs| = rail, |Vds| = 50 mV")
    lines.append(f"  {'corner':<8}{'temp':>6}{'rail':>7}{'nmos':>9}{'pmos':>9}")
    for name, _, temperature, rail in CORNERS:
        values = results[name]
        lines.append(f"  {name:<8}{temperature:>6}{rail:>7.2f}"
                     f"{values['ron_w_nmos']:>9.0f}{values['ron_w_pmos']:>9.0f}")
    lines.append("")

    lines.append("Capacitance per width (fF/um)")
    lines.append(f"  {'corner':<8}{'device':<7}{'Cgg on':>8}{'Cdd 0.3V':>10}{'Cdd 1.2V':>10}")
    for name, *_ in CORNERS:
        values = results[name]
        for device in ("nmos", "pmos"):
            lines.append(f"  {name:<8}{device:<7}{values['cgg_w_' + device]:>8.3f}"
                         f"{values['cdd_low_w_' + device]:>10.3f}{values['cdd_high_w_' + device]:>10.3f}")
    lines.append("  Cgg on is taken at |Vgs| = rail and |Vds| = 50 mV, Cdd at Vgs = 0.")
    lines.append("  A single finger has its drain diffusion at the end, so Cdd/W of a")
    lines.append("  shared-drain array with an even finger count is lower.")
    lines.append("")

    lines.append(f"gm/ID (1/V), ID/W (uA/um) and fT (GHz) at tt 27 C, |Vds| = {VDS_SWEEP} V")
    lines.append(f"  {'|Vgs|':>6}{'gm/ID n':>10}{'ID/W n':>9}{'fT n':>7}{'gm/ID p':>10}{'ID/W p':>9}{'fT p':>7}")
    typical = results["tt"]
    for vgs in GMID_POINTS:
        row = f"  {vgs:>6.2f}"
        for device in ("nmos", "pmos"):
            table = typical["sweep_" + device]
            row += (f"{interpolate(table, vgs, 'gm_over_id_per_v'):>10.2f}"
                    f"{abs(interpolate(table, vgs, 'id_ua_per_um')):>9.1f}"
                    f"{interpolate(table, vgs, 'ft_ghz'):>7.1f}")
        lines.append(row)
    for device in ("nmos", "pmos"):
        table = typical["sweep_" + device]
        peak = int(np.argmax(table["ft_ghz"]))
        lines.append(f"  peak fT {device}: {table['ft_ghz'][peak]:.1f} GHz at |Vgs| = {abs(table['vgs_v'][peak]):.3f} V")
    return "\n".join(lines) + "\n"


def main(output=OUTPUT, deck=DECK):
    if "PDK_ROOT" not in os.environ:
        print("mos_tables: PDK_ROOT is not set", file=sys.stderr)
        return 1
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)

    results = {}
    try:
        for name, section, temperature, rail in CORNERS:
            results[name] = run_corner(kit, output, Path(deck), name, section, temperature, rail)
    except (TableError, OSError) as error:
        print(f"mos_tables: {error}", file=sys.stderr)
        return 1

    for name, *_ in CORNERS:
        for device in ("nmos", "pmos"):
            write_sweep(output / f"gmid_{device}_{name}.csv", results[name]["sweep_" + device])

    keys = ["ron_w_nmos", "ron_w_pmos", "cgg_w_nmos", "cgg_w_pmos",
            "cdd_low_w_nmos", "cdd_high_w_nmos", "cdd_low_w_pmos", "cdd_high_w_pmos"]
    with open(output / "switch.csv", "w") as handle:
        handle.write("corner,temp_c,rail_v," + ",".join(keys) + "\n")
        for name, _, temperature, rail in CORNERS:
            values = ",".join(f"{results[name][key]:.6g}" for key in keys)
            handle.write(f"{name},{temperature},{rail},{values}\n")

    summary = summary_text(results)
    (output / "summary.txt").write_text(summary)
    print(summary, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
