# =============================================================================
#  pa_bias.py : layout of the top gate bias divider
# =============================================================================
#
# Run as: klayout -zz -r layout/pa_bias.py  (KLAYOUT_PATH at the kit's klayout)
#
# The four divider units are drawn as eight 6.675 um halves in one row,
# dummy B1 B2 B3 T T B3 B2 B1 dummy, each unit's halves mirror-wise about the
# row's centre, so a linear gradient along the row leaves the ratio at 0.75.
# The lower heads join each unit's halves, one metal for each nesting depth
# (T on Metal1, B3 on Metal2, B2 on Metal3, B1 on Metal4), and the upper
# heads carry the chain's nodes. Both dummies are shorted to vss.
#
# Current densities are from the SG13G2 Process Specification, section 2.15
# (Maximum Current Densities, 11 years at 105 C), and section 2.8 for rppd
# (1.2 mA per um of width). They limit the time-averaged current. The burst
# bench at 105 % supplies (tt and fast_cold, bias block as schematic with
# sense sources) gives the largest currents at fast_cold. Both the mean and
# the peak are held on the divider, header and pull-down paths. The delay's
# reset through xndly is held to its mean only, as the core's columns are.
#
#   header      0.21 mA mean (sequence run), 0.70 mA peak (en rising)
#   pull-down   0.026 mA mean (fall run, one park in 80 ns), 1.89 mA peak (park)
#   xndly       0.014 mA mean (wake run), 1.40 mA peak (dly reset as en rises),
#               Metal2 0.3 um = 0.6 mA, Metal3 0.4 um = 0.8 mA, 3 TopVia1 = 4.2 mA
#
#   header column      0.70 mA / 8 drain columns = 0.09 mA of 0.36 mA (Metal1 0.21 um)
#   header Via1        10 per drain column x 0.4 mA      = 4.0 mA
#   head strap         Metal2 1.0 um x 2 mA/um           = 2.0 mA
#   upper head Via1    8 x 0.4 mA                        = 3.2 mA (top unit, tap, xrseries)
#   rppd               2 um x 1.2 mA/um                  = 2.4 mA
#   T joint            Metal1 0.93 um                    = 0.93 mA
#   B1 to B3 joints    Metal1 0.36 um, Metal2 to Metal4 0.36 um = 0.36 and 0.72 mA,
#                      above the 0.2 mA that the lower units carry
#   tap and gtop       Metal2 1.0 um                     = 2.0 mA
#   pull-down column   11 contacts x 0.3 mA = 3.3 mA, 9 Via1 x 0.4 mA = 3.6 mA,
#                      Metal2 1.0 um on each side        = 2.0 mA
#   rails              Metal1 2 um + Metal2 2 um         = 2.0 + 4.0 mA
#
# Series resistance uses the typical values of the SG13G2 Process
# Specification, sections 2.13 (Metal1 110, Metal2 88 mohm/sq) and 2.14
# (Via1 9 ohm a cut).
#
#   gtop, tap to port   Via1 9 / 8 at the top unit               1.13 ohm
#                       tap strap 14.5 um / 1.0 um x 88 mohm     1.28
#                       its 0.5 um neck at 0.36 um and head      0.22
#                       Via1 9 / 8 at each head of xrseries      2.25
#                       gtop strap 2.0 um / 1.0 um x 88 mohm     0.18
#                       total, beside xrseries' 100 ohm          5.1 ohm
#   head                header Via1 9 / 80, head strap 11.4 sq,
#                       Via1 9 / 8 at the top unit               2.2 ohm
#   divider to vss      Metal1 0.4 um, 8.9 um down from B3       2.5 ohm
#   rails               Metal1 and Metal2 in parallel, 49 mohm/sq:
#                       vdd12 port to the header, 7.7 sq         0.38 ohm
#                       vss port to the pull-down, 13 sq         0.64 ohm

import sys

import pya

sys.path.insert(0, "layout")
from drawing import PITCH, begin, box, cuts, label, pcell, stack  # noqa: E402

