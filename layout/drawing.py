# =============================================================================
#  drawing.py : layers, cuts and shapes of the layout scripts
# =============================================================================

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "ThickGateOx": (44, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# cut size, space across an array, space along it, enclosure by the metal
CUT = {
    "Cont":    (0.16, 0.20, 0.20, 0.07),
    "Via1":    (0.19, 0.29, 0.22, 0.05),
    "Via2":    (0.19, 0.29, 0.22, 0.05),
    "Via3":    (0.19, 0.29, 0.22, 0.05),
    "Via4":    (0.19, 0.29, 0.22, 0.05),
    "TopVia1": (0.42, 0.42, 0.42, 0.42),
    "TopVia2": (0.90, 1.06, 1.06, 0.50),
}

PITCH = 0.51          # finger pitch of the nmos and pmos PCells at l = 0.13u

layout = None
top = None
layer = {}


def begin(name):
    """A new layout of one top cell, which every function below draws into."""
    global layout, top
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    layer.clear()
    layer.update({key: layout.layer(*number) for key, number in LAYERS.items()})
    return layout, top, layer


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.DBox(x0, y0, x1, y1))


def cuts(name, x0, y0, x1, y1):
    # centred grid of cuts inside a box that already holds the enclosure
    size, space_x, space_y, _ = CUT[name]
    columns = int((x1 - x0 + space_x) / (size + space_x) + 1e-6)
    rows = int((y1 - y0 + space_y) / (size + space_y) + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"{name} does not fit in {x0} {y0} {x1} {y1}")
    left = x0 + (x1 - x0 - columns * size - (columns - 1) * space_x) / 2
    bottom = y0 + (y1 - y0 - rows * size - (rows - 1) * space_y) / 2
    left, bottom = round(left / 0.005) * 0.005, round(bottom / 0.005) * 0.005
    for i in range(columns):
        for j in range(rows):
            x = left + i * (size + space_x)
            y = bottom + j * (size + space_y)
            box(name, x, y, x + size, y + size)
    return columns * rows


def stack(x0, y0, x1, y1, low, high):
    # metal on every level from low to high, cuts between, all in one box
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        box(METALS[level], x0, y0, x1, y1)
    for level in range(first, last):
        via = VIAS[level]
        margin = CUT[via][3]
        cuts(via, x0 + margin, y0 + margin, x1 - margin, y1 - margin)


def label(name, metal, x0, y0, x1, y1):
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(x0, y0, x1, y1))
    top.shapes(layout.layer(number, 25)).insert(
        pya.DText(name, pya.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))


def net_name(name, metal, x, y):
    # a text with no pin shape names an inner net without making it a port
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(name, pya.DTrans(x, y)))


def pcell(name, x, y, rotation=0, **parameters):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no {name}")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rotation, False, x, y)))
    return cell
