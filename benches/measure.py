# =============================================================================
#  measure.py : waveform figures for the PA benches
# =============================================================================

import functools
import math
import os

import numpy as np

# -----------------------------------------------------------------------------
#  Constants
# -----------------------------------------------------------------------------

F0               = 2.4e9
PERIOD           = 1.0 / F0
LOAD_OHM         = 50.0
POINTS_PER_CYCLE = 256
MIN_PER_CYCLE    = 20        # raw samples a cycle, averaged over the window
MIN_QUIET_POINTS = 50        # raw samples in the quiet window
QUIET_SPAN       = 10e-9
SETTLED_CYCLES   = (30, 40)
STEPPED_CYCLES   = (90, 100)
DRIVE_CYCLES     = (126, 136)
LATE_CYCLES      = 10
WAKE_BAND_DB     = 1.0
AMLIN_POINTS     = (("25", 0.25), ("50", 0.50), ("75", 0.75), ("100", 1.00))

# An upper switch counts as turned on where its Vgs rises through the tt
# threshold of sg13_lv_nmos. A rise counts only from below and to above the
# band.
TOP_ON_VGS       = 0.40
TURN_ON_BAND     = 0.05

# equal units in the pair's top gate divider set it at 0.75 of the rail
GATE_RATIO       = 0.75
GATE_BAND        = 0.02
LEAD_BAND        = 0.05

# Window ends may sit a rounding error past the last printed time point.
TIME_TOLERANCE   = 1e-6 * PERIOD


class MeasureError(Exception):
    pass


# -----------------------------------------------------------------------------
#  Data files
# -----------------------------------------------------------------------------

class Table:

    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.columns = {name: data[:, index] for index, name in enumerate(names)}
        self.scale = data[:, 0]

    def __getitem__(self, name):
        return self.columns[name]

    def starting(self, prefix):
        return [name for name in self.names if name.startswith(prefix)]


def read_table(path, scale, required):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file not found")
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = handle.read().splitlines()

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1)]
    numbered = [(number, fields) for number, fields in numbered if fields]
    if not numbered:
        raise MeasureError(f"{path}: empty file")

    names = numbered[0][1]
    if names[0] != scale:
        raise MeasureError(f"{path}: first column is '{names[0]}', expected '{scale}'")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: repeated column names: {' '.join(repeated)}")
    missing = [name for name in required if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing columns: {' '.join(missing)}")

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        values = []
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {name} is not a number ({field})") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is {field}")
            values.append(value)
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: header only, no data rows")

    data = np.array(rows, dtype=float)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: {scale} is not monotonic")
    return Table(path, names, data)


# -----------------------------------------------------------------------------
#  Time windows
# -----------------------------------------------------------------------------

class Window:

    def __init__(self, table, start, stop, minimum):
        time = table.scale
        if time[0] > start + TIME_TOLERANCE or time[-1] < stop - TIME_TOLERANCE:
            raise MeasureError(
                f"{table.path}: time runs {time[0]:.6g} to {time[-1]:.6g} s, "
                f"window needs {start:.6g} to {stop:.6g} s")
        inside = int(np.count_nonzero((time >= start) & (time <= stop)))
        if inside < minimum:
            raise MeasureError(
                f"{table.path}: {inside} samples in the window, at least {minimum} needed")
        self.table = table
        self.time = time
        self.start = start
        self.stop = stop
        self.interior = (time > start) & (time < stop)

    def piece(self, values):
        ends = np.interp([self.start, self.stop], self.time, values)
        times = np.concatenate(([self.start], self.time[self.interior], [self.stop]))
        samples = np.concatenate(([ends[0]], values[self.interior], [ends[1]]))
        return times, samples

    def mean(self, values):
        times, samples = self.piece(values)
        area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(times))
        return float(area / (self.stop - self.start))

    def least(self, values):
        return float(np.min(self.piece(values)[1]))

    def spread(self, values):
        samples = self.piece(values)[1]
        return float(np.max(samples) - np.min(samples))

    def fraction_above(self, values, level):
        times, samples = self.piece(values)
        before = samples[:-1] - level
        after = samples[1:] - level
        with np.errstate(divide="ignore", invalid="ignore"):
            share = np.where((before > 0) & (after > 0), 1.0,
                    np.where((before <= 0) & (after <= 0), 0.0,
                    np.where(before > 0, before / (before - after),
                                         after / (after - before))))
        return float(np.sum(share * np.diff(times)) / (self.stop - self.start))

    def edges(self, values, low, high):
        times, samples = self.piece(values)
        zones = np.where(samples < low, -1, np.where(samples > high, 1, 0))
        rises, falls = [], []
        outer = zones[0]
        left_low = left_high = None

        for k in range(1, len(samples)):
            before, after = zones[k - 1], zones[k]
            if before == after:
                continue
            t0, t1, x0, x1 = times[k - 1], times[k], samples[k - 1], samples[k]
            if before == -1:
                left_low = crossing(t0, t1, x0, x1, low)
            if before == 1:
                left_high = crossing(t0, t1, x0, x1, high)

            # a swing counts only once it has crossed both levels
            if after == 1:
                if outer == -1 and left_low is not None:
                    rises.append(crossing(t0, t1, x0, x1, high) - left_low)
                outer = 1
            if after == -1:
                if outer == 1 and left_high is not None:
                    falls.append(crossing(t0, t1, x0, x1, low) - left_high)
                outer = -1
        return rises, falls

    def rising_values(self, trigger, level, band, values):
        times, samples = self.piece(trigger)
        kept = []
        armed = False
        pending = None
        for k in range(1, len(samples)):
            if samples[k - 1] < level - band:
                armed, pending = True, None
            if armed and pending is None and samples[k - 1] < level <= samples[k]:
                pending = crossing(times[k - 1], times[k], samples[k - 1], samples[k], level)

            # a rise counts once it has gone on above the band
            if pending is not None and samples[k] > level + band:
                kept.append(pending)
                armed, pending = False, None
        return [float(np.interp(at, self.time, values)) for at in kept]


