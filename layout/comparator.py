#!/usr/bin/env python3
# comparator layout

import os
import sys

import gdstk

from primitives import label, rail_drops, two_strips

FINGER = 2.0

# Input pair as a cross-quad: A B below the channels and B A mirrored above them, each finger
# half of xinp (A) or xinn (B), with an off dummy at each end of both rows.
LOWER = [
    ("n", [
        ("row", "n", 2.0, 2.0, ["VSS", "INP", "INN", "VSS"], ["load", "load", "tail", "first", "first"]),
        ("tail", "n", 2, 4, "tail", "VBN", "VSS"),
        ("sink", "n", 2, 4, "second", "VBN", "VSS"),
        ("out_n", "n", 0.42, 0.5, "OUT", "second", "VSS"),
    ]),
]

# second row of the cross-quad, then the loads about their shared source with an off dummy at each end
UPPER = [
    ("n", [
        ("row", "n", 2.0, 2.0, ["VSS", "INN", "INP", "VSS"], ["first", "first", "tail", "load", "load"]),
    ]),
    ("p", [
        ("row", "plvt", 1.0, 1.0, ["VBUF", "load", "load", "VBUF"], ["load", "load", "VBUF", "first", "first"]),
        ("gain", "plvt", 1, 2, "second", "first", "VBUF"),
        ("out_p", "p", 1, 0.5, "OUT", "second", "VBUF"),
    ]),
]

PORTS = ["INP", "INN", "OUT", "VBN", "VBP", "VBUF", "VSS"]

# OUT runs between quiet tracks in both channels, since its coupling to second acts as Miller
# feedback on the 20 nA second stage
ORDERS = (["VSS", "OUT", "VBN"], ["VSS", "OUT", "VBUF"])

# Rails: peak current (A), track width (um) and the drop allowed at that peak (V). Both carry the
# output inverter's edge into the logic input, about 0.1 mA at ff_hot (nfet 0.42/0.5 fully on).
# The comments give the drawn length and IR drop that the last drawing printed.
RAILS = {
    "VSS": (0.1e-3, 0.6, 0.003),     # 44.7 um, 0.93 mV
    "VBUF": (0.1e-3, 0.6, 0.003),    # 18.6 um, 0.39 mV
}


def build(path):
    library = gdstk.Library("comparator", unit=1e-6, precision=5e-9)
    cell = library.new_cell("comparator")
    widths = {net: width for net, (_, width, _) in RAILS.items()}

    # place both strips and route their channels
    lower, upper, _ = two_strips(cell, LOWER, UPPER, FINGER, FINGER, widths, unused=["VBP"], orders=ORDERS)

    # label the ports on met2
    for net in PORTS:
        track, spans = upper if net in upper[1] else lower
        label(cell, "met2", net, spans[net][0] + 0.3, track[net])

    # check the rails
    rail_drops("comparator", RAILS, [lower, upper])

    os.makedirs(os.path.dirname(path), exist_ok=True)
    library.write_gds(path)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"comparator: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2, written to {path}")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/comparator.gds")