output = globals().get("output", "build/gds/pa_bias.gds")
layout, top, layer = begin("pa_bias")


# -----------------------------------------------------------------------------
#  Floorplan
# -----------------------------------------------------------------------------
RAIL      = 2.0                    # rail height, vss at y = 0, vdd12 at Y_VDD
Y_VDD     = 28.6
X_CAP     = 0.6                    # xcdly, Metal5 plate 0.6 um round
Y_CAP     = 3.2
CAP       = 25.8
X_DLY     = 30.6                   # xrdly strips, 2 um pitch
DLY_L     = 24.34
Y_N       = 3.0                    # NMOS row, active bottom
Y_P       = 17.6                   # PMOS row and header, active bottom
X_ROW     = 52.0                   # divider row
Y_ROW     = 4.0
ROW_PITCH = 3.0
HALF_L    = 6.675
X_HEAD    = X_ROW + 5.0
X_SERIES  = X_ROW + 31.0
X_PULL    = X_ROW + 34.5
X_END     = X_PULL + 2.6

# Metal3 tracks between the NMOS and PMOS rows, bottom edges
TRACK = {"en": 8.2, "dly": 9.1, "dlyb": 10.0, "park": 10.9}
TRACK_W = 0.4


# -----------------------------------------------------------------------------
#  Single-finger transistors
# -----------------------------------------------------------------------------
# Columns are widened to 0.21 um to hold Via1, as in the core. The gate is
# contacted on the row's channel side, on a poly pad left of the source
# column or right of the drain column, so that its drop clears the drain's.
def column(x, y, width, k):
    left = x + 0.045 + k * PITCH
    box("Metal1", left, y, left + 0.21, y + width)
    return left


def gate(x, y, width, side, offset=-0.095):
    """Poly pad, contact and Metal1 to Metal2 at the channel side of a
    finger at x, the pad's centre at x + offset; returns the centre."""
    centre_x = x + offset
    if side > 0:
        centre_y = y + width + 0.45
        box("GatPoly", x + 0.34, y + width, x + 0.47, y + width + 0.60)
    else:
        centre_y = y - 0.45
        box("GatPoly", x + 0.34, y - 0.60, x + 0.47, y)
    bar0, bar1 = min(centre_x - 0.15, x + 0.34), max(centre_x + 0.15, x + 0.47)
    box("GatPoly", bar0, centre_y - 0.15, bar1, centre_y + 0.15)
    box("Cont", centre_x - 0.08, centre_y - 0.08, centre_x + 0.08, centre_y + 0.08)
    box("Metal1", centre_x - 0.18, centre_y - 0.18, centre_x + 0.18, centre_y + 0.18)
    box("Via1", centre_x - 0.095, centre_y - 0.095, centre_x + 0.095, centre_y + 0.095)
    box("Metal2", centre_x - 0.15, centre_y - 0.15, centre_x + 0.15, centre_y + 0.15)
    return centre_x, centre_y


def to_track(x, y, net, metal):
    """Vertical drop 0.3 um wide from (x, y) on metal to the net's track."""
    bottom = TRACK[net]
    y0, y1 = sorted((y, bottom + TRACK_W if y < bottom else bottom))
    box(metal, x - 0.15, y0, x + 0.15, y1)
    via = "Via2" if metal == "Metal2" else "Via3"
    box(via, x - 0.095, bottom + 0.105, x + 0.095, bottom + 0.295)
    box(metal, x - 0.15, bottom, x + 0.15, bottom + TRACK_W)


def nmos(x, width, gate_net, drain_net):
    pcell("nmos", x, Y_N, w=f"{width:g}u", l="0.13u", ng="1")
    source = column(x, Y_N, width, 0)
    box("Metal1", source, RAIL, source + 0.21, Y_N)
    drain = column(x, Y_N, width, 1)
    cuts("Via1", drain + 0.01, Y_N + 0.10, drain + 0.20, Y_N + width - 0.10)
    box("Metal2", drain - 0.045, Y_N + 0.05, drain + 0.255, Y_N + width - 0.05)
    if drain_net:
        to_track(drain + 0.105, Y_N + 0.05, drain_net, "Metal2")
    pad = gate(x, Y_N, width, +1)
    to_track(*pad, gate_net, "Metal2")


