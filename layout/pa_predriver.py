# =============================================================================
#  pa_predriver.py : layout of the predriver and its rail banks
# =============================================================================
#
# Run as: klayout -zz -r layout/pa_predriver.py  (KLAYOUT_PATH at the kit's klayout)
#
# Coordinates are in um. Both rail banks are thick-oxide NMOS capacitors,
# nmosHV PCells of 10 um fingers turned so that the fingers lie across
# upright strips. The strips stand in pairs around a ptap column, and a gate
# bar between two pairs contacts the poly of the strips on both sides and is
# stacked from Metal1 to a TopMetal1 strip, which meets the bank's TopMetal2
# plane through a column of TopVia2. The diffusion and ptap of each pair go
# up through Metal2 to a ground stripe of Metal3 to TopMetal1 that runs on
# into the TopMetal1 spine over the top edge of the banks. The direct bank
# lies under the last stage, and its plane goes on over the spine to the
# PMOS bands. The damped plane reaches the direct plane only through the
# eleven rppd in the strip between the banks. The input termination stays a
# cap_cmim bank on its own Metal5 sheet beside the transistor row. Finger
# arrays are drawn as in pa_core.py, except the second stage (split_array).
#
# Current densities are from the SG13G2 Process Specification, section 2.15
# (Maximum Current Densities, 11 years at 105 C), and for rppd section 2.8.
# Straps, contacts and vias are held to them at the mean currents of the drive
# bench from rest at fast_cold with 105 % drain supplies, and bands and planes
# at the peaks (mean / peak, mA): last stage 6.03 / 47.1, second stage 2.76 /
# 17.6, first stage 0.79 / 11.0, direct bank 0.004 / 126.7, damped bank
# 0.0001 / 12.5, termination 0.0006 / 12.2. The bank currents were taken with
# cap_cmim banks of the same capacitance.
#
#   last stage column (2 fingers)   6.03 mA / 24 x 2                 = 0.50 mA
#   contacts                        27 per column x 0.3 mA           = 8.1 mA
#   Via1, Via2                      11 per column half x 0.4 mA      = 4.4 mA
#   column Metal1 at the stripe     0.50 x 5.3 / 10                  = 0.27 of 0.36 mA
#   stripes                         Metal3 to Metal5, 4.6 um x 3 x 2 = 27 mA
#   TopVia1                         98 x 1.4 mA                      = 137 mA
#   source bands, peak              TopMetal1 12.5 um x 15           = 188 mA
#   second stage column             2.76 mA / 3 x 2                  = 1.84 mA
#   contacts                        26 per column x 0.3 mA           = 7.8 mA
#   Via1 the length of the column   23 x 0.4 mA                      = 9.2 mA
#   Via2 into three stripes         9 x 0.4 mA                       = 3.6 mA
#   column Metal2 to its stripe     1.84 x 1.7 / 9.67                = 0.32 of 0.42 mA
#   source stripes                  3 x 1.19 um x 2 mA               = 7.1 mA
#   side bar Via3, Via4, TopVia1    35 x 0.4, 6 x 1.4 mA             = 14, 8.4 mA
#   a2 run                          Metal4 1.5 um x 2 mA             = 3.0 mA
#   first stage column (xn1)        0.79 mA / 5 x 2 x 6.5 / 10       = 0.21 of 0.36 mA
#   direct gate bar, peak           126.7 mA / 13 bars               = 9.7 mA
#   its TopVia2, Via1 to Via4       173 x 10 mA, 678 x 0.4 mA        = 1730, 271 mA
#   its TopMetal1 strip             2.0 um x 15                      = 30 mA
#   direct ground stripe, peak      126.7 mA / 12 stripes            = 10.6 mA
#   its TopMetal1                   18.9 um x 15                     = 284 mA
#   spine, peak                     TopMetal1 20 um x 15             = 300 mA
#   damping rppd                    11 x 10 um x 1.2 mA              = 132 mA
#   xrterm                          8 um x 1.2 mA                    = 9.6 mA
#
# Series resistance uses the typical values of the SG13G2 Process
# Specification, sections 2.13 (Metal1 110, Metal2 to Metal5 88, TopMetal1 18,
# TopMetal2 11 mohm/sq) and 2.14 (Via1 to Via4 9, TopVia1 2.2, TopVia2 1.1
# ohm). A column's Metal1 carries its finger current to the Via1 row on its
# own half, 0.524 ohm/um x (f - h)^2 / 3f: 0.48 ohm for xp3 (f 9.8, h 4.595)
# and 0.49 ohm for xn3 (f 10, h 4.7). Metal3 to Metal5 in parallel are 29.3
# mohm/sq, and a stripe fed along its length counts a third. The last stage's
# source stripes reach down to their ties, and the cuts there count with the
# stripe's own.
#
#   rail    band, 19.9 um up 13.05 um,
#           1.52 sq of TopMetal2 and TopMetal1 in parallel     10.4 mohm
#           TopVia2 1.1 / 66                                   16.7
#           TopVia1 2.2 / 98                                   22.4
#           Via4, Via3 9 / 405 each                            44.4
#           Via2, Via1 9 / 143 each                           125.9
#           columns 0.48 / 13                                  37.1
#           total                                             257 mohm
#   ground  Via2, Via1 9 / 143 each, columns 0.49 / 13        163.6 mohm
#           over the band: TopMetal1 1.58 sq 28.4, TopVia1 2.2 / 112
#           19.6, Via4 and Via3 9 / 442 each 40.7, 88.7
#           in parallel through the spine: TopVia1 2.2 / 252 8.7,
#           Metal3 to Metal5 up to the stripe 1.81 sq 53.2, 62.0
#           both                                               36.5
#           total                                             200 mohm
#   drv     xp3 columns 0.48 / 13 37.1, Via1 and Via2 9 / 143 each
#           125.9, Via3 and Via4 9 / 297 each 60.6, stripe 13.05 um
#           along 4.6 um a third 27.7                         251 mohm
#           xn3 columns 0.49 / 12 40.9, Via1 and Via2 9 / 132 each
#           136.4, Via3 and Via4 9 / 286 each 62.9, stripe 26.1  266 mohm
#
# From the last stage into the direct bank the planes add 14 mohm on the rail
# (TopMetal2 from xp3's band TopVia2 to the gate bars' TopVia2) and 32 mohm on
# ground (xn3's stripe through the spine to the ground stripes), by a 0.5 um
# grid solution of the drawn sheets with Metal3 to Metal5 taken as one sheet.
# Inside the bank each gate bar adds TopVia1 2.2 / 202 and Via4 to Via1
# 9 / 678 each, 64 mohm, and the eleven inner bars carry two strips each and
# the outer two one, 5.1 mohm in all. Each ground stripe adds Via2 9 / 704 and
# Via1 9 / 1728, 18 mohm, 1.5 mohm for the twelve.

