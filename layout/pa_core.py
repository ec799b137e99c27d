# =============================================================================
#  pa_core.py : layout of the switch pair and last inverter
# =============================================================================
#
# Run as: klayout -zz -r layout/pa_core.py  (KLAYOUT_PATH at the kit's klayout)
#
# Coordinates are in um. Every finger array is drawn the same way: the
# PCell's contact columns are widened to hold Via1 and get Metal2 over their
# own half, the source half (lower) and drain half (upper) of the array each
# get a Metal3 to Metal5 stripe, and gate poly is strapped above and below
# the array by a Metal1 and Metal2 bar. TopMetal1 and TopMetal2 bands above
# the stripes form the switch ground, the intermediate node and the top drain.
#
# Current densities are from the SG13G2 Process Specification, section 2.15
# (Maximum Current Densities, 11 years at 105 C). They are electromigration
# limits on the time-averaged current, so the largest mean M1 current of the
# drive and burst benches at 105 % supplies over the corners (64.6 mA,
# fast_cold) is held to them everywhere, and the largest peak (327 mA, the
# turn-on spike of the burst bench's en-falling run at fast_cold, against
# 238 mA settled) is held to them on the bands as well.
#
#   per finger         64.6 mA / 216 = 0.30 mA mean, 327 mA / 216 = 1.51 mA peak
#   column (2 fingers) 0.60 mA mean, 3.03 mA peak
#   contacts           29 per column x 0.3 mA          = 8.7 mA
#   Via1, Via2         12 per column x 0.4 mA          = 4.8 mA each
#   column Metal1      0.21 um, half the column current = 0.30 mA of 0.36 mA
#   Via3, Via4         2760 per M1 stripe x 0.4 mA     = 1104 mA
#   TopVia1            520 per M1 stripe x 1.4 mA      = 728 mA
#   ground band        TopMetal1 12.78 um x 15 + TopMetal2 10.6 um x 16 = 361 mA
#   intermediate band  TopMetal1 11.48 um x 15 + TopMetal2 10.3 um x 16 = 337 mA
#   TopVia2            345 (ground) and 280 (intermediate) x 10 mA, 2800 mA and more
#
# Series resistance of the straps uses the typical values of the SG13G2
# Process Specification, sections 2.13 (Metal1 110, Metal2 to Metal5 88,
# TopMetal1 18, TopMetal2 11 mohm/sq) and 2.14 (Via1 to Via4 9, TopVia1 2.2,
# TopVia2 1.1 ohm). A column is 0.25 ohm. Each band is TopMetal1 and
# TopMetal2 side by side, with the TopVia2 array in series because the port
# is on TopMetal2. Current enters a band evenly along the array, so a band
# fed from one end counts a third of its end-to-end resistance.
#
#   rwmid   columns 0.25 / 108                           2.3 mohm
#           Via1, Via2 9 / 1296 each                    13.9
#           Via3, Via4 9 / 2760 each                     6.5
#           TopVia1 2.2 / 520                            4.2
#           band, 110.5 um / (11.48 / 0.018 + 10.3 / 0.011) / 3   23.4
#           TopVia2 1.1 / 280                            3.9
#           total                                       54 mohm
#   rwgnd   columns to TopVia1 as rwmid (109 columns)   26.8 mohm
#           band fed from its middle, two halves of 55 um,
#           55.2 / (12.78 / 0.018 + 10.6 / 0.011) / 3 / 2   5.5
#           TopVia2 1.1 / 345                            3.2
#           total                                       36 mohm
#   rwdtop  columns 0.25 / 18                           13.9 mohm
#           Via1, Via2 9 / 216 each                     83.3
#           Via3, Via4 9 / 468 each                     38.5
#           TopVia1 2.2 / 84                            26.2
#           band, 5.2 um up 19.7 um, 0.26 sq x 6.8 mohm   1.8
#           TopVia2 1.1 / 40                            27.5
#           total                                      191 mohm

import sys

import pya

sys.path.insert(0, "layout")
from drawing import METALS, PITCH, VIAS, begin, box, cuts, label, pcell, stack  # noqa: E402

output = globals().get("output", "build/gds/pa_core.gds")
layout, top, layer = begin("pa_core")

FINGER = 10.0         # finger width
HALF = 4.88           # switch source stripe top; the drain stripe starts at 5.12,
                      # 0.24 um apart, as M3.e to M5.e ask beside lines over
                      # 0.39 um (SG13G2 Layout Rules, section 5.17)
SPLIT = 4.0           # inverter stripes, kept 2 um apart for less gate load


