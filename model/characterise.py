# =============================================================================
#  characterise.py : switch model parameters from the extracted core
# =============================================================================

import math
import os
import re
import subprocess

import numpy as np

# -----------------------------------------------------------------------------
#  Constants
# -----------------------------------------------------------------------------

F_AC        = 2.4e9
TRIODE_VDS  = 0.02
M2_SOURCES  = (0.0, 0.15, 0.30, 0.45, 0.60)   # intermediate node levels, V
M2_GATE_MAX = 1.6
M2_ON_GATE  = 0.9                              # ron of M2 is quoted here
MID_MAX     = 1.4
DTOP_MAX    = 2.6
GATE_STEP   = 0.01
CAP_STEP    = 0.1
M2_CURVES   = (0.5, 0.6, 0.7, 0.8, 0.9, 1.05, 1.2)

# fit grids
# At ss the fit puts alpha at 3 to 6. There vcrit sets the saturation voltage
# and alpha only shapes the knee of the curves near threshold, so its grid
# runs to 10. mj stays below 1, the bound the Verilog-A sets.
VT_GRID     = np.arange(0.10, 0.80, 0.002)
VSUB_GRID   = np.arange(0.010, 0.200, 0.002)
ALPHA_GRID  = np.arange(0.1, 10.01, 0.1)
VCRIT_GRID  = np.geomspace(0.05, 5.0, 31)
LAMBDA_GRID = np.arange(0.0, 1.01, 0.05)
FINE_STEPS  = 11                               # second pass, across one coarse step
PHI_GRID    = np.arange(0.10, 3.00, 0.01)
MJ_GRID     = np.arange(0.02, 0.95, 0.005)
EDGE        = 1e-9                             # of a grid's span


class CharacteriseError(Exception):
    pass


def m1_curves(vdd):
    """Gate voltages of M1's output curves, the last at the rail."""
    return (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, vdd)


# -----------------------------------------------------------------------------
#  Model equations, as in pa_switch.va
# -----------------------------------------------------------------------------

def softplus(x):
    x = np.asarray(x, dtype=float)
    return np.where(x > 40.0, x, np.log1p(np.exp(np.minimum(x, 40.0))))


def sigmoid(x):
    return 1.0 / (1.0 + np.exp(-np.asarray(x, dtype=float)))


def overdrive(vgs, vt, vsub):
    return vsub * softplus((np.asarray(vgs, dtype=float) - vt) / vsub)


def channel_current(vgs, vds, vt, vsub, beta, saturation):
    """Forward channel current (vds >= 0) of the switch model. saturation is
    (alpha, vcrit, lambda)."""
    alpha, vcrit, clm = saturation
    vds = np.asarray(vds, dtype=float)
    drive = overdrive(vgs, vt, vsub)
    vsat = alpha * drive * vcrit / (alpha * drive + vcrit) + 1e-3
    return beta * drive * vsat * np.tanh(vds / vsat) * (1.0 + clm * np.abs(vds))


def junction_cap(v, cj0, phi, mj):
    return cj0 / (1.0 + np.asarray(v, dtype=float) / phi) ** mj


def node_cap(v, cconst, cj0, phi, mj):
    """Wiring to ground in parallel with the drain junction."""
    return cconst + junction_cap(v, cj0, phi, mj)


def gate_cap(vgs, low, cch, vt, vsub):
    """Small-signal gate capacitance, both channel ends moving together."""
    return low + cch * sigmoid((np.asarray(vgs, dtype=float) - vt) / vsub)


# -----------------------------------------------------------------------------
#  Fits
# -----------------------------------------------------------------------------

def _checked(name, *arrays, least=5):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    size = len(arrays[0])
    if any(len(array) != size for array in arrays):
        raise CharacteriseError(f"{name}: columns of unequal length")
    if size < least:
        raise CharacteriseError(f"{name}: {size} points, need {least}")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise CharacteriseError(f"{name}: data holds a value that is not finite")
    return arrays


def inside(name, value, grid, floor=False):
    """value, unless it lies on an end of its grid. With floor set, the low
    end is a physical bound and may be taken."""
    low, high = float(grid[0]), float(grid[-1])
    tolerance = EDGE * (high - low)
    if value >= high - tolerance or (value <= low + tolerance and not floor):
        raise CharacteriseError(f"{name} = {value:.6g} ends on its grid, "
                                f"{low:.6g} to {high:.6g}")
    return value