import sys

import pya

sys.path.insert(0, "layout")
from drawing import (CUT, METALS, PITCH, VIAS, begin, box, cuts, label,  # noqa: E402
                     net_name, pcell, stack)

output = globals().get("output", "build/gds/pa_predriver.gds")
layout, top, layer = begin("pa_predriver")

GAP = 3.0             # between the source and drain stripes of an array
SIDE = 2.5            # side bar of a split array

openings = pya.Region()   # cut out of TopMetal2 once every plane is drawn


def opening(x0, y0, x1, y1):
    openings.insert(pya.DBox(x0, y0, x1, y1).to_itype(layout.dbu))


# -----------------------------------------------------------------------------
#  Finger array
# -----------------------------------------------------------------------------
def array(kind, x0, y0, width, fingers, bar, gap=GAP):
    """Place one PCell of `fingers` fingers and draw its columns, stripes and
    gate poly bars. The upper bar sits at `bar`, the longest finger of the
    stage, so that arrays of unequal fingers share one metal bar. Returns the
    right edge, the finger width and the stripe height."""
    cell = pcell(kind, x0, y0, w=width, l="0.13u", ng=str(fingers))
    finger = pya.Region(cell.begin_shapes_rec(layout.layer(1, 0))).bbox().height() * layout.dbu
    half = int((finger - gap) / 2 / 0.005) * 0.005
    x1 = x0 + fingers * PITCH + 0.30

    # Contact columns, widened to hold Via1, and Metal2 over each column's own half
    for k in range(fingers + 1):
        left = x0 + 0.045 + k * PITCH
        low, high = (y0, y0 + half) if k % 2 == 0 else (y0 + finger - half, y0 + finger)
        box("Metal1", left, y0, left + 0.21, y0 + finger)
        box("Metal2", left, low, left + 0.21, high)
        cuts("Via1", left + 0.01, max(low, y0 + 0.05) + 0.05, left + 0.20, min(high, y0 + finger - 0.05) - 0.05)
        cuts("Via2", left + 0.01, max(low, y0 + 0.05) + 0.05, left + 0.20, min(high, y0 + finger - 0.05) - 0.05)

    # Source and drain stripes
    for low, high in ((y0, y0 + half), (y0 + finger - half, y0 + finger)):
        for metal in ("Metal3", "Metal4", "Metal5"):
            box(metal, x0, low, x1, high)
        cuts("Via3", x0 + 0.05, low + 0.05, x1 - 0.05, high - 0.05)
        cuts("Via4", x0 + 0.05, low + 0.05, x1 - 0.05, high - 0.05)

    # Gate poly bars, contacted in two rows
    poly0, poly1 = x0 + 0.34, x0 + 0.34 + (fingers - 1) * PITCH + 0.13
    for bottom, top_ in ((y0 + finger + 0.18, y0 + bar + 1.25), (y0 - 1.25, y0 - 0.18)):
        box("GatPoly", poly0, bottom, poly1, top_)
    cuts("Cont", poly0 + 0.07, y0 + bar + 0.40, poly1 - 0.07, y0 + bar + 0.96)
    cuts("Cont", poly0 + 0.07, y0 - 0.96, poly1 - 0.07, y0 - 0.40)
    return x1, finger, half