class CycleWindow(Window):

    def __init__(self, table, first, last):
        super().__init__(table, first * PERIOD, last * PERIOD,
                         MIN_PER_CYCLE * (last - first))
        self.count = POINTS_PER_CYCLE * (last - first)
        self.grid = self.start + np.arange(self.count) * (self.stop - self.start) / self.count

    def harmonic(self, values, order):
        uniform = np.interp(self.grid, self.time, values)
        kernel = np.exp(-2j * np.pi * order * F0 * self.grid)
        return complex(2.0 / self.count * np.sum(uniform * kernel))

    def fundamental(self, values):
        return self.harmonic(values, 1)


def crossing(t0, t1, x0, x1, level):
    if x1 == x0:
        return t0
    return t0 + (level - x0) / (x1 - x0) * (t1 - t0)


# -----------------------------------------------------------------------------
#  Helpers
# -----------------------------------------------------------------------------

def dbm(watts):
    if watts <= 0:
        raise MeasureError(f"power of {watts:.6g} W has no dBm value")
    return 10.0 * math.log10(watts / 1e-3)


def relative_db(amplitude, reference):
    if abs(reference) == 0:
        raise MeasureError("no fundamental to refer the harmonics to")
    if abs(amplitude) == 0:
        raise MeasureError("harmonic of exactly zero has no dBc value")
    return 20.0 * math.log10(abs(amplitude) / abs(reference))


def load_power(amplitude):
    return abs(amplitude) ** 2 / (2.0 * LOAD_OHM)


def phase_deg(value):
    return math.degrees(math.atan2(value.imag, value.real))


def circular_spread(degrees):
    angles = np.sort(np.mod(np.asarray(degrees, dtype=float), 360.0))
    gaps = np.diff(np.concatenate((angles, [angles[0] + 360.0])))
    return float(360.0 - np.max(gaps))


def stability_mu(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1.0 - np.abs(s11) ** 2) / denominator


# -----------------------------------------------------------------------------
#  Stacks
# -----------------------------------------------------------------------------

class Switch:

    def __init__(self, name, gate, drain, source, bulk, feed=None):
        self.name = name
        self.gate = gate
        self.drain = drain
        self.source = source
        self.bulk = bulk
        self.feed = feed


class Stack:
    """Switches bottom first, and the drain supplies as (voltage, current).

    A switch's feed is the current from its drain node into the network, and
    a stack whose records carry every feed prints each switch's current and
    loss. With gate_ratio the upper gates sit at that share of vrail. Without
    it they track the supplies and are judged against their own settled cycle
    means. isolation names the p-well and deep n-well columns of the isolated
    switch. The wake run prints how far lead_gate settles ahead of the bottom
    gate's first rise.
    """

    def __init__(self, switches, supplies, gate_ratio=None, isolation=None,
                 lead_gate=None):
        self.switches = switches
        self.bottom = switches[0]
        self.upper = switches[1:]
        self.supplies = supplies
        self.gate_ratio = gate_ratio
        self.isolation = isolation
        self.lead_gate = lead_gate

    @property
    def nodes(self):
        names = [name for switch in self.switches
                 for name in (switch.gate, switch.drain, switch.source, switch.bulk)]
        if self.isolation:
            names += list(self.isolation)
        return unique(names)

    @property
    def supply_voltages(self):
        return [voltage for voltage, _ in self.supplies]

    @property
    def supply_currents(self):
        return [current for _, current in self.supplies]

    @property
    def feeds(self):
        return [switch.feed for switch in self.switches if switch.feed]

    @property
    def upper_gates(self):
        return [switch.gate for switch in self.upper]


def unique(names):
    return list(dict.fromkeys(names))


# pa_top: M1 (mid, gbot) under M2 (dtop, gtop), both bulks on the core ground
PAIR = Stack(
    switches=(
        #      name      gate     drain    source   bulk
        Switch("bottom", "vgbot", "vmid",  "vgnd",  "vgnd"),
        Switch("top",    "vgtop", "vdtop", "vmid",  "vgnd"),
    ),
    supplies=(("vbot", "ibot"), ("vtop", "itop")),
    gate_ratio=GATE_RATIO,
)

# pa3_top: M1 (n1, gbot), M2 (n2, g2), M3 (dtop, g3), M3's p-well on n2 and
# its deep n-well on dtop. vmid is the middle drain supply here.
PA3 = Stack(
    switches=(
        #      name      gate     drain    source   bulk    feed
        Switch("bottom", "vgbot", "vn1",   "vgnd",  "vgnd", "in1"),
        Switch("middle", "vg2",   "vn2",   "vn1",   "vgnd", "in2"),
        Switch("top",    "vg3",   "vdtop", "vn2",   "vn2",  "idtop"),
    ),
    supplies=(("vbot", "ibot"), ("vmid", "imid"), ("vtop", "itop")),
    isolation=("vn2", "vdtop"),
    lead_gate="vg3",
)