# -----------------------------------------------------------------------------
#  Finger array
# -----------------------------------------------------------------------------
def array(kind, x0, y0, devices, fingers, half=HALF):
    """Place `devices` PCells of `fingers` fingers each, abutted on a shared
    source column, and draw columns, stripes and the gate poly bars."""
    for index in range(devices):
        pcell(kind, x0 + index * fingers * PITCH, y0,
              w=f"{fingers * FINGER:g}u", l="0.13u", ng=str(fingers))
    count = devices * fingers
    x1 = x0 + count * PITCH + 0.30

    # Contact columns, widened to hold Via1, and Metal2 over each column's own half
    for k in range(count + 1):
        left = x0 + 0.045 + k * PITCH
        low, high = (y0, y0 + half) if k % 2 == 0 else (y0 + 10.0 - half, y0 + FINGER)
        box("Metal1", left, y0, left + 0.21, y0 + FINGER)
        box("Metal2", left, low, left + 0.21, high)
        cuts("Via1", left + 0.01, max(low, y0 + 0.05) + 0.05, left + 0.20, min(high, y0 + 9.95) - 0.05)
        cuts("Via2", left + 0.01, max(low, y0 + 0.05) + 0.05, left + 0.20, min(high, y0 + 9.95) - 0.05)

    # Source and drain stripes
    for low, high in ((y0, y0 + half), (y0 + 10.0 - half, y0 + FINGER)):
        for metal in ("Metal3", "Metal4", "Metal5"):
            box(metal, x0, low, x1, high)
        cuts("Via3", x0 + 0.05, low + 0.05, x1 - 0.05, high - 0.05)
        cuts("Via4", x0 + 0.05, low + 0.05, x1 - 0.05, high - 0.05)

    # Gate poly bars, contacted in two rows
    poly0, poly1 = x0 + 0.34, x0 + 0.34 + (count - 1) * PITCH + 0.13
    for bottom, top_ in ((y0 + 10.18, y0 + 11.25), (y0 - 1.25, y0 - 0.18)):
        box("GatPoly", poly0, bottom, poly1, top_)
    cuts("Cont", poly0 + 0.07, y0 + 10.40, poly1 - 0.07, y0 + 10.96)
    cuts("Cont", poly0 + 0.07, y0 - 0.96, poly1 - 0.07, y0 - 0.40)
    return x1


def gate_bars(x0, x1, y0):
    # Metal1 and Metal2 over both poly bars of an array at y0. Metal3 and
    # Metal4 are left off because they raised the bottom gate load by 90 fF
    # against the stripes beside them.
    for bottom in (y0 + 10.25, y0 - 1.25):
        stack(x0, bottom, x1, bottom + 1.0, "Metal1", "Metal2")


def gate_bus(x0, x1, y0, high):
    # vertical bus joining both gate bars; its cuts stay clear of the bars' own
    for level in range(METALS.index(high) + 1):
        box(METALS[level], x0, y0 - 1.25, x1, y0 + 11.25)
    for via in VIAS[:METALS.index(high)]:
        cuts(via, x0 + 0.05, y0 - 0.13, x1 - 0.05, y0 + 10.13)


def topvia_rows(x0, x1, y0, side):
    # TopVia1 over the source (lower) or drain (upper) stripe of an array
    if side == "source":
        return cuts("TopVia1", x0 + 0.50, y0 + 0.10, x1 - 0.50, y0 + 3.76)
    return cuts("TopVia1", x0 + 0.50, y0 + 6.24, x1 - 0.50, y0 + FINGER - 0.10)


def tie(kind, x0, x1, y0):
    # ptap1 or ntap1 below an array's lower gate bar, stacked to Metal5
    pcell(kind, x0, y0 - 2.5, w=f"{x1 - x0:.2f}u", l="1u")
    stack(x0 + 0.08, y0 - 2.34, x1 - 0.08, y0 - 1.66, "Metal2", "Metal5")
    cuts("Via1", x0 + 0.13, y0 - 2.29, x1 - 0.13, y0 - 1.71)
    cuts("TopVia1", x0 + 0.50, y0 - 2.21, x1 - 0.50, y0 - 1.79)