def _scale_fit(shapes, data, weight):
    """Least-squares factor k in data = k * shape for each row of shapes,
    with its weighted error."""
    shapes = np.atleast_2d(shapes)
    numerator = shapes @ (weight * data)
    denominator = (shapes * shapes) @ weight
    with np.errstate(divide="ignore", invalid="ignore"):
        factors = np.where(denominator > 0, numerator / denominator, 0.0)
    errors = ((data - factors[:, None] * shapes) ** 2) @ weight
    errors = np.where(denominator > 0, errors, np.inf)
    return factors, errors


def _offset_fit(shapes, data, weight):
    """Least-squares constant a >= 0 and factor b > 0 in data = a + b * shape
    for each row of shapes, with the weighted error."""
    shapes = np.atleast_2d(shapes)
    s0 = np.sum(weight)
    s1 = shapes @ weight
    s2 = (shapes * shapes) @ weight
    t0 = np.sum(weight * data)
    t1 = shapes @ (weight * data)
    determinant = s0 * s2 - s1 * s1
    with np.errstate(divide="ignore", invalid="ignore"):
        constants = (s2 * t0 - s1 * t1) / determinant
        factors = (s0 * t1 - s1 * t0) / determinant
    free = (determinant > 1e-12 * s0 * s2) & (constants >= 0)

    # A negative constant is no wiring, so those rows are fitted with none.
    floored, _ = _scale_fit(shapes, data, weight)
    constants = np.where(free, constants, 0.0)
    factors = np.where(free, factors, floored)
    errors = ((data - constants[:, None] - factors[:, None] * shapes) ** 2) @ weight
    errors = np.where(factors > 0, errors, np.inf)
    return constants, factors, errors


def fit_triode(vgs, current, vds, saturation, name="switch"):
    """Threshold, turn-on width and beta from a small-vds gate sweep."""
    vgs, current = _checked(f"{name} triode sweep", vgs, current)
    if np.max(current) <= 0:
        raise CharacteriseError(f"{name} triode sweep: the switch never conducts")
    # relative error, floored at 1 % of the largest current
    weight = 1.0 / np.maximum(np.abs(current), 0.01 * np.max(current)) ** 2
    best = (math.inf, None)
    for vsub in VSUB_GRID:
        shapes = channel_current(vgs[None, :], vds, VT_GRID[:, None], vsub, 1.0, saturation)
        betas, errors = _scale_fit(shapes, current, weight)
        errors = np.where(betas > 0, errors, np.inf)
        index = int(np.argmin(errors))
        if errors[index] < best[0]:
            best = (errors[index], (float(VT_GRID[index]), float(vsub), float(betas[index])))
    if best[1] is None:
        raise CharacteriseError(f"{name} triode sweep: no fit")
    vt, vsub, beta = best[1]
    inside(f"{name} vt", vt, VT_GRID)
    inside(f"{name} vsub", vsub, VSUB_GRID)
    return best[1]


def _saturation_search(checked, vt, vsub, beta, alphas, vcrits, lambdas):
    best = (math.inf, None)
    alpha = alphas[:, None, None]
    vcrit = vcrits[None, :, None]
    for clm in lambdas:
        error = 0.0
        for gate, vds, current in checked:
            model = channel_current(gate, vds[None, None, :], vt, vsub, beta,
                                    (alpha, vcrit, clm))
            error = error + np.sum((model - current) ** 2, axis=2) / max(np.max(current), 1e-12) ** 2
        index = np.unravel_index(int(np.argmin(error)), error.shape)
        if error[index] < best[0]:
            best = (error[index], (float(alphas[index[0]]), float(vcrits[index[1]]), float(clm)))
    return best[1]


def _around(grid, value):
    index = int(np.argmin(np.abs(grid - value)))
    low = grid[max(index - 1, 0)]
    high = grid[min(index + 1, len(grid) - 1)]
    return np.linspace(low, high, 2 * FINE_STEPS - 1)