def require_columns(table, names):
    missing = [name for name in names if name not in table.names]
    if missing:
        raise MeasureError(f"{table.path}: missing columns: {' '.join(missing)}")


# -----------------------------------------------------------------------------
#  Terminal stress
# -----------------------------------------------------------------------------

# Each figure is the peak of its first node less its second over the whole
# record. "0" is the bench ground, which is the predriver's own ground. vpre
# is the predriver's output ahead of the top cell's drv strap, and vdrv the
# last inverter's gate after it.
DRIVER_PAIRS = (
    ("inv_n_vgs_v",  "vdrv",  "vgnd"),
    ("inv_n_vgd_v",  "vdrv",  "vgbot"),
    ("inv_n_vds_v",  "vgbot", "vgnd"),
    ("inv_p_vgs_v",  "vdrv",  "vrail"),
    ("inv_p_vgd_v",  "vdrv",  "vgbot"),
    ("inv_p_vds_v",  "vgbot", "vrail"),
    ("pre_n_vgs_v",  "va2",   "0"),
    ("pre_n_vgd_v",  "va2",   "vpre"),
    ("pre_n_vds_v",  "vpre",  "0"),
    ("pre_p_vgs_v",  "va2",   "vrail"),
    ("pre_p_vgd_v",  "va2",   "vpre"),
    ("pre_p_vds_v",  "vpre",  "vrail"),
)
DRIVER_COLUMNS = "vgbot vgnd vdrv vpre va2 vrail".split()


def stress_columns(stack):
    return unique(stack.nodes + DRIVER_COLUMNS)


def from_rest(table):
    if table.scale[0] > TIME_TOLERANCE:
        raise MeasureError(
            f"{table.path}: record starts at {table.scale[0]:.6g} s, "
            "peaks are taken from rest at 0 s")


def record_peak(table, values):
    from_rest(table)
    return float(np.max(np.abs(values)))


def record_most(table, values):
    from_rest(table)
    return float(np.max(values))


def stress(table, stack=PAIR):
    require_columns(table, stress_columns(stack))

    def node(name):
        return 0.0 if name == "0" else table[name]

    pairs = {}
    for switch in stack.switches:
        gate, drain, source = table[switch.gate], table[switch.drain], table[switch.source]
        pairs[f"vgs_{switch.name}_v"] = record_peak(table, gate - source)
        pairs[f"vgd_{switch.name}_v"] = record_peak(table, gate - drain)
        pairs[f"vds_{switch.name}_v"] = record_peak(table, drain - source)
    figures = dict(pairs)

    # drain or source to its own bulk
    figures["vbulk_v"] = max(record_peak(table, table[terminal] - table[switch.bulk])
                             for switch in stack.switches
                             for terminal in (switch.drain, switch.source)
                             if terminal != switch.bulk)

    # Deep n-well to substrate, and the forward bias of either isolation
    # junction, which is positive once the p-well or the substrate rises
    # above the deep n-well.
    if stack.isolation:
        well, deep = (table[name] for name in stack.isolation)
        figures["vnwell_v"] = record_peak(table, deep)
        figures["iso_forward_v"] = record_most(table, np.maximum(well - deep, -deep))

    for name, high, low in DRIVER_PAIRS:
        pairs[name] = record_peak(table, node(high) - node(low))
        figures[name] = pairs[name]

    # group worsts, the bulk being held to its own limit
    figures["inv_pair_v"] = max(value for name, value in pairs.items()
                                if name.startswith("inv_"))
    figures["pre_pair_v"] = max(value for name, value in pairs.items()
                                if name.startswith("pre_"))
    figures["pair_v"] = max(pairs.values())
    return figures


# -----------------------------------------------------------------------------
#  Bench: drive
# -----------------------------------------------------------------------------

def drive_columns(stack):
    return unique(["vsrc", "ven", "vin", "vout"] + stress_columns(stack) + ["im1"]
                  + stack.feeds + stack.supply_currents + ["idd"]
                  + stack.supply_voltages + ["vdd"])



def switch_figures(table, window, stack):
    """Drain current and loss of each switch, from the top down. Each
    switch carries the one above it and the current that the network feeds
    into its own drain."""
    figures, losses = {}, 0.0
    current = 0.0
    for switch in reversed(stack.switches):
        current = current - table[switch.feed]
        loss = window.mean((table[switch.drain] - table[switch.source]) * current)
        figures[f"switch_{switch.name}_mean_ma"] = window.mean(current) * 1e3
        figures[f"switch_{switch.name}_peak_ma"] = record_peak(table, current) * 1e3
        figures[f"switch_{switch.name}_loss_mw"] = loss * 1e3
        losses += loss
    return figures, losses