def split_array(kind, x0, y0, width, fingers, bar, drain):
    """An array whose fingers carry more current than a column can hold over
    half its length (2.15): every column is joined to Metal2 over its whole
    length, and three source and three drain stripes on Metal3 alternate
    along the fingers, so that no column carries more than a stripe pitch's
    share. Source stripes run out on one side and drain stripes on the other
    (`drain` is "left" or "right") to the side bars."""
    cell = pcell(kind, x0, y0, w=width, l="0.13u", ng=str(fingers))
    finger = pya.Region(cell.begin_shapes_rec(layout.layer(1, 0))).bbox().height() * layout.dbu
    x1 = x0 + fingers * PITCH + 0.30
    height = int((finger - 5 * 0.5) / 6 / 0.005) * 0.005
    stripes = [(y0 + j * (height + 0.5), y0 + j * (height + 0.5) + height) for j in range(6)]

    for k in range(fingers + 1):
        left = x0 + 0.045 + k * PITCH
        box("Metal1", left, y0, left + 0.21, y0 + finger)
        box("Metal2", left, y0, left + 0.21, y0 + finger)
        cuts("Via1", left + 0.01, y0 + 0.10, left + 0.20, y0 + finger - 0.10)
        for low, high in stripes[k % 2::2]:
            cuts("Via2", left + 0.01, low + 0.05, left + 0.20, high - 0.05)

    # source stripes reach the side bar, drain stripes the bar shared with
    # the other array, 0.5 um short of it
    for j, (low, high) in enumerate(stripes):
        out = SIDE + 0.5 if j % 2 == 0 else GAP - 0.5
        if (j % 2 == 0) == (drain == "right"):
            box("Metal3", x0 - out, low, x1, high)
        else:
            box("Metal3", x0, low, x1 + out, high)

    poly0, poly1 = x0 + 0.34, x0 + 0.34 + (fingers - 1) * PITCH + 0.13
    for bottom, top_ in ((y0 + finger + 0.18, y0 + bar + 1.25), (y0 - 1.25, y0 - 0.18)):
        box("GatPoly", poly0, bottom, poly1, top_)
    cuts("Cont", poly0 + 0.07, y0 + bar + 0.40, poly1 - 0.07, y0 + bar + 0.96)
    cuts("Cont", poly0 + 0.07, y0 - 0.96, poly1 - 0.07, y0 - 0.40)
    return x1, finger


def side_bar(x0, y0, top):
    # Metal3 bar joining the stripes on one side of a split array, taken up to
    # TopMetal1 over its lower 3 um
    box("Metal3", x0, y0, x0 + SIDE, top)
    stack(x0, y0, x0 + SIDE, y0 + 3.0, "Metal3", "Metal5")
    return cuts("TopVia1", x0 + 0.42, y0 + 0.10, x0 + SIDE - 0.42, y0 + 2.90)


def gate_bars(x0, x1, y0, bar):
    # Metal1 and Metal2 over both poly bars of a stage at y0
    for bottom in (y0 + bar + 0.25, y0 - 1.25):
        stack(x0, bottom, x1, bottom + 1.0, "Metal1", "Metal2")


def gate_bus(x0, x1, y0, bar, high):
    # vertical bus joining both gate bars; its cuts stay clear of the bars' own
    for level in range(METALS.index(high) + 1):
        box(METALS[level], x0, y0 - 1.25, x1, y0 + bar + 1.25)
    for via in VIAS[:METALS.index(high)]:
        cuts(via, x0 + 0.05, y0 - 0.13, x1 - 0.05, y0 + bar + 0.13)


def topvia_rows(x0, x1, y0, finger, half, side):
    # TopVia1 over the source (lower) or drain (upper) stripe of an array
    if side == "source":
        return cuts("TopVia1", x0 + 0.50, y0 + 0.10, x1 - 0.50, y0 + half - 0.10)
    return cuts("TopVia1", x0 + 0.50, y0 + finger - half + 0.10, x1 - 0.50, y0 + finger - 0.10)


def tie(kind, x0, x1, y0):
    # ptap1 or ntap1 below an array's lower gate bar, stacked to Metal5
    pcell(kind, x0, y0 - 2.5, w=f"{x1 - x0:.2f}u", l="1u")
    stack(x0 + 0.08, y0 - 2.34, x1 - 0.08, y0 - 1.66, "Metal1", "Metal5")
    return cuts("TopVia1", x0 + 0.50, y0 - 2.21, x1 - 0.50, y0 - 1.79)


def band(x0, y0, x1, half, bottom):
    # TopMetal1 over the source stripe and the tie of an array, from bottom up
    box("TopMetal1", x0, bottom, x1, y0 + half + 0.32)


# -----------------------------------------------------------------------------
#  Termination bank
# -----------------------------------------------------------------------------
def slots(x0, y0, size):
    # Openings in the TopMetal2 plane over one capacitor, so that no part of
    # the plane is 30 um wide (Slt.c). Slit shapes are refused over MIM
    # (Slt.e1), so the metal itself is left out. Each opening is shorter than
    # 50 um, which keeps the 2 um notch rule and not the 5 um of TM2.bR.
    rows = ((5.0, 35.5), (40.0, 70.0)) if size > 60 else ((5.0, 24.5), (28.0, 47.0))
    for column in range(12, int(size) - 12, 25):
        for low, high in rows:
            opening(x0 + column, y0 + low, x0 + column + 2.5, y0 + high)


def bank(x0, y0, columns, rows, size, pitch):
    """cap_cmim array on one Metal5 sheet, each top plate joined to the
    TopMetal2 plane above by a TopVia2 block. Returns the TopVia2 count."""
    count = 0
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * pitch, y0 + j * pitch
            pcell("cmim", x, y, w=f"{size:g}u", l=f"{size:g}u")
            count += cuts("TopVia2", x + 18.0, y + size / 2 - 6.5, x + 30.0, y + size / 2 + 6.5)
            slots(x, y, size)
    return count


# -----------------------------------------------------------------------------
#  Thick-oxide rail banks
# -----------------------------------------------------------------------------
FINGER = 10.0                       # widest nmosHV finger
GATE = 2.2                          # gate bar between two strips
TIE = 2.0                           # ptap between the two strips of a pair
PAIR = GATE + 2 * FINGER + TIE
STACK_GAP = 0.6                     # between PCells stacked in one strip
VIA_ROWS = 20.0                     # ground Via2 to Via4 rows
TOPVIA_ROWS = 20.0                  # ground TopVia1 rows


def row(name, x0, x1, y, pitch):
    # one row of cuts centred on y, pitch apart, inside x0 to x1
    size = CUT[name][0]
    count = int((x1 - x0 - size) / pitch + 1e-6) + 1
    left = round((x0 + (x1 - x0 - size - (count - 1) * pitch) / 2) / 0.005) * 0.005
    for index in range(count):
        x = left + index * pitch
        box(name, x, y - size / 2, x + size, y + size / 2)
    return count


