# Layout primitives for the drawn blocks

import math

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


def gate_row(cell, x0, y0, kind, finger, length, gates, columns):
    """Draw one diffusion with a gate contact above each finger, for matched and unit rows.

    gates holds the net of each finger and columns the net of each diffusion column, one more.
    Returns the width used and the terminals as (x, y bottom of riser, net)."""
    assert len(columns) == len(gates) + 1
    pitch = length + SD
    x1 = x0 + len(gates) * pitch + SD
    rect(cell, DIFF, x0, y0, x1, y0 + finger)
    terminals = []
    for j, net in enumerate(columns):
        xc = x0 + SD / 2 + j * pitch
        terminals.append((xc, contact_column(cell, xc, y0, y0 + finger), net))
    yc = y0 + finger + 0.32
    for k, net in enumerate(gates):
        xg = x0 + SD + k * pitch
        xm = xg + length / 2
        rect(cell, POLY, xg, y0 - 0.13, xg + length, yc + 0.17)
        box(cell, LICON, xm, yc, 0.17, 0.17)
        box(cell, NPC, xm, yc, 0.37, 0.37)
        box(cell, LI, xm, yc, 0.33, 0.23)
        box(cell, MCON, xm, yc, 0.17, 0.17)
        terminals.append((xm, yc - 0.145, net))
    pmos = kind.startswith("p")
    rect(cell, PSDM if pmos else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + finger + 0.125)
    if kind.endswith("lvt"):
        rect(cell, LVTN, x0 - 0.3, y0 - 0.3, x1 + 0.3, y0 + finger + 0.3)
    return x1 - x0, terminals


def tap_row(cell, x0, y0, kind, length):
    """Draw a tap stripe 0.42 um high from x0 along length, with its riser contact at the left end."""
    rect(cell, TAP, x0, y0, x0 + length, y0 + 0.42)
    rect(cell, NSDM if kind == "n" else PSDM, x0 - 0.125, y0 - 0.125, x0 + length + 0.125, y0 + 0.545)
    count = int((length - 0.42) / 1.0) + 1
    rect(cell, LI, x0 + 0.045, y0 + 0.125, x0 + 0.375 + (count - 1) * 1.0, y0 + 0.295)
    for i in range(count):
        box(cell, LICON, x0 + 0.21 + i * 1.0, y0 + 0.21, 0.17, 0.17)
    box(cell, MCON, x0 + 0.21, y0 + 0.21, 0.17, 0.17)
    return (x0 + 0.21, y0 + 0.21 - 0.145, "tap")


def mirror_into(target, source, axis):
    """Copy every polygon of source into target, reflected about the line y = axis."""
    for polygon in source.polygons:
        copy = polygon.copy()
        copy.mirror((0, axis), (1, axis))
        target.add(copy)


def place_strip(cell, x, y0, groups, finger_max, supplies=("VSS", "VBUF"), tap_pitch=8.0):
    """Place groups of devices left to right from x, each group between taps of its own kind.

    A group is (kind, entries) with kind "n" or "p". An entry is a device (name, model, w, l, drain,
    gate, source), drawn in equal fingers of at most finger_max unless an eighth field gives the
    number of fingers, or a row ("row", model, finger, l, gate nets, column nets) drawn by gate_row,
    with a tap stripe under it when it is longer than tap_pitch. Returns the terminals as
    (x, y bottom of riser, net) and the x after the last group."""
    ground, supply = supplies
    terminals = []
    for kind, entries in groups:
        start = x
        tap_kind, bulk = ("p", ground) if kind == "n" else ("n", supply)
        last_tap = -100.0
        for entry in list(entries) + [None]:
            if entry is None or x - last_tap > tap_pitch:
                width, found = tap(cell, x, y0, tap_kind, finger_max)
                terminals += [(t[0], t[1], bulk) for t in found]
                last_tap = x
                x += width + 0.9
            if entry is None:
                break
            if entry[0] == "row":
                _, model, finger, length, gates, columns = entry
                width, found = gate_row(cell, x, y0, model, finger, length, gates, columns)
                if width > tap_pitch:
                    xt, yt, _ = tap_row(cell, x - 0.5, y0 - 1.2, tap_kind, width + 0.5)
                    found.append((xt, yt, bulk))
                    last_tap = x + width
                terminals += found
                x += width + 0.9
                continue
            name, model, w, l, drain, gate, source, *split = entry
            fingers = split[0] if split else max(1, math.ceil(w / finger_max - 1e-9))
            width, found = transistor(cell, x, y0, model, w, l, fingers)
            nets = {"d": drain, "g": gate, "s": source}
            terminals += [(t[0], t[1], nets[t[2]]) for t in found]
            x += width + 0.9
        if kind == "p":
            rect(cell, NWELL, start - 0.5, y0 - 1.5, x - 0.4, y0 + finger_max + 1.1)
        x += 1.2
    return terminals, x