def drive(folder, file_name="drive.dat", stack=PAIR):
    table = read_table(os.path.join(folder, file_name), "time", drive_columns(stack))
    window = CycleWindow(table, *DRIVE_CYCLES)
    figures = {}

    # power and efficiency
    output = window.fundamental(table["vout"])
    pout = load_power(output)
    pdrain = sum(window.mean(table[voltage] * table[current])
                 for voltage, current in stack.supplies)
    ppre = window.mean(table["vdd"] * table["idd"])
    if pdrain <= 0:
        raise MeasureError(
            f"{table.path}: drain supplies deliver {pdrain * 1e3:.6g} mW, "
            f"{' '.join(stack.supply_currents)} must be the currents out of the supplies")
    figures["pout_dbm"] = dbm(pout)
    figures["pdrain_mw"] = pdrain * 1e3
    figures["de_pct"] = 100.0 * pout / pdrain
    figures["ppre_mw"] = ppre * 1e3
    figures["ptotal_mw"] = (pdrain + ppre) * 1e3

    # output harmonics
    for order in (2, 3):
        harmonic = window.harmonic(table["vout"], order)
        figures[f"h{order}_dbc"] = relative_db(harmonic, output)

    # terminal voltages from rest
    figures.update(stress(table, stack))

    # losses
    losses = 0.0
    for name in table.starting("p_"):
        loss = window.mean(table[name])
        figures[f"loss_{name[2:]}_mw"] = loss * 1e3
        losses += loss
    if len(stack.feeds) == len(stack.switches):
        switches, switch_losses = switch_figures(table, window, stack)
        figures.update(switches)
        losses += switch_losses
    figures["loss_rest_mw"] = (pdrain - pout - losses) * 1e3

    # current in the core's ground strap
    figures["im1_mean_ma"] = window.mean(table["im1"]) * 1e3
    figures["im1_peak_ma"] = record_peak(table, table["im1"]) * 1e3

    # bottom gate
    bottom = stack.bottom
    rail = window.mean(table["vdd"])
    if rail <= 0:
        raise MeasureError(f"{table.path}: vdd averages {rail:.6g} V")
    gate = table[bottom.gate]
    rises, falls = window.edges(gate, 0.1 * rail, 0.9 * rail)
    if not rises or not falls:
        raise MeasureError(
            f"{table.path}: {bottom.gate} has {len(rises)} rising and {len(falls)} "
            "falling edges in the window")
    figures["gbot_rise_ps"] = float(np.mean(rises)) * 1e12
    figures["gbot_fall_ps"] = float(np.mean(falls)) * 1e12
    figures["gbot_edge_ps"] = max(figures["gbot_rise_ps"], figures["gbot_fall_ps"])
    figures["gbot_duty_pct"] = 100.0 * window.fraction_above(gate, 0.5 * rail)

    # drain-source voltage of each switch at its turn-on
    source = table[bottom.source]
    values = window.rising_values(gate - source, 0.5 * rail, TURN_ON_BAND * rail,
                                  table[bottom.drain] - source)
    if not values:
        raise MeasureError(f"{table.path}: {bottom.gate} never rises through half the rail")
    figures["vds_on_bottom_v"] = float(np.mean(values))
    for switch in stack.upper:
        source = table[switch.source]
        values = window.rising_values(table[switch.gate] - source, TOP_ON_VGS, TURN_ON_BAND,
                                      table[switch.drain] - source)
        figures[f"{switch.name}_turn_ons"] = float(len(values))
        if values:
            figures[f"vds_on_{switch.name}_v"] = float(np.mean(values))
    return figures


# The core bench writes the drive bench's columns around the drawn core alone.
def core(folder):
    return drive(folder, "core.dat")


# -----------------------------------------------------------------------------
#  Bench: amlin
# -----------------------------------------------------------------------------

def amlin(folder, stack=PAIR):
    figures = {}
    relative, phases = [], []
    columns = unique(["vsrc", "vout"]
                     + [name for switch in stack.upper for name in (switch.gate, switch.source)]
                     + stack.supply_currents + stack.supply_voltages)

    for label, scale in AMLIN_POINTS:
        path = os.path.join(folder, f"amlin_{label}.dat")
        table = read_table(path, "time", columns)
        window = CycleWindow(table, *SETTLED_CYCLES)
        output = window.fundamental(table["vout"])
        source = window.fundamental(table["vsrc"])
        if abs(output) == 0 or abs(source) == 0:
            raise MeasureError(f"{path}: vout or vsrc has no fundamental")

        level = 20.0 * math.log10(abs(output) / scale)
        relative.append(level)
        phases.append(phase_deg(output / source))
        figures[f"rel_db_{label}"] = level
        for switch in stack.upper:
            figures[f"vgs_{switch.name}_min_v_{label}"] = window.least(
                table[switch.gate] - table[switch.source])
        for current in stack.supply_currents:
            figures[f"{current}_ma_{label}"] = window.mean(table[current]) * 1e3

    figures["line_err_db"] = (max(relative) - min(relative)) / 2.0
    figures["phase_deg"] = circular_spread(phases)
    return figures


# -----------------------------------------------------------------------------
#  Bench: stability
# -----------------------------------------------------------------------------

SPARAMETER_COLUMNS = [f"{name}_{part}" for name in ("s11", "s12", "s21", "s22")
                      for part in ("re", "im")]


def stability(folder):
    path = os.path.join(folder, "stability.dat")
    table = read_table(path, "frequency", SPARAMETER_COLUMNS)
    parameters = {name: table[f"{name}_re"] + 1j * table[f"{name}_im"]
                  for name in ("s11", "s12", "s21", "s22")}
    mu = stability_mu(**parameters)
    if not np.all(np.isfinite(mu)):
        bad = table.scale[~np.isfinite(mu)][0]
        raise MeasureError(f"{path}: mu is undefined at {bad:.6g} Hz")
    worst = int(np.argmin(mu))
    return {"mu_min": float(mu[worst]),
            "f_mu_min_ghz": float(table.scale[worst]) / 1e9}