def pmos(x, width, gate_net, drain_net, source=True, offset=-0.095):
    pcell("pmos", x, Y_P, w=f"{width:g}u", l="0.13u", ng="1")
    left = column(x, Y_P, width, 0)
    if source:
        box("Metal1", left, Y_P + width, left + 0.21, Y_VDD)
    drain = column(x, Y_P, width, 1)
    if drain_net:
        stack(drain - 0.045, Y_P + 0.05, drain + 0.255, Y_P + width - 0.05, "Metal1", "Metal4")
        to_track(drain + 0.105, Y_P + 0.05, drain_net, "Metal4")
    centre_x, centre_y = gate(x, Y_P, width, -1, offset)
    stack(centre_x - 0.15, centre_y - 0.45, centre_x + 0.15, centre_y + 0.15, "Metal2", "Metal4")
    to_track(centre_x, centre_y, gate_net, "Metal4")
    return drain


# -----------------------------------------------------------------------------
#  Rails
# -----------------------------------------------------------------------------
box("Metal1", 0.0, 0.0, X_END, RAIL)
stack(0.0, 0.0, X_END, RAIL, "Metal1", "Metal2")
pcell("ptap1", X_DLY, 0.5, w=f"{X_END - X_DLY - 0.5:.2f}u", l="1u")
label("vss", "Metal2", X_ROW + 3.0, 0.0, X_ROW + 13.0, RAIL)

X_VDD0, X_VDD1 = 40.8, X_HEAD + 9.0
stack(X_VDD0, Y_VDD, X_VDD1, Y_VDD + RAIL, "Metal1", "Metal2")
pcell("ntap1", X_VDD0 + 0.3, Y_VDD + 0.5, w=f"{X_VDD1 - X_VDD0 - 0.6:.2f}u", l="1u")
box("NWell", X_VDD0, Y_P - 0.31, X_HEAD + 8.77, Y_VDD + 1.74)
label("vdd12", "Metal2", X_VDD0, Y_VDD, X_VDD0 + 10.0, Y_VDD + RAIL)

# -----------------------------------------------------------------------------
#  Park delay
# -----------------------------------------------------------------------------
# xcdly: bottom plate down to vss, top plate out to the dly column
pcell("cmim", X_CAP, Y_CAP, w=f"{CAP}u", l=f"{CAP}u")
box("Metal5", X_CAP + 0.4, 0.2, X_CAP + CAP - 0.4, Y_CAP)
stack(X_CAP + 0.4, 0.2, X_CAP + CAP - 0.4, RAIL - 0.2, "Metal2", "Metal5")

X_DCOL = X_CAP + CAP + 1.4
stack(X_DCOL, Y_CAP - 0.43, X_DCOL + 2.0, TRACK["dly"] + TRACK_W, "Metal1", "Metal3")
stack(X_DCOL, Y_CAP + 2.8, X_DCOL + 2.0, TRACK["dly"] + TRACK_W, "Metal3", "TopMetal1")
box("TopMetal1", X_CAP + CAP - 2.0, Y_CAP + 2.8, X_DCOL + 2.0, TRACK["dly"] + TRACK_W)

# xrdly: five strips in series, chg at the top of the last, dly at the
# bottom of the first
for index in range(5):
    pcell("rppd", X_DLY + 2.0 * index, Y_CAP, w="1u", l=f"{DLY_L}u")
low, high = Y_CAP - 0.43, Y_CAP - 0.07
up, up_high = Y_CAP + DLY_L + 0.07, Y_CAP + DLY_L + 0.43
box("Metal1", X_DCOL, low, X_DLY + 0.98, high)
for first in (0, 2):
    x = X_DLY + 2.0 * first
    box("Metal1", x + 0.02, up, x + 2.98, up_high)
    box("Metal1", x + 2.02, low, x + 4.98, high)