def column(name, x, y0, y1, pitch):
    # one column of cuts centred on x, pitch apart, inside y0 to y1
    size = CUT[name][0]
    count = int((y1 - y0 - size) / pitch + 1e-6) + 1
    bottom = round((y0 + (y1 - y0 - size - (count - 1) * pitch) / 2) / 0.005) * 0.005
    left = round((x - size / 2) / 0.005) * 0.005
    for index in range(count):
        y = bottom + index * pitch
        box(name, left, y, left + size, y + size)
    return count


def strip(x0, y0, counts, length):
    """nmosHV PCells turned so that their fingers lie across the strip,
    stacked upward from y0. Returns the centres of the diffusion columns."""
    pitch = length + 0.38
    centres = []
    for count in counts:
        pcell("nmosHV", x0 + FINGER, y0, 90, w=f"{FINGER * count:g}u", l=f"{length:g}u",
              ng=str(count))
        centres += [y0 + 0.15 + k * pitch for k in range(count + 1)]
        y0 += count * pitch + 0.3 + STACK_GAP
    return centres


def hv_bank(x0, y0, strips, length, height, reach):
    """Pairs of nmosHV strips between gate bars, a ptap in the middle of
    each pair. Ground stripes run on up to `reach` from Metal3. Returns the
    right edge and the cut counts, Via1 to Via4 of the gate bars and Via2 to
    Via4 of the ground stripes counted once."""
    counts = dict.fromkeys(("gate Cont", "gate Via1", "gate TopVia1", "gate TopVia2",
                            "ground Via1", "ground Via2", "ground TopVia1"), 0)
    top_ = y0 + height
    pairs = len(strips) // 2
    for index in range(pairs + 1):
        gate = x0 + index * PAIR

        # Gate bar, poly contacted down its middle, stacked to TopMetal1
        box("GatPoly", gate + 0.12, y0, gate + GATE - 0.12, top_)
        counts["gate Cont"] += column("Cont", gate + 1.1, y0 + 0.2, top_ - 0.2, 0.72)
        box("Metal1", gate + 0.22, y0, gate + GATE - 0.22, top_)
        for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
            box(metal, gate + 0.25, y0, gate + GATE - 0.25, top_)
        for via in ("Via1", "Via2", "Via3", "Via4"):
            count = column(via, gate + 1.1, y0 + 0.2, top_ - 0.2, 0.5)
        counts["gate Via1"] += count
        box("TopMetal1", gate + 0.1, y0, gate + GATE - 0.1, top_)
        counts["gate TopVia1"] += column("TopVia1", gate + 1.1, y0 + 0.5, top_ - 0.5, 1.68)
        counts["gate TopVia2"] += column("TopVia2", gate + 1.1, y0 + 0.55, top_ - 0.55, 1.96)
        if index == pairs:
            break

        # Two strips and the ptap between them
        left = gate + GATE
        right = left + FINGER + TIE
        middle = left + FINGER + TIE / 2
        for x, low, high, first, last in ((left, left, middle, left + 0.6, middle - 0.2),
                                          (right, middle, right + FINGER, middle + 0.2, right + FINGER - 0.6)):
            for centre in strip(x, y0, strips[2 * index + (x == right)], length):
                box("Metal1", low, centre - 0.2, high, centre + 0.2)
                counts["ground Via1"] += row("Via1", first, last, centre, 2.0)
        pcell("ptap1", left + FINGER + 0.7, y0, w="0.6u", l=f"{height:.2f}u")
        box("Metal1", left + FINGER + 0.7, y0, left + FINGER + 1.3, top_)

        # Ground stripe, Metal2 to TopMetal1
        x1, x2 = left + 0.45, right + FINGER - 0.45
        box("Metal2", x1, y0, x2, top_)
        for metal in ("Metal3", "Metal4", "Metal5"):
            box(metal, x1, y0, x2, reach)
        for k in range(int(height / VIA_ROWS)):
            y = y0 + VIA_ROWS / 2 + k * VIA_ROWS
            for via in ("Via2", "Via3", "Via4"):
                count = cuts(via, x1 + 0.1, y - 0.15, x2 - 0.1, y + 0.15)
            counts["ground Via2"] += count
        tm1 = (gate + GATE - 0.1 + 1.64, gate + PAIR + 0.1 - 1.64)
        box("TopMetal1", tm1[0], y0, tm1[1], reach)
        for k in range(int(height / TOPVIA_ROWS)):
            y = y0 + TOPVIA_ROWS / 2 + k * TOPVIA_ROWS
            counts["ground TopVia1"] += cuts("TopVia1", tm1[0] + 0.42, y - 0.21, tm1[1] - 0.42, y + 0.21)

        # TopMetal2 openings over the middle of the stripe, under 50 um long
        low = y0 + 3.0
        while low + 5.0 < top_ - 3.0:
            opening(middle - 1.25, low, middle + 1.25, min(low + 40.0, top_ - 3.0))
            low += 45.0

    right_edge = x0 + pairs * PAIR + GATE
    box("ThickGateOx", x0 - 0.6, y0 - 0.8, right_edge + 0.6, top_ + 0.8)
    return right_edge, counts


def split(total, strips):
    # finger counts of `strips` strips that differ by one at most and add up to total
    base, extra = divmod(total, strips)
    return [[base + 1] if index < extra else [base] for index in range(strips)]


# -----------------------------------------------------------------------------
#  Floorplan
# -----------------------------------------------------------------------------
TERM = 52.0
TERM_PITCH = TERM + 1.3
INSET = 2.6                         # TopMetal2 plane edge inside the outer MIM edge