# -----------------------------------------------------------------------------
#  Bench: quiet
# -----------------------------------------------------------------------------

def quiet_nodes(stack):
    return (["vout"] + [switch.drain for switch in stack.switches] + stack.upper_gates
            + [stack.bottom.gate])


def quiet(folder, stack=PAIR):
    nodes = quiet_nodes(stack)
    currents = ["im1"] + stack.supply_currents + ["idd"]
    table = read_table(os.path.join(folder, "quiet.dat"), "time",
                       nodes + currents + stack.supply_voltages + ["vdd"])
    stop = float(table.scale[-1])
    window = Window(table, stop - QUIET_SPAN, stop, MIN_QUIET_POINTS)
    figures = {"osc_pp_mv": max(window.spread(table[name]) for name in nodes) * 1e3}
    for name in currents:
        figures[f"{name}_rest_ma"] = window.mean(table[name]) * 1e3
    return figures


# -----------------------------------------------------------------------------
#  Bench: function
# -----------------------------------------------------------------------------

def function(folder, stack=PAIR):
    table = read_table(os.path.join(folder, "function.dat"), "time",
                       ["vsrc", "vout"] + stack.supply_voltages)
    before = abs(CycleWindow(table, *SETTLED_CYCLES).fundamental(table["vout"]))
    after = abs(CycleWindow(table, *STEPPED_CYCLES).fundamental(table["vout"]))
    if before == 0 or after == 0:
        raise MeasureError(f"{table.path}: vout has no fundamental")
    return {"step_db": 20.0 * math.log10(after / before)}


# -----------------------------------------------------------------------------
#  Bench: park
# -----------------------------------------------------------------------------

PARK_PADS     = ("low", "rail", "carrier")
PARK_SUPPLIES = ("100", "105")

# en counts as low or high over a window when its mean is within a tenth of
# the rail of 0 V or of the rail
ENABLE_BAND   = 0.1


def late_window(table):
    stop = float(table.scale[-1])
    return Window(table, stop - LATE_CYCLES * PERIOD, stop, MIN_PER_CYCLE * LATE_CYCLES)


def require_enable(table, window, high):
    """A record whose en is not at the state its case names was run wrong."""
    rail = window.mean(table["vdd"])
    level = window.mean(table["ven"])
    if rail <= 0:
        raise MeasureError(f"{table.path}: vdd averages {rail:.6g} V")
    wrong = level < (1 - ENABLE_BAND) * rail if high else level > ENABLE_BAND * rail
    if wrong:
        raise MeasureError(
            f"{table.path}: en averages {level:.6g} V late in the run, "
            f"expected {'high' if high else 'low'} against a {rail:.6g} V rail")


def park(folder, stack=PAIR):
    figures = {}
    totals, pairs, bulks, forwards = [], [], [], []
    currents = ["idd"] + stack.supply_currents
    columns = unique(["vsrc", "ven"] + stress_columns(stack) + ["im1"] + currents
                     + stack.supply_voltages + ["vdd"])

    for pad in PARK_PADS:
        for supply in PARK_SUPPLIES:
            case = f"{pad}_{supply}"
            table = read_table(os.path.join(folder, f"park_{case}.dat"), "time", columns)
            window = late_window(table)
            require_enable(table, window, high=False)
            total = 0.0
            for name in currents:
                current = window.mean(table[name]) * 1e6
                figures[f"{case}_{name}_ua"] = current
                total += abs(current)
            figures[f"{case}_total_ua"] = total
            totals.append(total)

            peaks = stress(table, stack)
            pairs.append(peaks["pair_v"])
            bulks.append(peaks["vbulk_v"])
            if stack.isolation:
                forwards.append(peaks["iso_forward_v"])

    figures["park_ua"] = max(totals)
    figures["park_pair_v"] = max(pairs)
    figures["park_bulk_v"] = max(bulks)
    if forwards:
        figures["park_iso_forward_v"] = max(forwards)

    # pad held at the rail with en high, so M1 conducts
    table = read_table(os.path.join(folder, "held_100.dat"), "time",
                       ["ven", "vdd", "im1"] + currents)
    window = late_window(table)
    require_enable(table, window, high=True)
    for name in currents + ["im1"]:
        figures[f"held_{name}_ma"] = window.mean(table[name]) * 1e3
    return figures


# -----------------------------------------------------------------------------
#  Bench: burst
# -----------------------------------------------------------------------------

BURST_RUNS     = ("sequence", "wake", "fall", "toggle")

# The floor is taken in the sequence after the supplies have ramped down and
# before the carrier stops, against the full output late in the hold.
FLOOR_CYCLES         = (206, 216)
FULL_CYCLES          = (138, 148)
FLOOR_SUPPLY_CYCLES  = 8
FLOOR_CARRIER_CYCLES = 48        # four of the input termination's time constants
CARRIER_STEADY       = 0.9
ZERO_SUPPLY_V        = 1e-6


def burst_columns(stack):
    return unique(["vsrc", "ven", "vout"] + stress_columns(stack) + ["vdd"]
                  + stack.supply_voltages + ["im1"])