def stack_tracks(nets, y0, widths=None):
    """Track centres of nets stacked upward from y0, rails wider; returns them and the top edge."""
    widths = widths or {}
    track = {}
    edge = y0
    for net in dict.fromkeys(nets):
        width = widths.get(net, 0.30)
        track[net] = edge + width / 2
        edge += width + 0.16
    return track, edge


def route_channel(cell, terminals, track, widths=None):
    """Draw each net's met2 track over its terminals' span and take every terminal to it on met1.

    Terminals below a track rise to it and terminals above drop to it. Returns each net's span."""
    widths = widths or {}
    spans = {}
    for net, y in track.items():
        points = [t for t in terminals if t[2] == net]
        if not points:
            continue
        for xt, yt, _ in points:
            rect(cell, MET1, xt - 0.13, yt, xt + 0.13, y + (0.16 if yt < y else -0.16))
            via_stack(cell, xt, y, "met1", "met2")
        half = widths.get(net, 0.30) / 2
        spans[net] = (min(p[0] for p in points) - 0.25, max(p[0] for p in points) + 0.25)
        rect(cell, MET2, spans[net][0], y - half, spans[net][1], y + half)
    return spans


def join_tracks(cell, x, y_low, y_high):
    """Join two tracks of one net with a met3 strap at x."""
    via_stack(cell, x, y_low, "met2", "met3")
    via_stack(cell, x, y_high, "met2", "met3")
    rect(cell, MET3, x - 0.25, y_low, x + 0.25, y_high)


def two_strips(cell, lower_groups, upper_groups, lower_finger, upper_finger, widths, unused=(), orders=((), ()),
               row_y=1.5):
    """Place an upright strip, a mirrored strip above it and a channel for each between them.

    Every net in both channels is joined by a met3 strap, each at least 0.85 um from the others.
    Nets in unused get a track stub for their port only. Each channel's tracks start with the nets
    of its entry in orders, then its rails. Returns the track centres and spans of each channel and
    the x after the longer strip."""
    lower, lower_end = place_strip(cell, 1.0, row_y, lower_groups, lower_finger)
    rails = [net for net in widths if net in [t[2] for t in lower]]
    lower_track, edge = stack_tracks(list(orders[0]) + rails + [t[2] for t in lower], row_y + lower_finger + 1.5,
                                     widths)

    # draw the upper strip upright, then mirror it above its channel
    upright = gdstk.Cell("upright")
    upper, upper_end = place_strip(upright, 1.0, row_y, upper_groups, upper_finger)
    rails = [net for net in widths if net in [t[2] for t in upper]]
    upper_track, top = stack_tracks(list(orders[1]) + rails + [t[2] for t in upper] + list(unused), edge, widths)
    axis = (top + row_y + upper_finger + 1.5) / 2
    mirror_into(cell, upright, axis)
    upper = [(x, 2 * axis - y, net) for x, y, net in upper]

    spans = route_channel(cell, lower, lower_track, widths)
    spans_up = route_channel(cell, upper, upper_track, widths)
    for net in unused:
        rect(cell, MET2, 1.0, upper_track[net] - 0.15, 3.0, upper_track[net] + 0.15)
        spans_up[net] = (1.0, 3.0)

    # join the nets that both channels carry
    straps = []
    for net in [n for n in upper_track if n in lower_track]:
        low = max(spans[net][0], spans_up[net][0])
        high = min(spans[net][1], spans_up[net][1])
        x = (low + high) / 2 if low < high else high
        while any(abs(x - other) < 0.85 for other in straps):
            x += 0.85
        straps.append(x)
        half = widths.get(net, 0.30) / 2
        for track, span in ((lower_track, spans), (upper_track, spans_up)):
            span[net] = (min(span[net][0], x - 0.3), max(span[net][1], x + 0.3))
            rect(cell, MET2, span[net][0], track[net] - half, span[net][1], track[net] + half)
        join_tracks(cell, x, lower_track[net], upper_track[net])
    end = max(lower_end, upper_end, max(straps, default=0.0) + 1.0)
    return (lower_track, spans), (upper_track, spans_up), end


def rail_drops(name, rails, channels, sheet=0.125):
    """Print and assert the IR drop of each rail at its peak current over its whole met2 length.

    rails maps a net to (peak current in A, track width in um, allowed drop in V)."""
    for net, (peak, width, allowed) in rails.items():
        pieces = [spans[net] for _, spans in channels if net in spans]
        if not pieces:
            raise KeyError(f"{name}: no track of rail {net}")
        length = sum(high - low for low, high in pieces)
        drop = peak * sheet * length / width
        print(f"{name}: rail {net} {peak * 1e3:.2f} mA, {length:.1f} um of {width:.2f} um met2, IR {drop * 1e3:.2f} mV")
        assert drop <= allowed, f"{name}: {net} drops {drop * 1e3:.1f} mV at its peak"