X_CHG = X_DLY + 8.0
stack(X_CHG + 0.02, up, X_CHG + 0.98, up_high, "Metal1", "Metal2")

# -----------------------------------------------------------------------------
#  Threshold inverter and park NOR
# -----------------------------------------------------------------------------
nmos(42.0, 4, "en", "dly")                      # xndly
nmos(44.0, 1, "dly", "dlyb")                    # xnthr
nmos(46.0, 3, "en", "park")                     # xnen
nmos(48.0, 1, "dlyb", "park")                   # xnpk

drain = pmos(41.6, 2, "en", None)               # xpdly, drain to xrdly
box("Metal1", drain - 0.045, Y_P + 0.05, drain + 0.255, Y_P + 1.95)
cuts("Via1", drain + 0.01, Y_P + 0.10, drain + 0.20, Y_P + 1.90)
box("Metal2", drain - 0.045, Y_P + 0.05, drain + 0.255, up_high)
box("Metal2", X_CHG + 0.02, up, drain + 0.255, up_high)
pmos(44.0, 2, "dly", "dlyb")                    # xpthr
pmos(46.5, 8, "en", None)                       # xpen, drain shared with xppk
pmos(46.5 + PITCH, 8, "dlyb", "park", source=False, offset=1.3)      # xppk

for net, (x0, x1) in {"en": (41.2, 46.7), "dly": (X_DCOL, 44.2),
                      "dlyb": (43.6, 48.6), "park": (46.3, X_PULL + 2.2)}.items():
    box("Metal3", x0, TRACK[net], x1, TRACK[net] + TRACK_W)
label("en", "Metal3", 41.2, TRACK["en"], 42.2, TRACK["en"] + TRACK_W)

# -----------------------------------------------------------------------------
#  Header
# -----------------------------------------------------------------------------
# Sixteen fingers; sources up to the rail, drains on a Metal2 bar down to
# the top unit, gates on a poly bar below with park at its left end.
pcell("pmos", X_HEAD, Y_P, w="160u", l="0.13u", ng="16")
for k in range(17):
    left = column(X_HEAD, Y_P, 10.0, k)
    if k % 2 == 0:
        box("Metal1", left, Y_P + 10.0, left + 0.21, Y_VDD)
    else:
        cuts("Via1", left + 0.01, Y_P + 3.05, left + 0.20, Y_P + 6.95)
box("Metal2", X_HEAD, Y_P + 3.0, X_HEAD + 8.46, Y_P + 7.0)
poly0, poly1 = X_HEAD + 0.34, X_HEAD + 0.34 + 15 * PITCH + 0.13
box("GatPoly", poly0, Y_P - 1.25, poly1, Y_P - 0.18)
cuts("Cont", poly0 + 0.07, Y_P - 0.96, poly1 - 0.07, Y_P - 0.40)
box("Metal1", X_HEAD - 2.5, Y_P - 1.25, poly1, Y_P - 0.25)
stack(X_HEAD - 2.5, Y_P - 1.25, X_HEAD - 1.5, Y_P - 0.25, "Metal1", "Metal3")
box("Metal3", X_HEAD - 2.5, TRACK["park"], X_HEAD - 1.5, Y_P - 0.25)

# -----------------------------------------------------------------------------
#  Divider row
# -----------------------------------------------------------------------------
ROW = ["dummy", "bot1", "bot2", "bot3", "top", "top", "bot3", "bot2", "bot1", "dummy"]
for index in range(len(ROW)):
    pcell("rppd", X_ROW + ROW_PITCH * index, Y_ROW, w="2u", l=f"{HALF_L}u")


def head(index, upper):
    x = X_ROW + ROW_PITCH * index
    y = Y_ROW + HALF_L + 0.07 if upper else Y_ROW - 0.43
    return x + 0.02, y, x + 1.98, y + 0.36