# -----------------------------------------------------------------------------
#  Floorplan
# -----------------------------------------------------------------------------
Y_ROW = 0.0                        # inverter and M1 share one row
X_PMOS = 0.0
X_NMOS = X_PMOS + 68 * PITCH + 0.30 + 3.0
X_GBOT = X_NMOS + 30 * PITCH + 0.30 + 0.5
X_M1 = X_GBOT + 2.5
M1_END = X_M1 + 216 * PITCH + 0.30
M1_MID = (X_M1 + M1_END) / 2
X_M2 = round((M1_MID - (36 * PITCH + 0.30) / 2) / 0.01) * 0.01
Y_M2 = Y_ROW + 18.3                # intermediate band 4.8 um wider
Y_TIE = Y_ROW + 13.65              # ptap between M1 and M2, midway between their gate bars
X_STRAP = M1_END + 0.5             # its ground strap, right of M1, down to the ground band
MID_TOP = Y_M2 - 1.0
GROUND_LOW = Y_ROW - 8.6
M2_END = X_M2 + 36 * PITCH + 0.30
X_GTOP = M2_END + 2.5
X_CG = X_GTOP + 5.0
Y_CG = MID_TOP + 2.5                # clear of the intermediate band
CG = 31.6
X_RG = M1_END + 3.0
Y_RG = 2.0

# -----------------------------------------------------------------------------
#  Last inverter
# -----------------------------------------------------------------------------
# MP1 as two 34-finger PCells, MN1 as one 30-finger PCell
pmos_end = array("pmos", X_PMOS, Y_ROW, 2, 34, SPLIT)
nmos_end = array("nmos", X_NMOS, Y_ROW, 1, 30, SPLIT)
box("NWell", X_PMOS - 0.31, Y_ROW - 2.74, pmos_end + 0.31, Y_ROW + FINGER + 0.31)
gate_bars(X_PMOS - 2.5, nmos_end, Y_ROW)
gate_bus(X_PMOS - 2.5, X_PMOS - 0.5, Y_ROW, "Metal4")
label("drv", "Metal2", X_PMOS - 2.5, Y_ROW + 4.0, X_PMOS - 0.5, Y_ROW + 6.0)
tie("ntap1", X_PMOS, pmos_end, Y_ROW)
tie("ptap1", X_NMOS, M1_END, Y_ROW)
topvia_rows(X_PMOS, pmos_end, Y_ROW, "source")
topvia_rows(X_NMOS, nmos_end, Y_ROW, "source")

# Drain stripes of both devices run on into the bottom gate bus
for metal in ("Metal3", "Metal4", "Metal5"):
    box(metal, pmos_end, Y_ROW + 10.0 - SPLIT, X_GBOT, Y_ROW + FINGER)

# -----------------------------------------------------------------------------
#  Bottom switch M1 and its gate bus
# -----------------------------------------------------------------------------
# Six 36-finger PCells share their outer source columns, so every finger
# sees the same column, stripe and band.
array("nmos", X_M1, Y_ROW, 6, 36)
gate_bars(X_GBOT, M1_END, Y_ROW)
gate_bus(X_GBOT, X_GBOT + 2.0, Y_ROW, "Metal5")
label("gbot", "Metal2", X_GBOT, Y_ROW + 1.0, X_GBOT + 2.0, Y_ROW + 3.0)
topvia_rows(X_M1, M1_END, Y_ROW, "source")
topvia_rows(X_M1, M1_END, Y_ROW, "drain")

# -----------------------------------------------------------------------------
#  Top switch M2
# -----------------------------------------------------------------------------
array("nmos", X_M2, Y_M2, 1, 36)
gate_bars(X_M2, X_GTOP + 2.0, Y_M2)
gate_bus(X_GTOP, X_GTOP + 2.0, Y_M2, "Metal4")
topvia_rows(X_M2, M2_END, Y_M2, "source")
topvia_rows(X_M2, M2_END, Y_M2, "drain")

# -----------------------------------------------------------------------------
#  Substrate tie of M2
# -----------------------------------------------------------------------------
# M2 reaches 29.8 um above M1's tie, and LU.b (SG13G2 Layout Rules, section
# 7.2) holds every part of N+Activ within 20 um of a ptap, so a ptap runs
# under M2 and M1 in the gap between their gate bars (M2's far edge 13.7 um
# from it). It is Metal1 only, as TopVia1 here would land on the intermediate
# band; a Metal1 strap right of M1 takes it down to a TopVia1 stack under the
# ground band. The ptap runs on over the strap so that its own Metal1 (0.03
# to 0.97 um up the PCell) joins it. The strap is 1.8 um wide for one column
# of TopVia1, starts level with M1's tie stack and stops 0.68 um inside the
# ground band's TopMetal1, whose top edge is 4.18 um up the row.
pcell("ptap1", X_M2, Y_TIE, w=f"{X_STRAP + 1.8 - X_M2:.2f}u", l="1u")
box("Metal1", X_STRAP, Y_ROW - 2.34, X_STRAP + 1.8, Y_TIE + 0.97)
stack(X_STRAP, Y_ROW - 2.34, X_STRAP + 1.8, Y_ROW + 3.5, "Metal1", "TopMetal1")