# direct bank: 24 strips of 2 x 71 fingers at l = 2 um, 3408 in all
# damped bank: 46 strips of 76 or 77 fingers at l = 4 um, 3527 in all
DIRECT_STRIPS = [[71, 71]] * 24
DAMPED_STRIPS = split(3527, 46)
BANK_HEIGHT = 2 * (71 * 2.38 + 0.3) + STACK_GAP
BANK_TOP = BANK_HEIGHT

X_DAMP = 0.0
X_STRIP = X_DAMP + 23 * PAIR + GATE + 0.5      # rppd strip between the banks
X_DIRECT = X_STRIP + 13.2                     # under the last stage
X_RIGHT = X_DIRECT + 12 * PAIR + GATE

SPINE_LOW = BANK_TOP + 1.7          # TopMetal1 ground spine over the top edge of the banks
SPINE_HIGH = SPINE_LOW + 20.0
NOTCH = SPINE_LOW + 6.0
Y_ROW = SPINE_HIGH + 4.5            # transistor row
Y_UPPER = SPINE_HIGH + 1.6          # termination bank and enable capacitor
PLANE_TOP = SPINE_HIGH - 1.0        # rail plane over the spine

# rppd columns between the banks
X_DAMP_STACK = X_STRIP + 1.6
X_RAIL_STACK = X_DIRECT - 1.6 - 2.5
RES_PITCH = 12.0
Y_RES = (BANK_HEIGHT - 10 * RES_PITCH - 10.0) / 2

TERM_END = X_DAMP + 11 * TERM_PITCH + TERM
X_TERM_RES = TERM_END + 3.0
BUS = 1.5                           # gate bus between stages

# stage 1: NAND of the pad and enf
X_ENF_BUS = X_TERM_RES + 11.0
X_N1EN = X_ENF_BUS + 2.5
X_N1 = X_N1EN + 12 * PITCH + 0.30 + 1.6
X_P1 = X_N1 + 5 * PITCH + 0.30 + GAP
X_P1EN = X_P1 + 9 * PITCH + 0.30 + 1.5
# stage 2
X_A1_BUS = X_P1EN + PITCH + 0.30 + 1.0
X_P2 = X_A1_BUS + BUS + 1.0 + SIDE + 0.5
X_N2 = X_P2 + 5 * PITCH + 0.30 + GAP
# stage 3
X_A2_BUS = X_N2 + 3 * PITCH + 0.30 + 0.5 + SIDE + 1.0
X_P3 = X_A2_BUS + 2.5
P3_END = X_P3 + 25 * PITCH + 0.30
X_N3 = P3_END + GAP

BAR = 10.0                          # longest finger of every stage
IN_ROUTE = Y_ROW + BAR + 1.6        # Metal3, pad to the stage 1 gate
ENF_ROUTE = Y_ROW + BAR + 3.0       # Metal4, enable filter to both en gates

Y_TERM_RES = Y_ROW + 29.0
X_ENF_RES = 775.0
X_ENF_CAP = 785.0
ENF_CAP = 36.5

# -----------------------------------------------------------------------------
#  Rail banks
# -----------------------------------------------------------------------------
damped_end, damped_counts = hv_bank(X_DAMP, 0.0, DAMPED_STRIPS, 4.0, BANK_HEIGHT, SPINE_LOW + 1.0)
direct_end, direct_counts = hv_bank(X_DIRECT, 0.0, DIRECT_STRIPS, 2.0, BANK_HEIGHT, SPINE_LOW + 1.0)

# The direct plane goes on over the spine and stays 5.2 um from the damped
# plane (TM2.bR).
box("TopMetal2", X_DAMP, 0.0, X_DAMP_STACK + 2.3, BANK_TOP)
box("TopMetal2", X_RAIL_STACK, 0.0, X_RIGHT, PLANE_TOP)
net_name("damp", "TopMetal2", X_DAMP + 1.1, BANK_TOP / 2)

# Openings over the spine every 25 um; the one that would fall on xp3's rail
# band moves to its right.
for x in [X_DIRECT + 12.0 + 25.0 * k for k in range(12)]:
    if x + 2.5 > X_P3 - 2.0 and x < P3_END + 2.0:
        x = P3_END + 2.0
    opening(x, BANK_TOP + 1.0, x + 2.5, BANK_TOP + 17.0)

# -----------------------------------------------------------------------------
#  Damping resistors
# -----------------------------------------------------------------------------
# Eleven rppd of 10 x 0.5 um turned on their side, the damped plane's stack on
# the left, the direct plane's on the right.
for index in range(11):
    y = Y_RES + index * RES_PITCH
    pcell("rppd", X_STRIP + 6.85, y, 90, w="10u", l="0.5u")
    box("Metal1", X_DAMP_STACK + 2.0, y + 0.02, X_STRIP + 6.2, y + 9.98)
    box("Metal1", X_STRIP + 7.1, y + 0.02, X_RAIL_STACK + 0.3, y + 9.98)
for x0, x1 in ((X_DAMP_STACK, X_DAMP_STACK + 2.3), (X_RAIL_STACK, X_RAIL_STACK + 2.5)):
    stack(x0, Y_RES, x1, Y_RES + 10 * RES_PITCH + 10.0, "Metal1", "TopMetal2")