# Lower heads join the halves of each unit, one metal for each nesting depth
for depth, metal in enumerate(["Metal1", "Metal2", "Metal3", "Metal4"]):
    left, right = head(4 - depth, False), head(5 + depth, False)
    if depth:
        stack(*left, "Metal1", metal)
        stack(*right, "Metal1", metal)
    box(metal, left[0], left[1], right[2], left[3])
box("Metal1", head(4, False)[0], Y_ROW - 1.0, head(5, False)[2], Y_ROW - 0.07)

# Upper heads: bot1 and bot2 on Metal1, the tap on Metal2 to xrseries
for first in (1, 6):
    left, right = head(first, True), head(first + 1, True)
    box("Metal1", left[0], left[1], right[2], left[3])
# Heads on the gate's charging path get Metal1 out to 1 um, for two rows of
# Via1 instead of one.
for index in (4, 5, 8):
    x0, y0, x1, y1 = head(index, True)
    stack(x0, y0, x1, y0 + 1.0, "Metal1", "Metal2")

# head, from the header's drain bar
x = X_ROW + ROW_PITCH * 4
box("Metal2", x + 0.5, head(4, True)[1], x + 1.5, Y_P + 7.0)

# B3's far half and both dummies down to the vss rail
x0, y0, x1, y1 = head(3, True)
box("Metal1", x0 - 0.72, y0, x1, y1)
box("Metal1", x0 - 0.72, RAIL, x0 - 0.32, y1)
for index, outer in ((0, -1), (9, 1)):
    x = X_ROW + ROW_PITCH * index
    rail_x = x - 0.7 if outer < 0 else x + 2.3
    for upper in (False, True):
        x0, y0, x1, y1 = head(index, upper)
        box("Metal1", min(x0, rail_x), y0, max(x1, rail_x + 0.4), y1)
    box("Metal1", rail_x, RAIL, rail_x + 0.4, y1)

# -----------------------------------------------------------------------------
#  Series resistor and pull-down
# -----------------------------------------------------------------------------
Y_SERIES = Y_ROW + HALF_L + 0.5
pcell("rppd", X_SERIES, Y_SERIES, w="2u", l="0.5u")
series_low = (X_SERIES + 0.02, Y_SERIES - 0.43, X_SERIES + 1.98, Y_SERIES - 0.07)
series_high = (X_SERIES + 0.02, Y_SERIES + 0.57, X_SERIES + 1.98, Y_SERIES + 0.93)
stack(series_low[0], series_low[3] - 1.0, series_low[2], series_low[3], "Metal1", "Metal2")
stack(series_high[0], series_high[1], series_high[2], series_high[1] + 1.0, "Metal1", "Metal2")
x0, y0, x1, y1 = head(5, True)
box("Metal2", x0, y0, series_low[2], y1)
box("Metal2", x0, y0, X_SERIES - 0.5, y0 + 1.0)

# Both sides of the pull-down get 1 um of Metal2 for its peak current, and
# the gate pad sits 2 um right to clear the drain's.
pcell("nmos", X_PULL, Y_N, w="4u", l="0.13u", ng="1")
gtop_top = series_high[1] + 1.0
for k, (x0, x1, y0, y1) in enumerate([(X_PULL - 0.75, X_PULL + 0.255, RAIL - 1.0, Y_N + 3.95),
                                      (X_PULL + 0.51, X_PULL + 1.51, Y_N + 0.05, gtop_top)]):
    left = column(X_PULL, Y_N, 4.0, k)
    cuts("Via1", left + 0.01, Y_N + 0.10, left + 0.20, Y_N + 3.90)
    box("Metal2", x0, y0, x1, y1)
box("Metal1", X_PULL + 0.045, RAIL, X_PULL + 0.255, Y_N)
box("Metal2", series_high[0], series_high[1], X_PULL + 1.51, gtop_top)
label("gtop", "Metal2", series_high[2], series_high[1], X_PULL + 0.51, gtop_top)
pad = gate(X_PULL, Y_N, 4.0, +1, 2.0)
to_track(*pad, "park", "Metal2")

layout.write(output)
print(f"pa_bias: {output}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