def first_rise(table, values, level, after=None):
    """Time at which values first rise through level, after a given time."""
    time = table.scale
    rising = (values[:-1] < level) & (values[1:] >= level)
    if after is not None:
        rising &= time[1:] > after
    found = np.nonzero(rising)[0]
    if found.size == 0:
        return None
    k = int(found[0])
    return crossing(time[k], time[k + 1], values[k], values[k + 1], level)


def half_rail(table):
    time = table.scale
    span = float(time[-1] - time[0])
    if span <= 0:
        raise MeasureError(f"{table.path}: record has no length")
    level = 0.5 * float(np.trapezoid(table["vdd"], time)) / span
    if level <= 0:
        raise MeasureError(f"{table.path}: vdd averages {2 * level:.6g} V")
    return level


def enable_time(table):
    level = half_rail(table)
    enabled = first_rise(table, table["ven"], level)
    if enabled is None:
        raise MeasureError(f"{table.path}: ven never rises through {level:.6g} V")
    return enabled


def last_outside(ends, outside, enabled):
    late = outside & (ends > enabled)
    return float(ends[late][-1] - enabled) if np.any(late) else 0.0


def gate_targets(stack, gates, rails):
    """Each upper gate's level in every cycle: its share of the rail, or the
    mean of its last cycles where it tracks the supplies."""
    if stack.gate_ratio:
        return {gate: stack.gate_ratio * rails for gate in gates}
    return {gate: np.full(len(means), float(np.mean(means[-LATE_CYCLES:])))
            for gate, means in gates.items()}


def wake(table, stack=PAIR):
    enabled = enable_time(table)
    stop = float(table.scale[-1])
    count = int(math.floor((stop + TIME_TOLERANCE) / PERIOD))

    # The settled amplitude is the mean of the last 10 cycles, so en must
    # rise before them or the reference holds the off state.
    if (count - LATE_CYCLES) * PERIOD < enabled:
        raise MeasureError(
            f"{table.path}: en rises at {enabled:.6g} s, after the start of the "
            f"last {LATE_CYCLES} whole cycles")

    # en must still be high where the settled reference is taken
    require_enable(table, Window(table, (count - LATE_CYCLES) * PERIOD, count * PERIOD,
                                 MIN_PER_CYCLE * LATE_CYCLES), high=True)

    # carrier cycles from t = 0
    amplitudes, rails = np.zeros(count), np.zeros(count)
    gates = {gate: np.zeros(count) for gate in stack.upper_gates}
    for k in range(count):
        window = CycleWindow(table, k, k + 1)
        amplitudes[k] = abs(window.fundamental(table["vout"]))
        for gate, means in gates.items():
            means[k] = window.mean(table[gate])
        rails[k] = window.mean(table["vrail"])
    ends = PERIOD * np.arange(1, count + 1)

    # output within its band of the settled amplitude
    settled = float(np.mean(amplitudes[-LATE_CYCLES:]))
    if settled <= 0:
        raise MeasureError(f"{table.path}: vout has no settled fundamental")
    band = 10 ** (WAKE_BAND_DB / 20)
    output_out = (amplitudes < settled / band) | (amplitudes > settled * band)

    # upper gates at their bias
    gate_out = np.zeros(count, dtype=bool)
    for gate, target in gate_targets(stack, gates, rails).items():
        gate_out |= ~((target > 0) & (np.abs(gates[gate] - target) <= GATE_BAND * target))

    figures = {"wake_out_ns": last_outside(ends, output_out, enabled) * 1e9}
    if gate_out[-1]:
        figures["wake_gate_ns"] = (stop - enabled) * 1e9
        figures["gate_at_bias"] = 0.0
    else:
        figures["wake_gate_ns"] = last_outside(ends, gate_out, enabled) * 1e9
        figures["gate_at_bias"] = 1.0
    figures["wake_ns"] = max(figures["wake_out_ns"], figures["wake_gate_ns"])

    # A positive lead means the gate was up before the bottom gate's first
    # rise. Cycle means remove the ripple that the drive couples onto the
    # gate, so the gate's moment is the end of a cycle.
    if stack.lead_gate:
        means = gates[stack.lead_gate]
        level = float(np.mean(means[-LATE_CYCLES:]))
        if level <= 0:
            raise MeasureError(f"{table.path}: {stack.lead_gate} settles at {level:.6g} V")
        outside = np.nonzero(np.abs(means - level) > LEAD_BAND * level)[0]
        ready = float(ends[outside[-1]]) if outside.size else 0.0
        rise = first_rise(table, table[stack.bottom.gate], half_rail(table), after=enabled)
        if rise is None:
            raise MeasureError(
                f"{table.path}: {stack.bottom.gate} never rises through half the rail "
                "after en rises")
        figures[f"{stack.lead_gate[1:]}_lead_ns"] = (rise - ready) * 1e9
    return figures