# -----------------------------------------------------------------------------
#  Ground spine
# -----------------------------------------------------------------------------
# The spine steps down under xp3, whose rail band reaches into the step for
# more TopVia2. Metal3 to Metal5 under it join the tops of the ground stripes.
box("TopMetal1", X_DAMP, SPINE_LOW, X_RIGHT, NOTCH)
box("TopMetal1", X_DAMP, NOTCH, X_P3 - 1.64, SPINE_HIGH)
box("TopMetal1", P3_END + 1.64, NOTCH, X_RIGHT, SPINE_HIGH)
for metal in ("Metal3", "Metal4", "Metal5"):
    box(metal, X_DAMP - 0.6, BANK_TOP + 0.8, X_RIGHT + 0.6, Y_UPPER - 0.6)
for via in ("Via3", "Via4"):
    sheet_vias = cuts(via, X_DAMP, SPINE_HIGH - 3.0, X_RIGHT, SPINE_HIGH - 2.4)
spine_vias = cuts("TopVia1", X_DAMP + 0.5, SPINE_LOW + 0.5, X_RIGHT - 0.5, SPINE_LOW + 3.5)

# -----------------------------------------------------------------------------
#  Input termination
# -----------------------------------------------------------------------------
term_vias = bank(X_DAMP, Y_UPPER, 12, 1, TERM, TERM_PITCH)
box("Metal5", X_DAMP - 0.6, Y_UPPER - 0.6, TERM_END + 0.6, Y_UPPER + TERM + 0.6)
box("TopMetal2", X_DAMP + INSET, Y_UPPER + INSET, TERM_END - INSET, Y_UPPER + TERM - INSET)
net_name("term", "TopMetal2", X_DAMP + 20.0, Y_UPPER + TERM / 2)

# xrterm across, term at its upper head, the pad at its lower head
pcell("rppd", X_TERM_RES, Y_TERM_RES, w="8u", l="1.28u")
stack(X_TERM_RES, Y_TERM_RES + 1.4, X_TERM_RES + 8.0, Y_TERM_RES + 5.4, "Metal1", "TopMetal2")
box("TopMetal2", TERM_END - INSET - 10.0, Y_TERM_RES + 1.4, X_TERM_RES + 8.0, Y_TERM_RES + 5.4)
stack(X_TERM_RES, Y_TERM_RES - 3.0, X_TERM_RES + 8.0, Y_TERM_RES - 0.13, "Metal1", "Metal3")
box("Metal3", X_TERM_RES + 6.0, IN_ROUTE, X_TERM_RES + 8.0, Y_TERM_RES - 0.13)
label("in", "Metal3", X_TERM_RES + 6.0, IN_ROUTE + 2.0, X_TERM_RES + 8.0, IN_ROUTE + 4.0)
box("Metal3", X_TERM_RES + 6.0, IN_ROUTE, X_P1 - 1.0, IN_ROUTE + 1.0)

# -----------------------------------------------------------------------------
#  Stage 1
# -----------------------------------------------------------------------------
n1en_end, n1en_finger, n1en_half = array("nmos", X_N1EN, Y_ROW, "120u", 12, BAR)
n1_end, n1_finger, n1_half = array("nmos", X_N1, Y_ROW, "50u", 5, BAR)
p1_end, p1_finger, p1_half = array("pmos", X_P1, Y_ROW, "82u", 9, BAR)

# enf bars over xn1en, the pad's bars over xn1 and xp1
gate_bars(X_ENF_BUS, n1en_end, Y_ROW, BAR)
gate_bus(X_ENF_BUS, X_ENF_BUS + 2.0, Y_ROW, BAR, "Metal4")
box("Metal4", X_ENF_BUS, Y_ROW + BAR, X_ENF_BUS + 2.0, ENF_ROUTE + 1.0)
gate_bars(X_N1, p1_end, Y_ROW, BAR)
gate_bus(n1_end + 1.0, X_P1 - 1.0, Y_ROW, BAR, "Metal2")
stack(n1_end + 1.0, Y_ROW + BAR + 0.25, X_P1 - 1.0, IN_ROUTE + 1.0, "Metal2", "Metal3")

# st1 is the lower stripe of both NMOS arrays, so xn1en takes ground on its
# upper stripe and no st1 wire runs beside a1
for metal in ("Metal3", "Metal4", "Metal5"):
    box(metal, n1en_end, Y_ROW, X_N1, Y_ROW + n1_half)

# xp1en, one 2 um finger level with the top of xp1 so that its drain meets a1
Y_P1EN = Y_ROW + p1_finger - 2.0
pcell("pmos", X_P1EN, Y_P1EN, w="2u", l="0.13u", ng="1")
p1en_end = X_P1EN + PITCH + 0.30
drain, source = X_P1EN + 0.045 + PITCH, X_P1EN + 0.045
box("Metal1", drain, Y_P1EN, drain + 0.21, Y_P1EN + 2.0)
box("Metal1", source, Y_ROW + 0.5, source + 0.21, Y_P1EN + 2.0)
for left, low, high in ((drain, Y_P1EN + 1.0, Y_P1EN + 1.95), (source, Y_ROW + 0.5, Y_ROW + p1_half - 0.1)):
    box("Metal2", left, low, left + 0.21, high)
    cuts("Via1", left + 0.01, low + 0.05, left + 0.20, high - 0.05)
    cuts("Via2", left + 0.01, low + 0.05, left + 0.20, high - 0.05)
box("GatPoly", X_P1EN + 0.34, Y_P1EN + 2.18, X_P1EN + 0.47, Y_ROW + BAR + 0.18)
box("GatPoly", X_P1EN + 0.05, Y_ROW + BAR + 0.18, X_P1EN + 0.76, Y_ROW + BAR + 1.25)
cuts("Cont", X_P1EN + 0.12, Y_ROW + BAR + 0.40, X_P1EN + 0.69, Y_ROW + BAR + 0.96)
stack(X_P1EN - 0.1, Y_ROW + BAR + 0.25, X_P1EN + 0.91, ENF_ROUTE + 1.0, "Metal1", "Metal4")