# -----------------------------------------------------------------------------
#  Cg and its series rppd
# -----------------------------------------------------------------------------
pcell("cmim", X_CG, Y_CG, w=f"{CG}u", l=f"{CG}u")

# gtop: gate bus up to TopMetal1, across to the top plate
stack(X_GTOP, Y_M2 + 4.0, X_GTOP + 2.0, Y_M2 + 7.0, "Metal4", "TopMetal1")
box("TopMetal1", X_GTOP, Y_M2 + 4.0, X_CG + 2.0, Y_M2 + 7.0)
label("gtop", "TopMetal1", X_GTOP, Y_M2 + 4.0, X_GTOP + 2.0, Y_M2 + 7.0)

pcell("rppd", X_RG, Y_RG, w="4u", l="0.5u")

# gcap: bottom plate (Metal5) out to the right, down to the upper head
box("Metal5", X_CG + CG, Y_CG - 0.6, X_RG + 4.0, Y_CG + 2.0)
stack(X_RG + 2.6, Y_CG - 0.6, X_RG + 4.0, Y_CG + 2.0, "Metal3", "Metal5")
box("Metal3", X_RG + 2.6, Y_RG + 0.57, X_RG + 4.0, Y_CG)
stack(X_RG + 2.6, Y_RG + 0.57, X_RG + 3.98, Y_RG + 0.93, "Metal1", "Metal3")

# Return to ground: lower head down to the ground band
stack(X_RG + 0.02, Y_RG - 0.43, X_RG + 1.4, Y_RG - 0.07, "Metal1", "Metal2")
box("Metal2", X_RG + 0.02, Y_ROW - 3.0, X_RG + 1.4, Y_RG - 0.07)
stack(X_RG + 0.02, Y_ROW - 3.0, X_RG + 2.6, Y_ROW - 1.0, "Metal2", "TopMetal1")

# -----------------------------------------------------------------------------
#  Bands
# -----------------------------------------------------------------------------
# TopMetal1 bands over the stripes; TopMetal2 runs 5 um apart because the
# bands are over 5 um wide and run in parallel for more than 50 um (TM2.bR).
box("TopMetal1", X_PMOS - 0.5, Y_ROW - 4.5, pmos_end, Y_ROW + 4.18)
label("vdd12", "TopMetal1", X_PMOS - 0.5, Y_ROW - 4.5, pmos_end, Y_ROW - 2.5)

box("TopMetal1", X_NMOS, GROUND_LOW, X_RG + 4.0, Y_ROW + 4.18)
box("TopMetal2", X_NMOS, GROUND_LOW, X_RG + 4.0, Y_ROW + 2.0)
cuts("TopVia2", X_NMOS + 0.5, GROUND_LOW + 0.5, X_RG + 3.5, Y_ROW + 1.5)
label("vss", "TopMetal2", M1_MID - 5.0, GROUND_LOW, M1_MID + 5.0, GROUND_LOW + 2.0)

box("TopMetal1", X_M1, Y_ROW + 5.82, M1_END, MID_TOP)
box("TopMetal1", X_M2 - 0.5, MID_TOP, M2_END + 0.5, Y_M2 + 4.18)
box("TopMetal2", X_M1, Y_ROW + 7.0, M1_END, MID_TOP)
box("TopMetal2", X_M2 - 0.5, MID_TOP, M2_END + 0.5, Y_M2 + 2.3)
cuts("TopVia2", X_M1 + 0.5, Y_ROW + 7.5, M1_END - 0.5, Y_ROW + 12.0)
label("mid", "TopMetal2", M1_END - 4.0, Y_ROW + 7.0, M1_END, MID_TOP)

box("TopMetal1", X_M2 - 0.5, Y_M2 + 5.82, M2_END + 0.5, Y_M2 + 14.25)
box("TopMetal2", X_M2 - 0.5, Y_M2 + 5.82, M2_END + 0.5, Y_M2 + 14.25)
cuts("TopVia2", X_M2, Y_M2 + 6.32, M2_END, Y_M2 + 13.75)
label("dtop", "TopMetal2", X_M2 - 0.5, Y_M2 + 12.25, M2_END + 0.5, Y_M2 + 14.25)

layout.write(output)
print(f"pa_core: {output}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