def envelope_floor(table, stack=PAIR):
    """Output with the carrier running and every drain supply at zero."""
    first, last = FLOOR_CYCLES

    # sources at exactly zero, the drains rung down
    supplies = Window(table, (first - FLOOR_SUPPLY_CYCLES) * PERIOD, last * PERIOD,
                      MIN_PER_CYCLE * (last - first + FLOOR_SUPPLY_CYCLES))
    for name in stack.supply_voltages:
        level = float(np.max(np.abs(supplies.piece(table[name])[1])))
        if level > ZERO_SUPPLY_V:
            raise MeasureError(
                f"{table.path}: {name} reaches {level:.6g} V in cycles "
                f"{first - FLOOR_SUPPLY_CYCLES} to {last}, the floor needs it at zero")

    # carrier steady since the input termination charged
    carrier = [abs(CycleWindow(table, k, k + 1).fundamental(table["vsrc"]))
               for k in range(first - FLOOR_CARRIER_CYCLES, last)]
    if max(carrier) <= 0 or min(carrier) < CARRIER_STEADY * max(carrier):
        raise MeasureError(
            f"{table.path}: carrier is not steady in cycles "
            f"{first - FLOOR_CARRIER_CYCLES} to {last}")

    window = CycleWindow(table, first, last)
    require_enable(table, window, high=True)
    floor_amplitude = abs(window.fundamental(table["vout"]))
    if floor_amplitude == 0:
        raise MeasureError(f"{table.path}: vout has no fundamental at the floor")

    # full output, supplies flat at their settled level
    full = CycleWindow(table, *FULL_CYCLES)
    for name in stack.supply_voltages:
        if full.spread(table[name]) > ZERO_SUPPLY_V or full.mean(table[name]) <= 0:
            raise MeasureError(
                f"{table.path}: {name} is not flat and positive in cycles "
                f"{FULL_CYCLES[0]} to {FULL_CYCLES[1]}")
    full_amplitude = abs(full.fundamental(table["vout"]))
    if full_amplitude == 0:
        raise MeasureError(f"{table.path}: vout has no fundamental at full supply")

    return {"floor_dbm": dbm(load_power(floor_amplitude)),
            "floor_db": 20.0 * math.log10(full_amplitude / floor_amplitude)}


def require_start_high(table):
    require_enable(table, Window(table, 0.0, LATE_CYCLES * PERIOD,
                                 MIN_PER_CYCLE * LATE_CYCLES), high=True)


def require_dip(table):
    rail = float(np.mean(table["vdd"]))
    if not np.any(table["ven"] < 0.5 * rail):
        raise MeasureError(f"{table.path}: en never falls through half of vdd")


def enable_fall(table):
    time, ven, rail = table.scale, table["ven"], float(np.mean(table["vdd"]))
    falling = np.nonzero((ven[:-1] >= 0.5 * rail) & (ven[1:] < 0.5 * rail))[0]
    if falling.size == 0:
        raise MeasureError(f"{table.path}: en never falls through half of vdd")
    k = int(falling[0])
    return crossing(time[k], time[k + 1], ven[k], ven[k + 1], 0.5 * rail)


def before_fall(table, fell, gate):
    """Mean of a gate over the last whole cycles before en falls."""
    last = int(fell / PERIOD)
    if last < LATE_CYCLES:
        raise MeasureError(
            f"{table.path}: en falls in cycle {last}, {LATE_CYCLES} whole cycles "
            "are needed before it")
    level = CycleWindow(table, last - LATE_CYCLES, last).mean(table[gate])
    if level <= 0:
        raise MeasureError(f"{table.path}: {gate} averages {level:.6g} V before en falls")
    return level


def park_delay(table, stack=PAIR):
    """From en falling through half the rail to the later upper gate's cycle
    mean falling under half of its bias."""
    fell = enable_fall(table)
    count = int(math.floor((float(table.scale[-1]) + TIME_TOLERANCE) / PERIOD))
    delays = []
    for gate in stack.upper_gates:
        if not stack.gate_ratio:
            reference = before_fall(table, fell, gate)

        # a gate that never parks reads the rest of the record, so a bound on
        # the delay fails it
        delay = None
        for cycle in range(int(fell / PERIOD) + 1, count):
            window = CycleWindow(table, cycle, cycle + 1)
            if stack.gate_ratio:
                reference = stack.gate_ratio * window.mean(table["vrail"])
            if window.mean(table[gate]) < 0.5 * reference:
                delay = (cycle + 1) * PERIOD - fell
                break
        delays.append((count * PERIOD - fell, 0.0) if delay is None else (delay, 1.0))
    return max(delay for delay, _ in delays), min(parked for _, parked in delays)


def toggle_gate(table, stack=PAIR):
    """Upper gates late in the toggle run: the pair's as a share of the
    rail, a tracking gate as its departure from its level before the dip."""
    late = late_window(table)
    if stack.gate_ratio:
        return {"toggle_gate_ratio": late.mean(table[stack.upper_gates[-1]])
                / late.mean(table["vrail"])}
    fell = enable_fall(table)
    return {"toggle_gate_dev_pct": 100.0 * max(
        abs(late.mean(table[gate]) / before_fall(table, fell, gate) - 1.0)
        for gate in stack.upper_gates)}