# vdd12 stripe on under xp1en, a1 stripe on to the stage 2 bus
for metal in ("Metal3", "Metal4", "Metal5"):
    box(metal, X_P1, Y_ROW, p1en_end, Y_ROW + p1_half)
    box(metal, X_N1, Y_ROW + BAR - n1_half, X_A1_BUS + BUS, Y_ROW + p1_finger)

box("NWell", X_P1 - 0.31, Y_ROW - 2.74, p1en_end + 0.31, Y_ROW + p1_finger + 0.31)
tie("ptap1", X_N1EN, n1en_end, Y_ROW)
tie("ptap1", X_N1, n1_end, Y_ROW)
tie("ntap1", X_P1, p1_end, Y_ROW)
n1en_vias = topvia_rows(X_N1EN, n1en_end, Y_ROW, n1en_finger, n1en_half, "drain")
p1_vias = topvia_rows(X_P1, p1_end, Y_ROW, p1_finger, p1_half, "source")

# -----------------------------------------------------------------------------
#  Stage 2
# -----------------------------------------------------------------------------
# 2.76 mA mean through three and five fingers, so both are split arrays with
# their sources on the outer bars and a2 on the bar between them
p2_end, p2_finger = split_array("pmos", X_P2, Y_ROW, "41u", 5, BAR, "right")
n2_end, n2_finger = split_array("nmos", X_N2, Y_ROW, "29u", 3, BAR, "left")
gate_bars(X_A1_BUS, n2_end, Y_ROW, BAR)
gate_bus(X_A1_BUS, X_A1_BUS + BUS, Y_ROW, BAR, "Metal3")
p2_vias = side_bar(X_P2 - 0.5 - SIDE, Y_ROW, Y_ROW + p2_finger)
n2_vias = side_bar(n2_end + 0.5, Y_ROW, Y_ROW + n2_finger)

# a2 bar between the arrays, and on along Metal4 over xn2 to the stage 3 bus
A2_RUN = Y_ROW + 4.75
box("Metal3", p2_end + 0.5, Y_ROW, X_N2 - 0.5, Y_ROW + n2_finger)
stack(p2_end + 0.5, A2_RUN, X_N2 - 0.5, A2_RUN + 1.5, "Metal3", "Metal4")
box("Metal4", p2_end + 0.5, A2_RUN, X_A2_BUS + BUS, A2_RUN + 1.5)

box("NWell", X_P2 - 0.31, Y_ROW - 2.74, p2_end + 0.31, Y_ROW + p2_finger + 0.31)
tie("ntap1", X_P2, p2_end, Y_ROW)
tie("ptap1", X_N2, n2_end, Y_ROW)

# -----------------------------------------------------------------------------
#  Stage 3
# -----------------------------------------------------------------------------
# Stripes 0.6 um apart (Mn.f, since xn3's source runs on down 12.4 um wide)
# for more cuts a column, because drv needs no TopMetal1 band. Source columns
# of 0.29 um instead of 0.21 um would take a third off their Metal1 but add
# 10 fF to drv beside them, and Metal2 the length of each column would double
# drv's wiring capacitance, so neither is drawn.
p3_end, p3_finger, p3_half = array("pmos", X_P3, Y_ROW, "245u", 25, BAR, 0.6)
n3_end, n3_finger, n3_half = array("nmos", X_N3, Y_ROW, "240u", 24, BAR, 0.6)
gate_bars(X_A2_BUS, n3_end, Y_ROW, BAR)
gate_bus(X_A2_BUS, X_A2_BUS + BUS, Y_ROW, BAR, "Metal4")
net_name("a2", "Metal2", X_A2_BUS + BUS / 2, Y_ROW + 5.0)
for metal in ("Metal3", "Metal4", "Metal5"):
    box(metal, X_P3, Y_ROW + n3_finger - n3_half, n3_end, Y_ROW + p3_finger)
box("NWell", X_P3 - 0.31, Y_ROW - 2.74, p3_end + 0.31, Y_ROW + p3_finger + 0.31)
tie("ntap1", X_P3, p3_end, Y_ROW)
tie("ptap1", X_N3, n3_end, Y_ROW)

# Both source stripes reach down over the gate bar to their tie, and xn3's on
# into the spine sheet. Cuts fill the gaps between the arrays of stripe and tie.
for metal in ("Metal3", "Metal4", "Metal5"):
    box(metal, X_P3 + 0.08, Y_ROW - 2.34, p3_end - 0.08, Y_ROW)
    box(metal, X_N3 + 0.08, Y_UPPER - 0.6, n3_end - 0.08, Y_ROW)
p3_vias = topvia_rows(X_P3, p3_end, Y_ROW, p3_finger, p3_half, "source")
n3_vias = topvia_rows(X_N3, n3_end, Y_ROW, n3_finger, n3_half, "source")
gaps = [(X_P3, p3_end, Y_ROW - 1.49, Y_ROW - 0.17), (X_N3, n3_end, Y_ROW - 1.49, Y_ROW - 0.17),
        (X_N3, n3_end, Y_UPPER - 0.55, Y_ROW - 2.51)]
for x0, x1, low, high in gaps:
    cuts("Via3", x0 + 0.13, low, x1 - 0.13, high)
    cuts("Via4", x0 + 0.13, low, x1 - 0.13, high)
    count = cuts("TopVia1", x0 + 0.5, low + 0.12, x1 - 0.5, high - 0.15)
    if x0 == X_P3:
        p3_vias += count
    else:
        n3_vias += count

