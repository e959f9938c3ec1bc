#!/usr/bin/env python3
# sensor layout

import os
import sys

import gdstk

from primitives import LAYER_OF, MET2, label, mim_array, rail_drops, rect, two_strips, via_stack

ROW_Y = 1.5
LOWER_FINGER = 6.0
UPPER_FINGER = 10.0

# MIM units under the kit's 40 um capm limit, one each
CINT_UNIT = 38.7
HOLD_UNIT = 16.0

# Half of the 40-unit gate reference in the sense array's unit, pairs of units sharing a GATE_REF
# drain. The end dummies are wholly on VBUF, so LVS drops them and the schematic does not list them.
GATE_REF_ROW = ("row", "plvt", 2.0, 2.0, ["VBUF"] + ["GATE_REF"] * 20 + ["VBUF"],
                ["VBUF", "VBUF"] + ["GATE_REF", "VBUF"] * 10 + ["VBUF"])

# NMOS strip below the channels; the OTA pair is A B B A with a dummy at each end (A xin_ref, B xin_rep)
LOWER = [
    ("n", [
        ("tst_n", "n", 0.42, 0.15, "TSTB", "TST", "VSS"),
        ("hold_n2", "n", 0.42, 0.15, "HOLD_MID", "SNS", "VSS"),
        ("hold_n1", "n", 0.42, 0.15, "HOLDB", "PH2", "HOLD_MID"),
        ("int_n1", "n", 0.42, 0.15, "INTB", "TSTB", "INT_MID"),
        ("int_n2", "n", 0.42, 0.15, "INT_MID", "SNS", "VSS"),
        ("pad_n1", "n", 0.42, 0.15, "PADB", "TST", "PAD_MID"),
        ("pad_n2", "n", 0.42, 0.15, "PAD_MID", "SNS", "VSS"),
        ("tail_on", "n", 1, 0.15, "TAIL_ON", "SNS", "VSS"),
        ("tail", "n", 6, 4, "TAIL", "VBN", "TAIL_ON"),
        ("row", "n", 1.0, 1.0, ["VSS", "VBUF", "REP", "REP", "VBUF", "VSS"],
         ["MIRROR", "MIRROR", "TAIL", "OUT", "TAIL", "MIRROR", "MIRROR"]),
        ("gate_sink", "n", 1, 4, "GATE_LOW", "VBN", "GATE_ON"),
        ("gate_on", "n", 1, 0.15, "GATE_ON", "SNS", "VSS"),
        ("reset", "n", 1, 0.15, "VINT", "RST", "VSS"),
    ]),
    ("p", [GATE_REF_ROW]),
]

# PMOS strip above the channels, drawn upright and mirrored; the loads are A B B A in halves of
# w = 0.5 with a dummy at each end (A xload, B xload_out)
UPPER = [
    ("p", [
        ("tst_p", "p", 0.42, 0.15, "TSTB", "TST", "VBUF"),
        ("hold_p1", "p", 0.42, 0.15, "HOLDB", "PH2", "VBUF"),
        ("hold_p2", "p", 0.42, 0.15, "HOLDB", "SNS", "VBUF"),
        ("int_p1", "p", 0.42, 0.15, "INTB", "TSTB", "VBUF"),
        ("int_p2", "p", 0.42, 0.15, "INTB", "SNS", "VBUF"),
        ("pad_p1", "p", 0.42, 0.15, "PADB", "TST", "VBUF"),
        ("pad_p2", "p", 0.42, 0.15, "PADB", "SNS", "VBUF"),
        ("row", "plvt", 0.5, 1.0, ["VBUF", "MIRROR", "MIRROR", "MIRROR", "MIRROR", "VBUF"],
         ["MIRROR", "MIRROR", "VBUF", "OUT", "VBUF", "MIRROR", "MIRROR"]),
        ("hold_switch", "p", 0.42, 0.15, "SAMPLE", "HOLDB", "OUT"),
        ("park", "p", 0.42, 0.15, "G", "SNS", "VBUF"),
        ("cascode", "plvt", 10, 2, "COPY", "G", "REP"),
        ("steer_int", "p", 1, 0.15, "VINT", "INTB", "COPY"),
        ("steer_pad", "p", 1, 0.15, "IPAD", "PADB", "COPY"),
        ("gate_shift", "p", 1, 1, "GATE_LOW", "GATE_LOW", "GATE_REF"),
        ("gate_follow", "p", 3, 1, "VSS", "GATE_LOW", "SGATE", 3),
        ("gate_load", "p", 3, 4, "SGATE", "VBP", "VBUF", 3),
        ("gate_park", "p", 1, 0.5, "SGATE", "SNS", "VBUF"),
        ("gate_park_low", "p", 0.42, 1, "GATE_LOW", "SNS", "VBUF"),
        GATE_REF_ROW,
    ]),
]