def burst(folder, stack=PAIR):
    figures = {}
    pairs, bulks, forwards = [], [], []
    tables = {}

    currents = []

    for run in BURST_RUNS:
        table = read_table(os.path.join(folder, f"burst_{run}.dat"), "time",
                           burst_columns(stack))
        peaks = stress(table, stack)
        figures.update({f"{run}_{name}": value for name, value in peaks.items()})
        pairs.append(peaks["pair_v"])
        bulks.append(peaks["vbulk_v"])
        if stack.isolation:
            forwards.append(peaks["iso_forward_v"])
        currents.append(record_peak(table, table["im1"]) * 1e3)
        figures[f"{run}_im1_peak_ma"] = currents[-1]
        tables[run] = table

    # en as each run names it
    for run in ("fall", "toggle"):
        require_start_high(tables[run])
    require_enable(tables["fall"], late_window(tables["fall"]), high=False)
    require_enable(tables["toggle"], late_window(tables["toggle"]), high=True)
    require_dip(tables["toggle"])

    # the fall run parks the upper gates, and a short en low leaves them at
    # their bias
    delay, parked = park_delay(tables["fall"], stack)
    figures["fall_park_ns"] = delay * 1e9
    figures["fall_gate_parked"] = parked
    figures.update(toggle_gate(tables["toggle"], stack))

    figures["pair_v"] = max(pairs)
    figures["bulk_v"] = max(bulks)
    if forwards:
        figures["iso_forward_v"] = max(forwards)

    # M1's current for the drawn metal: peak over every run, mean in the hold
    figures["im1_peak_ma"] = max(currents)
    figures["im1_hold_ma"] = CycleWindow(tables["sequence"], *FULL_CYCLES).mean(
        tables["sequence"]["im1"]) * 1e3
    if figures["im1_hold_ma"] <= 0:
        raise MeasureError(f"{tables['sequence'].path}: im1 averages "
                           f"{figures['im1_hold_ma']:.6g} mA at full supply")
    figures.update(envelope_floor(tables["sequence"], stack))
    figures.update(wake(tables["wake"], stack))
    return figures


# -----------------------------------------------------------------------------
#  Bench: start
# -----------------------------------------------------------------------------

def start(folder, stack=PAIR):
    columns = [name for name in burst_columns(stack) if name not in stack.supply_voltages]
    table = read_table(os.path.join(folder, "start.dat"), "time", columns)
    figures = stress(table, stack)
    figures["im1_peak_ma"] = record_peak(table, table["im1"]) * 1e3
    return figures


# -----------------------------------------------------------------------------
#  Bench: bias
# -----------------------------------------------------------------------------

BIAS_GATE    = PAIR.upper_gates[-1]
BIAS_COLUMNS = ["ven", BIAS_GATE, "vrail", "vdd"]
READY_BAND   = 0.01


def gate_ready(table):
    """From en rising through half the rail to the last moment the top gate
    is outside 1 % of its bias, 0.75 of the rail at each sample."""
    enabled = enable_time(table)
    time = table.scale
    target = GATE_RATIO * table["vrail"]
    if np.any(target[time >= enabled] <= 0):
        raise MeasureError(f"{table.path}: vrail is not positive after en rises")

    # A gate still outside the band at the end reads the rest of the record,
    # so a bound on the figure fails it.
    distance = np.abs(table[BIAS_GATE] - target) - READY_BAND * np.abs(target)
    outside = np.nonzero(distance > 0)[0]
    if outside.size == 0:
        return 0.0
    k = int(outside[-1])
    if k == len(time) - 1:
        return float(time[-1] - enabled)
    left = crossing(time[k], time[k + 1], distance[k], distance[k + 1], 0.0)
    return max(float(left - enabled), 0.0)


def bias(folder):
    table = read_table(os.path.join(folder, "bias.dat"), "time", BIAS_COLUMNS)
    return {"gtop_ready_ns": gate_ready(table) * 1e9}


# -----------------------------------------------------------------------------
#  Bench: pa3 bias
# -----------------------------------------------------------------------------

PA3_BIAS_COLUMNS = "ven vg2 vg3 vrail vdd".split()
SETTLED_SPAN     = 2e-9


def settled_ready(table, column):
    """From en rising through half the rail to the last moment the gate is
    outside 1 % of its level over the last 2 ns of the record."""
    enabled = enable_time(table)
    time, values = table.scale, table[column]
    if time[-1] - SETTLED_SPAN <= enabled:
        raise MeasureError(f"{table.path}: en rises within the last "
                           f"{SETTLED_SPAN * 1e9:.6g} ns of the record")
    level = Window(table, time[-1] - SETTLED_SPAN, time[-1], MIN_QUIET_POINTS).mean(values)
    if level <= 0:
        raise MeasureError(f"{table.path}: {column} settles at {level:.6g} V")
    distance = np.abs(values - level) - READY_BAND * level
    outside = np.nonzero((distance > 0) & (time >= enabled))[0]
    if outside.size == 0:
        return 0.0, level
    k = int(outside[-1])
    if k == len(time) - 1:
        return float(time[-1] - enabled), level
    left = crossing(time[k], time[k + 1], distance[k], distance[k + 1], 0.0)
    return max(float(left - enabled), 0.0), level


def pa3_bias(folder):
    table = read_table(os.path.join(folder, "bias.dat"), "time", PA3_BIAS_COLUMNS)
    figures = {}
    for name, column in (("g2", "vg2"), ("g3", "vg3")):
        ready, level = settled_ready(table, column)
        figures[f"{name}_ready_ns"] = ready * 1e9
        figures[f"{name}_v"] = level
    return figures


BENCHES = {
    "drive":     drive,
    "core":      core,
    "amlin":     amlin,
    "stability": stability,
    "quiet":     quiet,
    "function":  function,
    "park":      park,
    "burst":     burst,
    "start":     start,
    "bias":      bias,
}

# three-device stack, same records and file names
BENCHES.update({
    f"pa3_{name}": functools.partial(BENCHES[name], stack=PA3)
    for name in ("drive", "amlin", "quiet", "function", "park", "burst", "start")
})
BENCHES["pa3_bias"] = pa3_bias