# drv is labelled on the drain stripes, between the two arrays
label("drv", "Metal5", p3_end - 1.0, Y_ROW + n3_finger - n3_half, X_N3 + 1.0, Y_ROW + p3_finger)

# -----------------------------------------------------------------------------
#  Source bands
# -----------------------------------------------------------------------------
# NMOS bands run down into the spine. PMOS bands stop 1.64 um short of it and
# reach the rail plane through TopVia2.
ISLAND = SPINE_HIGH + 1.64
box("TopMetal1", X_N1EN, SPINE_HIGH, n1en_end, Y_ROW + n1en_finger + 0.32)
box("TopMetal1", n1en_end, SPINE_HIGH, n1_end, Y_ROW - 1.37)
box("TopMetal1", X_N2, SPINE_HIGH, n2_end + 0.5 + SIDE, Y_ROW + 3.32)
band(X_N3, Y_ROW, n3_end, n3_half, SPINE_HIGH)
rail_vias = 0
for x0, x1, high, bottom in ((X_P1, p1en_end, p1_half + 0.32, ISLAND),
                             (X_P2 - 0.5 - SIDE, p2_end, 3.32, ISLAND),
                             (X_P3, p3_end, p3_half + 0.32, NOTCH + 1.64)):
    box("TopMetal1", x0, bottom, x1, Y_ROW + high)
    rail_vias += cuts("TopVia2", x0 + 0.5, bottom + 0.5, x1 - 0.5, Y_ROW + high - 0.5)
box("TopMetal2", X_P1 - 1.0, PLANE_TOP - 1.0, p3_end + 1.0, Y_ROW + p3_half + 0.5)
label("vdd12", "TopMetal2", X_P3 + 1.0, SPINE_LOW + 4.0, X_P3 + 9.0, SPINE_LOW + 10.0)
label("vss", "TopMetal1", X_N3 + 1.0, SPINE_LOW + 4.0, n3_end - 1.0, SPINE_LOW + 10.0)

# -----------------------------------------------------------------------------
#  Enable filter
# -----------------------------------------------------------------------------
ENF_NODE = X_ENF_RES + 1.5
box("Metal4", X_ENF_BUS, ENF_ROUTE, ENF_NODE + 2.5, ENF_ROUTE + 1.0)
net_name("enf", "Metal4", X_ENF_BUS + 1.0, ENF_ROUTE + 0.5)

# xrenf upright, en at its upper head
pcell("rppd", X_ENF_RES, ENF_ROUTE + 3.0, w="1u", l="19u")
box("Metal1", X_ENF_RES + 0.02, ENF_ROUTE + 2.57, ENF_NODE + 2.5, ENF_ROUTE + 2.87)
stack(ENF_NODE, ENF_ROUTE, ENF_NODE + 2.5, ENF_ROUTE + 2.87, "Metal1", "Metal4")
stack(X_ENF_RES - 1.5, ENF_ROUTE + 22.13, X_ENF_RES + 1.0, ENF_ROUTE + 24.5, "Metal1", "Metal2")
box("Metal1", X_ENF_RES - 1.5, ENF_ROUTE + 22.13, X_ENF_RES + 0.98, ENF_ROUTE + 22.43)
label("en", "Metal2", X_ENF_RES - 1.5, ENF_ROUTE + 22.13, X_ENF_RES + 1.0, ENF_ROUTE + 24.5)

# xcenf's top plate goes up to TopMetal2 and down again beside the plate. The
# PCell's top plate overhangs the MIM by 20 nm, so the capacitor sits 0.5 um
# higher to keep 1.64 um from the spine (TM1.b), on a Metal5 step.
pcell("cmim", X_ENF_CAP, Y_UPPER + 0.5, w=f"{ENF_CAP}u", l=f"{ENF_CAP}u")
box("Metal5", X_ENF_CAP - 0.6, Y_UPPER - 0.6, X_ENF_CAP + ENF_CAP + 0.6, Y_UPPER + 1.0)
cuts("TopVia2", X_ENF_CAP + 10.0, Y_UPPER + 14.0, X_ENF_CAP + 20.0, Y_UPPER + 24.0)
box("TopMetal2", ENF_NODE, Y_UPPER + 12.0, X_ENF_CAP + 22.0, Y_UPPER + 26.0)
stack(ENF_NODE, Y_UPPER + 12.0, ENF_NODE + 2.5, Y_UPPER + 26.0, "Metal4", "TopMetal2")
box("Metal4", ENF_NODE, ENF_ROUTE, ENF_NODE + 2.5, Y_UPPER + 26.0)

# -----------------------------------------------------------------------------
#  TopMetal2 openings
# -----------------------------------------------------------------------------
plane = pya.Region(top.shapes(layer["TopMetal2"])).merged() - openings
top.shapes(layer["TopMetal2"]).clear()
top.shapes(layer["TopMetal2"]).insert(plane)

layout.write(output)
print(f"pa_predriver: {output}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
print(f"banks: direct {X_DIRECT:.1f} to {direct_end:.1f}, damped {X_DAMP:.1f} to {damped_end:.1f}, "
      f"{BANK_HEIGHT:.2f} um high")
print(f"direct bank {direct_counts}")
print(f"damped bank {damped_counts}")
print(f"TopVia2: term {term_vias}, rail {rail_vias}; Via4 across the spine sheet {sheet_vias}")
print(f"TopVia1: spine {spine_vias}, p3 {p3_vias}, n3 {n3_vias}, "
      f"p2 {p2_vias}, n2 {n2_vias}, p1 {p1_vias}, n1en {n1en_vias}")