def fit_saturation(curves, vt, vsub, beta, name="switch"):
    """(alpha, vcrit, lambda) from output curves [(vgs, vds, current)], each
    curve weighted by its largest current. A coarse grid, then a fine one
    around its best point."""
    checked = [(gate, *_checked(f"{name} output sweep", vds, current))
               for gate, vds, current in curves]
    alpha, vcrit, clm = _saturation_search(checked, vt, vsub, beta,
                                           ALPHA_GRID, VCRIT_GRID, LAMBDA_GRID)
    alpha, vcrit, clm = _saturation_search(checked, vt, vsub, beta,
                                           _around(ALPHA_GRID, alpha),
                                           _around(VCRIT_GRID, vcrit),
                                           np.maximum(_around(LAMBDA_GRID, clm), 0.0))

    # Zero is the floor of lambda, because a current that falls in
    # saturation is no channel-length modulation.
    inside(f"{name} alpha", alpha, ALPHA_GRID)
    inside(f"{name} vcrit", vcrit, VCRIT_GRID)
    inside(f"{name} lambda", clm, LAMBDA_GRID, floor=True)
    return alpha, vcrit, clm


def fit_junction(voltage, capacitance, name="node"):
    """cconst, cj0, phi and mj of C(V) = cconst + cj0 / (1 + V / phi)^mj,
    by relative error."""
    voltage, capacitance = _checked(f"{name} capacitance sweep", voltage, capacitance)
    if np.any(capacitance <= 0):
        raise CharacteriseError(f"{name} capacitance sweep: capacitance is not positive")
    weight = 1.0 / capacitance ** 2
    best = (math.inf, None)
    for phi in PHI_GRID:
        shapes = junction_cap(voltage[None, :], 1.0, phi, MJ_GRID[:, None])
        constants, factors, errors = _offset_fit(shapes, capacitance, weight)
        index = int(np.argmin(errors))
        if errors[index] < best[0]:
            best = (errors[index], (float(constants[index]), float(factors[index]),
                                    float(phi), float(MJ_GRID[index])))
    if best[1] is None:
        raise CharacteriseError(f"{name} capacitance sweep: no fit with a junction")
    inside(f"{name} phi", best[1][2], PHI_GRID)
    inside(f"{name} mj", best[1][3], MJ_GRID)
    return best[1]


def fit_gate(vgs, capacitance, vt, vsub):
    """Capacitance below threshold and the channel's share above it."""
    vgs, capacitance = _checked("gate sweep", vgs, capacitance)
    matrix = np.column_stack((np.ones_like(vgs), sigmoid((vgs - vt) / vsub)))
    (low, cch), *_ = np.linalg.lstsq(matrix, capacitance, rcond=None)
    if low <= 0 or cch < 0:
        raise CharacteriseError(
            f"gate sweep: fit gives {low:.3g} F off and {cch:.3g} F of channel")
    return float(low), float(cch)


def fit_line(x, y):
    """Intercept and slope of a straight line."""
    x, y = _checked("line", x, y, least=2)
    slope, intercept = np.polyfit(x, y, 1)
    return float(intercept), float(slope)


def ron_at(von, vth, vsub, beta):
    return 1.0 / (beta * float(overdrive(von, vth, vsub)))


# -----------------------------------------------------------------------------
#  Extracted netlist
# -----------------------------------------------------------------------------