PORTS = ["REP", "SGATE", "PH1", "PH2", "SNS", "RST", "TST", "VINT", "IPAD", "SAMPLE", "G", "VBN", "VBP", "VBUF",
         "VSS"]

# Rails: peak current (A), track width (um) and the drop allowed at that peak (V). The currents
# are ff_hot figures of the kit's devices fully on. VSS takes the reset switch (nfet 1/0.15, 0.5 mA
# from 1.2 V) and a NAND pull-down (0.23 mA), VBUF the three NAND pull-ups (pfet 0.42/0.15, 0.12 mA
# each) and both park devices when SNS falls, and VINT the reset current itself.
# The comments give the drawn length and IR drop that the last drawing printed.
RAILS = {
    "VSS": (0.7e-3, 2.0, 0.010),     # 151.4 um, 6.62 mV
    "VBUF": (0.4e-3, 2.0, 0.010),    # 298.9 um, 7.47 mV
    "VINT": (0.5e-3, 1.0, 0.020),    # 157.4 um, 9.84 mV
}


def build(path):
    library = gdstk.Library("sensor", unit=1e-6, precision=5e-9)
    cell = library.new_cell("sensor")
    widths = {net: width for net, (_, width, _) in RAILS.items()}

    # place both strips and route their channels
    lower, upper, strip_end = two_strips(cell, LOWER, UPPER, LOWER_FINGER, UPPER_FINGER, widths, unused=["PH1"])

    # place the MIMs on the right, C_int centred on the VINT track and the hold capacitor on G
    track, spans = upper
    cint_x = strip_end + 4.0
    cint_y = track["VINT"] - 0.14 - CINT_UNIT / 2
    cint_w, cint_h = mim_array(cell, cint_x, cint_y, 1, 1, CINT_UNIT)
    hold_x = cint_x + cint_w + 5.0
    hold_y = track["G"] - 0.14 - HOLD_UNIT / 2
    hold_w, hold_h = mim_array(cell, hold_x, hold_y, 1, 1, HOLD_UNIT)

    # Bring each plate's via 2 um outside its capacitor, since via2 may not sit under capm and
    # other met3 must keep 1.34 um from it; the via side alternates so that no two meet.
    plates = [("VSS", "met3", cint_x - 2.0, cint_x + 0.2, cint_y, cint_h),
              ("VINT", "met4", cint_x + cint_w + 2.0, cint_x + cint_w - 0.5, cint_y, cint_h),
              ("G", "met4", hold_x - 2.0, hold_x + 0.5, hold_y, hold_h),
              ("VBUF", "met3", hold_x + hold_w + 2.0, hold_x + hold_w - 0.2, hold_y, hold_h)]
    for net, metal, xv, inside, y0, height in plates:
        y = track[net]
        half = widths.get(net, 0.30) / 2
        rect(cell, MET2, spans[net][1] - 0.3, y - half, xv + 0.3, y + half)
        spans[net] = (spans[net][0], xv + 0.3)
        via_stack(cell, xv, y, "met2", metal)
        yl = min(max(y, y0 + 1.0), y0 + height - 1.0)
        rect(cell, LAYER_OF[metal], xv - 0.25, y, xv + 0.25, yl)
        rect(cell, LAYER_OF[metal], xv, yl - 0.6, inside, yl + 0.6)

    # label the ports on met2
    for net in PORTS:
        track, spans = upper if net in upper[1] else lower
        label(cell, "met2", net, spans[net][0] + 0.3, track[net])

    # check the rails
    rail_drops("sensor", RAILS, [lower, upper])

    # drop the zero-height spine that a one-row MIM array leaves
    cell.remove(*[polygon for polygon in cell.polygons if polygon.area() == 0])

    os.makedirs(os.path.dirname(path), exist_ok=True)
    library.write_gds(path)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"sensor: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2, written to {path}")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sensor.gds")
