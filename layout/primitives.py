# Layout primitives for the drawn blocks

import gdstk

GRID = 0.005

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)

# metal layers by name, with their pin purpose
METALS = {"met1": 68, "met2": 69, "met3": 70, "met4": 71}

# via stack levels: cut, cut size, cut pitch, lower pad, upper pad
VIAS = {
    "li": (MCON, 0.17, 0.36, (0.29, 0.29), (0.23, 0.29)),
    "met1": (VIA1, 0.15, 0.32, (0.26, 0.32), (0.32, 0.26)),
    "met2": (VIA2, 0.20, 0.40, (0.37, 0.28), (0.50, 0.50)),
    "met3": (VIA3, 0.20, 0.40, (0.50, 0.50), (0.50, 0.50)),
}
LEVELS = ["li", "met1", "met2", "met3", "met4"]
LAYER_OF = {"li": LI, "met1": MET1, "met2": MET2, "met3": MET3, "met4": MET4}

# diffusion between gates, with one contact column
SD = 0.58


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def box(cell, layer, xc, yc, width, height):
    rect(cell, layer, xc - width / 2, yc - height / 2, xc + width / 2, yc + height / 2)


def label(cell, metal, text, x, y):
    number = METALS[metal]
    box(cell, (number, 16), x, y, 0.3, 0.3)
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=5))


def via_stack(cell, x, y, bottom, top, columns=1, rows=1):
    """Draw cuts and pads from layer bottom up to layer top, centred on (x, y)."""
    for level in LEVELS[LEVELS.index(bottom):LEVELS.index(top)]:
        cut, size, pitch, lower, upper = VIAS[level]
        span_x = (columns - 1) * pitch
        span_y = (rows - 1) * pitch
        for i in range(columns):
            for j in range(rows):
                box(cell, cut, x - span_x / 2 + i * pitch, y - span_y / 2 + j * pitch, size, size)
        upper_level = LEVELS[LEVELS.index(level) + 1]
        box(cell, LAYER_OF[level], x, y, span_x + lower[0], span_y + lower[1])
        box(cell, LAYER_OF[upper_level], x, y, span_x + upper[0], span_y + upper[1])


def contact_column(cell, xc, y0, y1):
    """Licons, li and mcons down a diffusion column from y0 to y1; returns the li bottom."""
    count = max(1, int((y1 - y0 - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    span = (count - 1) * 0.34
    middle = (y0 + y1) / 2
    for j in range(count):
        box(cell, LICON, xc, middle - span / 2 + j * 0.34, 0.17, 0.17)
    li_bottom = middle - span / 2 - 0.085 - 0.08
    li_top = middle + span / 2 + 0.085 + 0.08
    if li_top - li_bottom < 0.40:
        li_bottom, li_top = middle - 0.2, middle + 0.2
    rect(cell, LI, xc - 0.085, li_bottom, xc + 0.085, li_top)
    count = max(1, int((li_top - li_bottom - 0.17) / 0.36 + 1e-6) + 1)
    span = (count - 1) * 0.36
    for j in range(count):
        box(cell, MCON, xc, middle - span / 2 + j * 0.36, 0.17, 0.17)
    return middle - span / 2 - 0.085 - 0.06


def transistor(cell, x0, y0, kind, width, length, fingers):
    """Draw a multi-finger MOSFET with its gates joined above the diffusion.

    Returns the width used and the terminals as (x, y bottom of riser, role)."""
    finger = width / fingers
    pitch = length + SD
    x1 = x0 + fingers * pitch + SD
    rect(cell, DIFF, x0, y0, x1, y0 + finger)
    terminals = []

    # source and drain columns
    for j in range(fingers + 1):
        xc = x0 + SD / 2 + j * pitch
        bottom = contact_column(cell, xc, y0, y0 + finger)
        terminals.append((xc, bottom, "s" if j % 2 == 0 else "d"))

    # gates and the poly bar above them
    bar = y0 + finger + 0.2
    for k in range(fingers):
        xg = x0 + SD + k * pitch
        rect(cell, POLY, xg, y0 - 0.13, xg + length, bar + 0.33)
    xc = x1 + 0.3
    rect(cell, POLY, x0 + SD, bar, xc + 0.165, bar + 0.33)
    box(cell, LICON, xc, bar + 0.165, 0.17, 0.17)
    box(cell, NPC, xc, bar + 0.165, 0.37, 0.37)
    box(cell, LI, xc, bar + 0.165, 0.23, 0.35)
    box(cell, MCON, xc, bar + 0.165, 0.17, 0.17)
    terminals.append((xc, bar + 0.165 - 0.145, "g"))

    # implants, well and threshold
    pmos = kind.startswith("p")
    rect(cell, PSDM if pmos else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + finger + 0.125)
    if kind.endswith("lvt"):
        rect(cell, LVTN, x0 - 0.25, y0 - 0.35, x1 + 0.25, y0 + finger + 0.35)
    return xc + 0.2 - x0, terminals


def tap(cell, x0, y0, kind, height):
    """Draw a substrate (p) or well (n) tap 0.42 um wide; returns its width and riser."""
    rect(cell, TAP, x0, y0, x0 + 0.42, y0 + height)
    rect(cell, NSDM if kind == "n" else PSDM, x0 - 0.125, y0 - 0.125, x0 + 0.545, y0 + height + 0.125)
    bottom = contact_column(cell, x0 + 0.21, y0, y0 + height)
    return 0.42, [(x0 + 0.21, bottom, "tap")]


def mim_unit(cell, x0, y0, size):
    """Draw one capm unit with three top-plate contacts across its middle."""
    rect(cell, CAPM, x0, y0, x0 + size, y0 + size)
    for i in range(3):
        box(cell, VIA3, x0 + size / 2 + (i - 1) * 4.0, y0 + size / 2, 0.2, 0.2)


def mim_array(cell, x0, y0, columns, rows, size):
    """Draw a block of MIM units on one met3 bottom plate.

    The top plates are tied by a met4 line along each row and a spine down the middle column.
    A met4 sheet would do, but Magic counts met4 over capm as met4 to met3 overlap, which
    would add about 4 % of false flying capacitance."""
    pitch = size + 0.84
    for c in range(columns):
        for r in range(rows):
            mim_unit(cell, x0 + 0.14 + c * pitch, y0 + 0.14 + r * pitch, size)
    width = columns * pitch - 0.84 + 0.28
    height = rows * pitch - 0.84 + 0.28
    rect(cell, MET3, x0, y0, x0 + width, y0 + height)
    for r in range(rows):
        yc = y0 + 0.14 + r * pitch + size / 2
        rect(cell, MET4, x0 + 0.14, yc - 0.6, x0 + width - 0.14, yc + 0.6)
    spine = x0 + 0.14 + (columns // 2) * pitch + size / 2
    rect(cell, MET4, spine - 0.6, y0 + 0.14 + size / 2, spine + 0.6, y0 + height - 0.14 - size / 2)
    return width, height