def _definition(text, name):
    """The one definition of a subcircuit, from .subckt to the end of .ends."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?",
                         re.IGNORECASE | re.MULTILINE | re.DOTALL)
    found = pattern.findall(text)
    if len(found) != 1:
        raise CharacteriseError(f"netlist holds {len(found)} definitions of {name}")
    return found[0]


def without_subckt(text, name):
    """The netlist with one subcircuit definition taken out."""
    return text.replace(_definition(text, name), "", 1)


def subckt_body(text, name):
    return _definition(text, name)


UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def spice_number(field):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)f?", field.lower())
    if not match:
        raise CharacteriseError(f"'{field}' is not a capacitance")
    return float(match.group(1)) * UNITS[match.group(2)]


def ground_cap(text, cell, node, ground="vss"):
    """Sum of the extracted capacitors from one node of a cell to ground."""
    total = 0.0
    for line in subckt_body(text, cell).splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "cC" and {fields[1], fields[2]} == {node, ground}:
            total += spice_number(fields[3])
    return total


# -----------------------------------------------------------------------------
#  Simulation
# -----------------------------------------------------------------------------

def run_deck(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(done.stdout + done.stderr)
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise CharacteriseError(f"{name}: ngspice exited with {done.returncode}, see {log}")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "timestep too small" in lowered:
            raise CharacteriseError(f"{name}: {line.strip()} (see {log})")
    return output


def tagged(output, tag, columns):
    """Rows that a deck echoed as 'tag value value ...'."""
    rows = []
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            if len(fields) != columns + 1:
                raise CharacteriseError(f"'{line.strip()}': expected {columns} values")
            try:
                rows.append([float(field) for field in fields[1:]])
            except ValueError:
                raise CharacteriseError(f"'{line.strip()}' holds no number") from None
    if not rows:
        raise CharacteriseError(f"no '{tag}' rows in the output")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CharacteriseError(f"'{tag}' rows hold a value that is not finite")
    return data


def read_sweep(path):
    """Two columns (sweep, value) of a wrdata file with a header line."""
    if not os.path.isfile(path):
        raise CharacteriseError(f"{path}: file not found")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    if data.shape[1] != 2 or len(data) < 5 or not np.all(np.isfinite(data)):
        raise CharacteriseError(f"{path}: expected two finite columns of sweep data")
    return data[:, 0], data[:, 1]


def _frange(start, stop, step):
    count = int(round((stop - start) / step))
    return [start + index * step for index in range(count + 1)]


def _deck_head(header, netlist, title):
    return (f"{title}\n"
            f".include {header}\n"
            f".include {netlist}\n"
            "xcore  drv  gbot  mid  dtop  gtop  vdd12  0  pa_core\n"
            "vrail  vdd12 0  {vdd}\n")


def conduction_deck(header, netlist, vdd):
    lines = [_deck_head(header, netlist, "switch conduction of the extracted core"),
             "vdrv  drv   0  {vdd}",
             "vgb   gbot  0  0",
             "vgt   gtop  0  0",
             "vmid  mid   0  0",
             "vdt   dtop  mid 0",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "* M1 triode",
             f"alter vmid dc = {TRIODE_VDS}",
             f"dc vgb 0 {vdd:.4f} {GATE_STEP}",
             "let id = -i(vmid)",
             "wrdata m1_triode.dat id"]
    lines += ["* M1 output curves", "alter vmid dc = 0"]
    for index, gate in enumerate(m1_curves(vdd)):
        lines += [f"alter vgb dc = {gate:.4f}", "dc vmid 0 1.2 0.02",
                  "let id = -i(vmid)", f"wrdata m1_output_{index}.dat id"]
    lines += ["* M2 triode with its source raised", "alter vgb dc = 0",
              f"alter vdt dc = {TRIODE_VDS}"]
    for index, source in enumerate(M2_SOURCES):
        lines += [f"alter vmid dc = {source}", f"dc vgt 0 {M2_GATE_MAX} {GATE_STEP}",
                  "let id = -i(vdt)", f"wrdata m2_triode_{index}.dat id"]
    lines += ["* M2 output curves", "alter vmid dc = 0"]
    for index, gate in enumerate(M2_CURVES):
        lines += [f"alter vgt dc = {gate:.4f}", "dc vdt 0 1.4 0.02",
                  "let id = -i(vdt)", f"wrdata m2_output_{index}.dat id"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _ac_lines(tag, values):
    """One small-signal point: echo the tag, the bias and capacitances."""
    return ([f"ac lin 1 {F_AC:g} {F_AC:g}"]
            + [f"let {name} = {expression}/(2*pi*{F_AC:g})" for name, expression in values]
            + [f"echo {tag} $&bias " + " ".join(f"$&{name}" for name, _ in values)])


def capacitance_deck(header, netlist, vdd):
    lines = [_deck_head(header, netlist, "switch capacitances of the extracted core"),
             "vdrv  drv   0  0",
             "vgb   gbot  0  0",
             "vgt   gtop  0  0",
             "vmid  mid   0  0",
             "vdt   dtop  0  0",
             ".control"]

    # intermediate node, both switches off
    lines += ["alter @vmid[acmag] = 1"]
    for bias in _frange(0.0, MID_MAX, CAP_STEP):
        lines += [f"alter vmid dc = {bias:.4f}", f"let bias = {bias:.4f}"]
        lines += _ac_lines("cmid", [("cself", "-imag(i(vmid))"),
                                    ("cmutual", "imag(i(vdt))"),
                                    ("cgd1", "imag(i(vgb))"),
                                    ("cgs2", "imag(i(vgt))")])
    lines += ["alter vmid dc = 0", "alter @vmid[acmag] = 0"]

    # top drain, both switches off
    lines += ["alter @vdt[acmag] = 1"]
    for bias in _frange(0.0, DTOP_MAX, CAP_STEP):
        lines += [f"alter vdt dc = {bias:.4f}", f"let bias = {bias:.4f}"]
        lines += _ac_lines("cdtop", [("cself", "-imag(i(vdt))"),
                                     ("cmutual", "imag(i(vmid))"),
                                     ("cgd2", "imag(i(vgt))")])
    lines += ["alter vdt dc = 0"]

    # M2 gate against both channel ends, source at each level
    lines += ["alter @vmid[acmag] = 1"]
    for index, source in enumerate(M2_SOURCES):
        lines += [f"alter vmid dc = {source}", f"alter vdt dc = {source}"]
        for gate in _frange(0.0, M2_GATE_MAX, 0.05):
            lines += [f"alter vgt dc = {gate:.4f}", f"let bias = {gate - source:.4f}"]
            lines += _ac_lines(f"cgate2_{index}", [("cgate", "imag(i(vgt))")])
    lines += ["alter vmid dc = 0", "alter vdt dc = 0", "alter vgt dc = 0",
              "alter @vdt[acmag] = 0"]

    # M1 gate to drain
    for gate in _frange(0.0, vdd, 0.05):
        lines += [f"alter vgb dc = {gate:.4f}", f"let bias = {gate:.4f}"]
        lines += _ac_lines("cgate1", [("cgate", "imag(i(vgb))")])
    lines += ["alter vgb dc = 0", "alter @vmid[acmag] = 0"]

    # last inverter input, at both rails
    lines += ["alter @vdrv[acmag] = 1"]
    for bias in (0.0, vdd):
        lines += [f"alter vdrv dc = {bias:.4f}", f"let bias = {bias:.4f}"]
        lines += _ac_lines("cdrv", [("cself", "-imag(i(vdrv))")])
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
#  Characterisation
# -----------------------------------------------------------------------------

def fit_channel(gate, current, curves, name):
    """Triode and saturation fits, twice, so the threshold sees the fitted
    saturation."""
    saturation = (0.5, 1.0, 0.0)
    for _ in range(2):
        vt, vsub, beta = fit_triode(gate, current, TRIODE_VDS, saturation, name)
        saturation = fit_saturation(curves, vt, vsub, beta, name)
    return vt, vsub, beta, saturation


def fit_threshold(vgs, current, vsub, beta, saturation, grid, name):
    """Threshold alone, the other channel parameters held."""
    vgs, current = _checked(f"{name} triode sweep", vgs, current)
    weight = 1.0 / np.maximum(np.abs(current), 0.01 * np.max(current)) ** 2
    model = channel_current(vgs[None, :], TRIODE_VDS, grid[:, None], vsub, beta, saturation)
    errors = ((model - current) ** 2) @ weight
    return inside(f"{name} vt", float(grid[int(np.argmin(errors))]), grid)


def node_fits(cmid, cdtop):
    """Wiring and junction of mid (on M1) and dtop (on M2), from the echoed
    rows of both nodes with the switches off."""
    # The overlaps to the gates and across M2 are taken out point by point,
    # because their own fall with bias (about 110 fF on mid at tt) has no
    # junction's shape and bends phi and mj to the ends of their grids.
    mid = cmid[:, 1] - cmid[:, 2] - cmid[:, 3] - cmid[:, 4]
    dtop = cdtop[:, 1] - cdtop[:, 2] - cdtop[:, 3]
    return fit_junction(cmid[:, 0], mid, "M1"), fit_junction(cdtop[:, 0], dtop, "M2")


def characterise(folder, header, netlist, vdd):
    run_deck(folder, "conduction", conduction_deck(header, netlist, vdd))
    caps = run_deck(folder, "capacitance", capacitance_deck(header, netlist, vdd))
    with open(netlist) as handle:
        extracted = handle.read()
    path = lambda name: os.path.join(folder, name)

    # M1 channel
    gate, current = read_sweep(path("m1_triode.dat"))
    curves = [(level, *read_sweep(path(f"m1_output_{index}.dat")))
              for index, level in enumerate(m1_curves(vdd))]
    vt1, vsub1, beta1, saturation1 = fit_channel(gate, current, curves, "M1")

    # M2 channel: threshold at each source level gives the body coefficient
    gate, current = read_sweep(path("m2_triode_0.dat"))
    curves = [(level, *read_sweep(path(f"m2_output_{index}.dat")))
              for index, level in enumerate(M2_CURVES)]
    vt2, vsub2, beta2, saturation2 = fit_channel(gate, current, curves, "M2")
    thresholds = []
    for index, source in enumerate(M2_SOURCES):
        gate, current = read_sweep(path(f"m2_triode_{index}.dat"))
        grid = np.arange(vt2 - 0.1, vt2 + 0.4, 0.001)
        thresholds.append(fit_threshold(gate - source, current, vsub2, beta2, saturation2,
                                        grid, f"M2 (source at {source:g} V)"))
    vth2, kbody2 = fit_line(M2_SOURCES, thresholds)

    # gate overlaps
    # The overlaps are their means over each node's swing with the switches
    # off. The channel takes the rest of the gate's on-state charge.
    cmid = tagged(caps, "cmid", 5)
    cdtop = tagged(caps, "cdtop", 4)
    cgate1 = tagged(caps, "cgate1", 2)
    cdrv = tagged(caps, "cdrv", 2)
    cmutual = float(np.mean(np.concatenate((cmid[:, 2], cdtop[:, 2]))))
    covd1 = float(np.mean(cmid[:, 3]))
    covs2 = float(np.mean(cmid[:, 4]))
    covd2 = float(np.mean(cdtop[:, 3]))

    low, channel = fit_gate(cgate1[:, 0], cgate1[:, 1], vt1, vsub1)
    cch1 = 2.0 * (low + channel - covd1)

    totals = []
    for index, source in enumerate(M2_SOURCES):
        rows = tagged(caps, f"cgate2_{index}", 2)
        low, channel = fit_gate(rows[:, 0], rows[:, 1], vth2 + kbody2 * source, vsub2)
        totals.append(low + channel)
    cch2 = float(np.mean(totals)) - covs2 - covd2

    # node wiring and junctions
    (cconst1, cj1, phi1, mj1), (cconst2, cj2, phi2, mj2) = node_fits(cmid, cdtop)

    return {
        "m1": {"ron": ron_at(vdd, vt1, vsub1, beta1), "von": vdd, "vth": vt1,
               "kbody": 0.0, "vsub": vsub1, "alpha": saturation1[0],
               "vcrit": saturation1[1], "lambda": saturation1[2],
               "cj0": cj1, "phi": phi1, "mj": mj1, "covs": covd1, "covd": covd1,
               "cch": cch1, "cconst": cconst1},
        "m2": {"ron": ron_at(M2_ON_GATE, vth2, vsub2, beta2), "von": M2_ON_GATE,
               "vth": vth2, "kbody": kbody2, "vsub": vsub2, "alpha": saturation2[0],
               "vcrit": saturation2[1], "lambda": saturation2[2],
               "cj0": cj2, "phi": phi2, "mj": mj2, "covs": covs2, "covd": covd2,
               "cch": cch2, "cconst": cconst2},
        "core": {"cmutual": cmutual, "cdrv": float(np.mean(cdrv[:, 1])),
                 "cgtop": ground_cap(extracted, "pa_core", "gtop")},
    }


# -----------------------------------------------------------------------------
#  Model card
# -----------------------------------------------------------------------------

SWITCH_KEYS = ("ron", "von", "vth", "kbody", "vsub", "alpha", "vcrit", "lambda",
               "cj0", "phi", "mj",
               "covs", "covd", "cch")


# The off-resistance is not fitted. The triode sweeps at zero gate give 1.1 to
# 7.9 Mohm for M1 and 5.6 to 39 Mohm for M2 over the corners, so 1 Mohm
# errs towards leakage, which stays a few microwatts against milliwatts of
# output.
def model_card(parameters, roff=1e6):
    lines = []
    for name in ("m1", "m2"):
        values = parameters[name]
        fields = " ".join(f"{key}={values[key]:.6g}" for key in SWITCH_KEYS)
        lines.append(f".model pa_{name} pa_switch {fields} roff={roff:g}")
    core = parameters["core"]
    lines.append(f".param model_cmid    = {parameters['m1']['cconst']:.6g}")
    lines.append(f".param model_cdtop   = {parameters['m2']['cconst']:.6g}")
    lines.append(f".param model_cmutual = {core['cmutual']:.6g}")
    lines.append(f".param model_cdrv    = {core['cdrv']:.6g}")
    lines.append(f".param model_cgtop   = {core['cgtop']:.6g}")
    return "\n".join(lines) + "\n"
