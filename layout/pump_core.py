#!/usr/bin/env python3
# pump_core layout

import math
import os
import sys

import gdstk

from primitives import (DIFF, LI, LICON, LVTN, MCON, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL, POLY, PSDM, SD,
                        TAP, box, contact_column, label, mim_array, rect, tap, transistor, via_stack)

# MIM units: flying capacitors and input reservoir
UNIT = 29.45
RESERVOIR_UNIT = 29.6
CAP_COLUMNS = 5
CAP_ROWS = 20
PLATE_GAP = 1.5
RESERVOIR_UNITS = 12

# strip of switches and logic
TRACK_PITCH = 0.46
TRACK_WIDTH = 0.30
FINGER_MAX = 10.0
ROW_Y = 1.0
ROW_GAP = 1.4

# Devices of the strip. Each row: name, kind, w, l, drain, gate, source. Rows of one type share
# implant and well. A switch group must start in the column of the capacitor that it serves. The
# logic is split by function into blocks that fill the space left in the columns of C2 to C4, so
# that each gate's NMOS and PMOS stay close.
STRIP = [
    ("stage1", 1, "p", """
        bottom_in_p      plvt  50    0.35  b1                g2p       VIN
        drive2_n_p       p     0.84  0.25  g2n               phase2_b  VBUF
        drive2_p_p       p     2     0.25  g2p               PH2       VBUF
        series1_gate_pa  p     1     0.25  s1p               PH2       VBUF
        series1_gate_pb  p     1     0.25  s1p               SER1      VBUF
        series1_inv_p    p     0.84  0.25  s1n               s1p       VBUF
        link1_gate_pa    p     1.26  0.25  link1_gate_mid    halt      VBUF
        link1_gate_pb    p     1.26  0.25  l1n               SER1      link1_gate_mid
        link1_inv_p      p     0.84  0.25  l1p               l1n       VBUF
        series1_p        p     30    0.25  t1                s1p       b2
        top_link1        p     20    0.25  t1                l1p       t2
        bottom_link1_p   plvt  40    0.35  b1                l1p       b2
    """),
    ("stage1", 1, "n", """
        bottom_in_n      nlvt  12    0.15  b1                g2n       VIN
        drive2_n_n       n     0.42  0.15  g2n               phase2_b  VSS
        drive2_p_n       n     1     0.15  g2p               PH2       VSS
        top_in1          nlvt  40    0.15  t1                g1n       VIN
        bottom_gnd1      n     4     0.15  b1                g1n       VSS
        series1_gate_na  n     1     0.15  s1p               PH2       series1_gate_mid
        series1_gate_nb  n     1     0.15  series1_gate_mid  SER1      VSS
        series1_inv_n    n     0.42  0.15  s1n               s1p       VSS
        link1_gate_na    n     0.42  0.15  l1n               halt      VSS
        link1_gate_nb    n     0.42  0.15  l1n               SER1      VSS
        link1_inv_n      n     0.42  0.15  l1p               l1n       VSS
        series1_n        nlvt  8     0.15  t1                s1n       b2
        bottom_link1_n   nlvt  10    0.15  b1                l1n       b2
    """),
    ("enable", None, "n", """
        en_inv_n         n     0.42  0.15  en_b              EN        VSS
        run_na           n     0.42  0.15  run               en_b      VSS
        run_nb           n     0.42  0.15  run               OV        VSS
        run_nc           n     0.42  0.15  run               STOP      VSS
        halt_n           n     0.42  0.15  halt              run       VSS
    """),
    ("enable", None, "p", """
        en_inv_p         p     0.84  0.25  en_b              EN        VBUF
        run_pa           p     1.26  0.25  run_m1            en_b      VBUF
        run_pb           p     1.26  0.25  run_m2            OV        run_m1
        run_pc           p     1.26  0.25  run               STOP      run_m2
        halt_p           p     0.84  0.25  halt              run       VBUF
    """),
    ("stage2", 2, "p", """
        series2_gate_pa  p     1     0.25  s2p               PH2       VBUF
        series2_gate_pb  p     1     0.25  s2p               SER2      VBUF
        series2_inv_p    p     0.84  0.25  s2n               s2p       VBUF
        link2_gate_pa    p     1.26  0.25  link2_gate_mid    halt      VBUF
        link2_gate_pb    p     1.26  0.25  l2n               SER2      link2_gate_mid
        link2_inv_p      p     0.84  0.25  l2p               l2n       VBUF
        series2_p        p     30    0.25  t2                s2p       b3
        top_link2        p     20    0.25  t2                l2p       t3
        bottom_link2_p   plvt  40    0.35  b2                l2p       b3
    """),
    ("stage2", 2, "n", """
        top_in2          nlvt  40    0.15  t2                g1n       VIN
        bottom_gnd2      n     4     0.15  b2                g1n       VSS
        series2_gate_na  n     1     0.15  s2p               PH2       series2_gate_mid
        series2_gate_nb  n     1     0.15  series2_gate_mid  SER2      VSS
        series2_inv_n    n     0.42  0.15  s2n               s2p       VSS
        link2_gate_na    n     0.42  0.15  l2n               halt      VSS
        link2_gate_nb    n     0.42  0.15  l2n               SER2      VSS
        link2_inv_n      n     0.42  0.15  l2p               l2n       VSS
        series2_n        nlvt  8     0.15  t2                s2n       b3
        bottom_link2_n   nlvt  10    0.15  b2                l2n       b3
    """),
    ("phases", None, "n", """
        clk_in_n         n     0.42  0.15  clk_b             CLK       VSS
        clk_buf_n        n     0.42  0.15  clk_t             clk_b     VSS
        phase1_na        n     0.42  0.15  phase1            clk_b     VSS
        phase1_nb        n     0.42  0.15  phase1            halt      VSS
        phase1_nc        n     0.42  0.15  phase1            done2     VSS
        phase2_na        n     0.42  0.15  phase2            clk_t     VSS
        phase2_nb        n     0.42  0.15  phase2            halt      VSS
        phase2_nc        n     0.42  0.15  phase2            done1     VSS
    """),
    ("phases", None, "p", """
        clk_in_p         p     0.84  0.25  clk_b             CLK       VBUF
        clk_buf_p        p     0.84  0.25  clk_t             clk_b     VBUF
        phase1_pa        p     1.26  0.25  phase1_m1         clk_b     VBUF
        phase1_pb        p     1.26  0.25  phase1_m2         halt      phase1_m1
        phase1_pc        p     1.26  0.25  phase1            done2     phase1_m2
        phase2_pa        p     1.26  0.25  phase2_m1         clk_t     VBUF
        phase2_pb        p     1.26  0.25  phase2_m2         halt      phase2_m1
        phase2_pc        p     1.26  0.25  phase2            done1     phase2_m2
    """),
    ("stage3", 3, "p", """
        series3_gate_pa  p     1     0.25  s3p               PH2       VBUF
        series3_gate_pb  p     1     0.25  s3p               SER3      VBUF
        series3_inv_p    p     0.84  0.25  s3n               s3p       VBUF
        link3_gate_pa    p     1.26  0.25  link3_gate_mid    halt      VBUF
        link3_gate_pb    p     1.26  0.25  l3n               SER3      link3_gate_mid
        link3_inv_p      p     0.84  0.25  l3p               l3n       VBUF
        series3_p        p     30    0.25  t3                s3p       b4
        top_link3        p     20    0.25  t3                l3p       t4
        bottom_link3_p   plvt  40    0.35  b3                l3p       b4
    """),
    ("stage3", 3, "n", """
        top_in3          nlvt  40    0.15  t3                g1n       VIN
        bottom_gnd3      n     4     0.15  b3                g1n       VSS
        series3_gate_na  n     1     0.15  s3p               PH2       series3_gate_mid
        series3_gate_nb  n     1     0.15  series3_gate_mid  SER3      VSS
        series3_inv_n    n     0.42  0.15  s3n               s3p       VSS
        link3_gate_na    n     0.42  0.15  l3n               halt      VSS
        link3_gate_nb    n     0.42  0.15  l3n               SER3      VSS
        link3_inv_n      n     0.42  0.15  l3p               l3n       VSS
        series3_n        nlvt  8     0.15  t3                s3n       b4
        bottom_link3_n   nlvt  10    0.15  b3                l3n       b4
    """),
    ("drivers", None, "n", """
        drive1_a_n       n     0.42  0.15  phase1_b          phase1    VSS
        drive1_n_n       n     2     0.15  g1n               phase1_b  VSS
        drive1_b_n       n     0.42  0.15  PH1               phase1_b  VSS
        drive2_a_n       n     0.42  0.15  phase2_b          phase2    VSS
        drive2_b_n       n     0.42  0.15  PH2               phase2_b  VSS
        done1_sense_n    n     1     0.15  done1_b           g1n       VSS
        done1_delay_n    n     0.42  4     done1             done1_b   VSS
        done2_n          n     0.42  1     done2_b           g2p       VSS
        done2_delay_n    n     0.42  2     done2_x           done2_b   VSS
        done2_out_n      n     0.42  2     done2             done2_x   VSS
    """),
    ("drivers", None, "p", """
        drive1_a_p       p     0.84  0.25  phase1_b          phase1    VBUF
        drive1_n_p       p     4     0.25  g1n               phase1_b  VBUF
        drive1_b_p       p     0.84  0.25  PH1               phase1_b  VBUF
        drive2_a_p       p     0.84  0.25  phase2_b          phase2    VBUF
        drive2_b_p       p     0.84  0.25  PH2               phase2_b  VBUF
        done1_sense_p    p     0.42  1     done1_b           g1n       VBUF
        done1_delay_p    p     0.42  4     done1             done1_b   VBUF
        done2_p          p     1     0.25  done2_b           g2p       VBUF
        done2_delay_p    p     0.42  2     done2_x           done2_b   VBUF
        done2_out_p      p     0.42  2     done2             done2_x   VBUF
    """),
    ("output", 4, "n", """
        sns_inv_n        n     0.42  0.15  sns_b             SNS       VSS
        main_gate_na     n     0.84  0.15  gmain             PH2       main_gate_mid
        main_gate_nb     n     0.84  0.15  main_gate_mid     sns_b     VSS
        rep_gate_na      n     0.84  0.15  grep              PH2       rep_gate_mid
        rep_gate_nb      n     0.84  0.15  rep_gate_mid      SNS       VSS
        bottom_gnd4      n     4     0.15  b4                g1n       VSS
        top_in4          nlvt  40    0.15  t4                g1n       VIN
    """),
    ("output", 4, "p", """
        sns_inv_p        p     0.84  0.25  sns_b             SNS       VBUF
        main_gate_pa     p     0.84  0.25  gmain             PH2       VBUF
        main_gate_pb     p     0.84  0.25  gmain             sns_b     VBUF
        rep_gate_pa      p     0.84  0.25  grep              PH2       VBUF
        rep_gate_pb      p     0.84  0.25  grep              SNS       VBUF
        out_main         p     14    0.25  t4                gmain     VBUF
        sense_connect    p     10    0.25  VBUF              grep      sense_drain
    """),
]

# Peak drain current of each switch in mA: the largest of three schematic runs of the pump_eff deck
# with a 0 V source in series with every drain and source (tt and ff_hot at M = 1, tt at M = 4,
# Voc 2.0 V, VBUF 1.8 V). sense_connect carried 0.135 mA in the same deck at M = 1 with SNS high and
# SGATE 0.15 V below VBUF; it takes 3.4 times that, the ratio of out_main's peaks at M = 4 and M = 1.
SWITCH_PEAK_MA = {
    "bottom_in_n": 1.83, "bottom_in_p": 0.37,
    "top_in1": 1.77, "top_in2": 1.77, "top_in3": 1.77, "top_in4": 2.14,
    "bottom_gnd1": 1.74, "bottom_gnd2": 1.74, "bottom_gnd3": 1.74, "bottom_gnd4": 1.74,
    "series1_n": 1.16, "series1_p": 0.08, "series2_n": 0.80, "series2_p": 0.08, "series3_n": 0.47, "series3_p": 0.17,
    "top_link1": 0.39, "top_link2": 0.28, "top_link3": 0.19,
    "bottom_link1_n": 1.21, "bottom_link1_p": 0.13, "bottom_link2_n": 1.08, "bottom_link2_p": 0.10,
    "bottom_link3_n": 0.92, "bottom_link3_p": 0.12,
    "out_main": 1.26, "sense_connect": 0.46,
}
# supply current of the logic from the same runs; every other logic device is under the default
LOGIC_PEAK_MA = {"drive1_n_p": 0.33, "drive1_n_n": 0.26, "drive2_p_n": 0.21, "drive2_p_p": 0.14}
LOGIC_DEFAULT_MA = 0.14
# Measured peak at each rail's port, all loads together (same runs). VIN's peak is the reservoir's.
RAIL_PEAK_MA = {"VSS_logic": 0.66, "VBUF_logic": 0.39, "VBUF_switch": 1.26, "VSS_switch": 6.95, "VIN": 6.98}
# displacement current of the sense array's well, from its dummies' junctions on T4 (same runs)
SENSE_WELL_PEAK_MA = 0.7

# Rails, with their drawn width on met2 and met3 together. The switch and logic
# branches of VSS and VBUF meet only at the port.
RAILS = ["VSS_switch", "VIN", "VBUF_switch", "VSS_logic", "VBUF_logic"]
RAIL_WIDTH = {"VSS_logic": 8.0, "VBUF_logic": 5.0, "VBUF_switch": 6.0, "VSS_switch": 16.0, "VIN": 12.0}
RAIL_GAP = 0.6

# Estimated drop at the peak that makes a layout fault: a switch edge may drop 10 mV, a logic rail 2 mV
SWITCH_LIMIT_MV = 10.0
LOGIC_LIMIT_MV = 2.0

# switch-current lanes, nearest the strip, and their met4 straps from the plates
PATH_NETS = ["t1", "b1", "t2", "b2", "t3", "b3", "t4", "b4", "sense_drain"]
PATH_WIDTH = {"t1": 2.0, "b1": 2.4, "t2": 1.6, "b2": 2.4, "t3": 1.6, "b3": 2.4, "t4": 2.0, "b4": 2.4,
              "sense_drain": 1.0}
STRAP_WIDTH = 2.6

# Heavy switches get more fingers than their width needs, so that each side has two or more
# risers where it carries a large edge current
FINGERS = dict({f"top_in{i}": 8 for i in range(1, 5)}, **{f"bottom_gnd{i}": 4 for i in range(1, 5)},
               **{f"series{i}_n": 4 for i in range(1, 4)}, bottom_in_n=4, out_main=4, sense_connect=2)
RISER_WIDTH = 0.26
SWITCH_RISER_WIDTH = 0.56

# The signal tracks that run the length of the strip come first, each toggling one between two
# quiet ones, so that no two long tracks swing against each other.
LONG_TRACKS = ["halt", "g1n", "SER1", "PH2", "SER2", "phase2_b", "SER3", "g2p", "EN"]

PORTS = ["CLK", "EN", "OV", "STOP", "SER1", "SER2", "SER3", "SNS", "PH1", "PH2"]

SHEET_OHM = {"met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047}
VIA_OHM = {"met1": 4.5, "met2": 3.41, "met3": 3.41}
STACKED_OHM = 1 / (1 / SHEET_OHM["met2"] + 1 / SHEET_OHM["met3"])

# Sense array, one letter a pair of units sharing a drain: s sense, r replica, d dummy.
# The replica pairs sit point-symmetric about the centre, so the four units share its centroid.
SENSE_PATTERN = (
    ["dddddddd", "ddsssssd"]
    + ["dssssssd"] * 11
    + ["dssrsssd"]
    + ["dssssssd"] * 8
    + ["dsssrssd"]
    + ["dssssssd"] * 11
    + ["dsssssdd", "dddddddd"]
)
SENSE_UNITS = {"s": 400, "r": 4, "d": 172}
SENSE_DRAIN = {"s": "sense_drain", "r": "REP", "d": "t4"}
SENSE_TRACKS = ["t4", "sense_drain", "REP", "SGATE", "VBUF"]
SENSE_ROW_PITCH = 5.0
SENSE_LEFT_STRAPS = {"t4": 0.25, "sense_drain": 1.05}


def check_sense_pattern(pattern):
    """Assert the sense array's unit counts, its ring of dummies and the common centroid."""
    pairs = len(pattern[0])
    assert all(len(row) == pairs for row in pattern), "sense rows of unequal length"
    for letter, units in SENSE_UNITS.items():
        found = 2 * sum(row.count(letter) for row in pattern)
        assert found == units, f"sense array has {found} units of kind {letter}, schematic has {units}"
    ring = pattern[0] + pattern[-1] + "".join(row[0] + row[-1] for row in pattern)
    assert set(ring) == {"d"}, "sense array edge is not all dummies"
    centre = ((len(pattern) - 1) / 2, (pairs - 1) / 2)
    for letter in "sr":
        places = [(r, c) for r, row in enumerate(pattern) for c, kind in enumerate(row) if kind == letter]
        centroid = tuple(sum(p[i] for p in places) / len(places) for i in range(2))
        assert all(abs(centroid[i] - centre[i]) < 1e-9 for i in range(2)), \
            f"centroid of kind {letter} at {centroid}, array centre at {centre}"


def sense_array(cell, x0, y0):
    """Draw the sense array; returns its width, its met3 straps, its tap columns and the y of their ties."""
    rows = len(SENSE_PATTERN)
    pairs = len(SENSE_PATTERN[0])
    gate_pitch = 2.0 + SD
    inner = pairs * 2 * gate_pitch + SD
    straps_left = {net: x0 + offset for net, offset in SENSE_LEFT_STRAPS.items()}
    xd = x0 + 2.6
    straps_right = {"REP": xd + inner + 1.55, "SGATE": xd + inner + 2.35}
    x_tap_left = xd - 0.9
    x_tap_right = xd + inner + 0.48
    track_left = x0
    track_right = xd + inner + 2.6

    def track_y(channel, net):
        base = y0 + (channel - 1) * SENSE_ROW_PITCH + 2.45 if channel else y0 - 2.4
        return base + SENSE_TRACKS.index(net) * TRACK_PITCH

    # Channels of met2 tracks, one below each row and one above the top row. REP runs in every
    # channel, although only two take replica drains, because its 0.4 pF of track holds the copy.
    for channel in range(rows + 1):
        for net in SENSE_TRACKS:
            y = track_y(channel, net)
            rect(cell, MET2, track_left, y - TRACK_WIDTH / 2, track_right, y + TRACK_WIDTH / 2)
            if net == "VBUF":
                via_stack(cell, x_tap_left + 0.21, y, "met1", "met2")
                via_stack(cell, x_tap_right + 0.21, y, "met1", "met2")
                continue
            strap = straps_left.get(net, straps_right.get(net))
            via_stack(cell, strap, y, "met2", "met3")

    # rows of units
    for row, pattern in enumerate(SENSE_PATTERN):
        yd = y0 + row * SENSE_ROW_PITCH
        rect(cell, DIFF, xd, yd, xd + inner, yd + 2.0)
        for column in range(2 * pairs + 1):
            xc = xd + SD / 2 + column * gate_pitch
            bottom = contact_column(cell, xc, yd, yd + 2.0)
            net = "t4" if column % 2 == 0 else SENSE_DRAIN[pattern[column // 2]]
            y = track_y(row + 1, net)
            rect(cell, MET1, xc - 0.13, bottom, xc + 0.13, y + 0.16)
            via_stack(cell, xc, y, "met1", "met2")
        for gate in range(2 * pairs):
            xg = xd + SD + gate * gate_pitch
            xm = xg + 1.0
            rect(cell, POLY, xg, yd - 0.49, xg + 2.0, yd + 2.13)
            box(cell, LICON, xm, yd - 0.32, 0.17, 0.17)
            box(cell, NPC, xm, yd - 0.32, 0.37, 0.37)
            box(cell, LI, xm, yd - 0.32, 0.33, 0.23)
            box(cell, MCON, xm, yd - 0.32, 0.17, 0.17)
            net = "VBUF" if pattern[gate // 2] == "d" else "SGATE"
            y = track_y(row, net)
            rect(cell, MET1, xm - 0.13, y - 0.16, xm + 0.13, yd - 0.175)
            via_stack(cell, xm, y, "met1", "met2")
        rect(cell, PSDM, xd - 0.125, yd - 0.125, xd + inner + 0.125, yd + 2.125)
        rect(cell, LVTN, xd - 0.3, yd - 0.3, xd + inner + 0.3, yd + 2.3)

        # well tap across the channel above, tied through li to the side columns
        if row < rows - 1:
            yt = yd + 3.0
            rect(cell, TAP, x_tap_left, yt, x_tap_right + 0.42, yt + 0.42)
            rect(cell, NSDM, x_tap_left - 0.125, yt - 0.125, x_tap_right + 0.545, yt + 0.545)
            rect(cell, LI, x_tap_left + 0.125, yt + 0.125, x_tap_right + 0.295, yt + 0.295)
            for i in range(int((x_tap_right - x_tap_left) / 2.0) + 1):
                box(cell, LICON, x_tap_left + 0.21 + i * 2.0, yt + 0.21, 0.17, 0.17)

    # well taps down both sides, tied below the lowest channel
    tap_y = y0 - 3.0
    top = y0 + (rows - 1) * SENSE_ROW_PITCH + 2.0
    for x_tap in (x_tap_left, x_tap_right):
        rect(cell, TAP, x_tap, y0, x_tap + 0.42, top)
        rect(cell, NSDM, x_tap - 0.125, y0 - 0.125, x_tap + 0.545, top + 0.125)
        for row in range(rows):
            contact_column(cell, x_tap + 0.21, y0 + row * SENSE_ROW_PITCH, y0 + row * SENSE_ROW_PITCH + 2.0)
        rect(cell, LI, x_tap + 0.125, y0, x_tap + 0.295, top)
        rect(cell, MET1, x_tap + 0.08, tap_y - 0.25, x_tap + 0.34, top + 0.2)
        via_stack(cell, x_tap + 0.21, tap_y, "met1", "met4")

    # well over the whole array
    rect(cell, NWELL, x_tap_left - 0.4, y0 - 0.8, x_tap_right + 0.82, top + 0.5)

    # met3 straps, which drop to met4 at their lowest track
    bottom = track_y(0, "t4") - 0.25
    upper = track_y(rows, "VBUF") + 0.25
    for x in list(straps_left.values()) + list(straps_right.values()):
        rect(cell, MET3, x - 0.25, bottom, x + 0.25, upper)
    drops = {}
    for net, x in straps_left.items():
        y = track_y(0, net)
        via_stack(cell, x, y, "met3", "met4")
        drops[net] = (x, y)
    taps = [(x_tap_left + 0.21, tap_y), (x_tap_right + 0.21, tap_y)]
    return track_right - x0, drops, straps_right, taps


def place_row(cell, x, kind, table, group):
    """Draw one row of devices from x, with a tap at each end and at most 8 um apart."""
    tap_kind, bulk = ("p", "VSS") if kind == "n" else ("n", "VBUF")
    start = x
    terminals = []
    last_tap = -100.0
    for line in table.strip().splitlines() + [None]:
        if line is None or x - last_tap > 8.0:
            width, found = tap(cell, x, ROW_Y, tap_kind, FINGER_MAX)
            terminals += [(t[0], t[1], bulk, None, group) for t in found]
            last_tap = x
            x += width + 0.9
        if line is None:
            break
        name, model, w, l, drain, gate, source = line.split()
        w, l = float(w), float(l)
        fingers = FINGERS.get(name, max(1, math.ceil(w / FINGER_MAX - 1e-9)))
        width, found = transistor(cell, x, ROW_Y, model, w, l, fingers)
        nets = {"d": drain, "g": gate, "s": source}
        terminals += [(t[0], t[1], nets[t[2]], name if t[2] != "g" else None, group) for t in found]
        x += width + 0.9
    if kind == "p":
        rect(cell, NWELL, start - 0.5, ROW_Y - 0.5, x - 0.4, ROW_Y + FINGER_MAX + 1.1)
    return x, terminals


def rail_of(net, device, group):
    """Name the rail that a terminal on VSS or VBUF joins."""
    if net == "VSS":
        return "VSS_switch" if device and device.startswith("bottom_gnd") else "VSS_logic"
    if net == "VBUF":
        return "VBUF_switch" if device in ("out_main", "sense_connect") else "VBUF_logic"
    return net


def peak_of(device):
    if device is None:
        return 0.0
    return SWITCH_PEAK_MA.get(device, LOGIC_PEAK_MA.get(device, LOGIC_DEFAULT_MA))


def pack(spans, order=None):
    """Left-edge packing: spans {net: (x0, x1)} into lanes; returns a list of lanes, each a list of nets."""
    lanes = []
    ends = []
    for net in order or sorted(spans, key=lambda n: spans[n][0]):
        x0, x1 = spans[net]
        for i, end in enumerate(ends):
            if x0 > end + 1.0:
                lanes[i].append(net)
                ends[i] = x1
                break
        else:
            lanes.append([net])
            ends.append(x1)
    return lanes


def rail_drop(points, port_x, width, sheet):
    """Estimated drop at the far end of a rail fed from port_x, with every load at its own peak at once."""
    drop = 0.0
    ordered = sorted(points, key=lambda p: abs(p[0] - port_x))
    previous = port_x
    for i, (x, _) in enumerate(ordered):
        beyond = sum(current for _, current in ordered[i:])
        drop += beyond * sheet * abs(x - previous) / width
        previous = x
    return drop


def riser_of(entry):
    """Resistance of a terminal's risers in parallel: entry is [columns, length, vias, widths...]."""
    columns, length, vias, *widths = entry
    return (SHEET_OHM["met1"] * length / min(widths) + VIA_OHM["met1"] / vias) / columns


def build(path):
    library = gdstk.Library("pump_core", unit=1e-6, precision=5e-9)
    cell = library.new_cell("pump_core")
    check_sense_pattern(SENSE_PATTERN)

    # columns: input reservoir, then C1 to C4
    reservoir_w = RESERVOIR_UNIT + 0.28
    cap_w = CAP_COLUMNS * (UNIT + 0.84) - 0.84 + 0.28
    cap_x0 = {i: reservoir_w + PLATE_GAP + (i - 1) * (cap_w + PLATE_GAP) for i in range(1, 5)}
    cap_x1 = {i: cap_x0[i] + cap_w for i in cap_x0}
    right_x = cap_x1[4] + PLATE_GAP + 0.5

    # Measure each group, then place it so that it ends at the next column, where its stage links
    # reach the next plates; the output group ends at C4's right edge beside the sense array.
    scratch = gdstk.Cell("scratch")
    widths = {}
    for group, _, kind, table in STRIP:
        end, _ = place_row(scratch, 0.0, kind, table, group)
        widths[group] = widths.get(group, 0.0) + end + ROW_GAP
    target = {"stage1": cap_x0[2], "stage2": cap_x0[3], "stage3": cap_x0[4], "output": cap_x1[4] + ROW_GAP}
    x = cap_x0[1]
    starts, ends, terminals = {}, {}, []
    for group, capacitor, kind, table in STRIP:
        if capacitor and group not in starts:
            x = max(x, target[group] - widths[group])
            starts[group] = x
        end, found = place_row(cell, x, kind, table, group)
        terminals += found
        x = end + ROW_GAP
        ends[group] = end
    for group, capacitor, _, _ in STRIP:
        if capacitor:
            assert cap_x0[capacitor] <= starts[group] < cap_x1[capacitor], \
                f"{group} starts at {starts[group]:.1f}, outside C{capacitor} ({cap_x0[capacitor]:.1f} to {cap_x1[capacitor]:.1f})"
    assert ends["output"] <= cap_x1[4] + 1e-6 and cap_x1[4] - ends["output"] < 5.0, "output group is not beside the sense array"

    # straps from the plates: one over each switch that uses the plate, inside the plate's column
    plate_of = {f"{kind}{i}": i for kind in "tb" for i in range(1, 5)}
    straps = {}
    for xt, _, net, device, _ in terminals:
        if net in plate_of and device in SWITCH_PEAK_MA:
            i = plate_of[net]
            xs = min(max(xt, cap_x0[i] + 2.0), cap_x1[i] - 2.0)
            straps.setdefault(net, []).append(xs)
    placed = []
    for net in straps:
        kept = []
        for xs in sorted(straps[net]):
            if kept and xs - kept[-1] < 10.0:
                continue
            kept.append(xs)
        straps[net] = kept
        placed += [(xs, net) for xs in kept]
    spacing = STRAP_WIDTH + 0.6
    taken = []
    straps = {}
    for xs, net in sorted(placed):
        i = plate_of[net]
        low, high = cap_x0[i] + 1.0 + STRAP_WIDTH / 2, cap_x1[i] - 1.0 - STRAP_WIDTH / 2
        candidates = [xs + sign * step * 0.2 for step in range(400) for sign in (1, -1)]
        xs = next(c for c in candidates if low <= c <= high and all(abs(c - t) >= spacing for t in taken))
        taken.append(xs)
        straps.setdefault(net, []).append(xs)

    # spans of every net along the channel, with the sense array's drops at the right
    channel_y = ROW_Y + FINGER_MAX + 1.5
    points = {}
    for xt, _, net, device, group in terminals:
        points.setdefault(rail_of(net, device, group), []).append(xt)
    for net, xs in straps.items():
        points[net] += xs
    for net, offset in SENSE_LEFT_STRAPS.items():
        points[net].append(right_x + offset)
    port_x = 0.6
    for net in PORTS:
        points[net].append(port_x)

    # Lanes from the strip up: the signals, whose many risers then cross no wide metal, the bottom
    # plates, the switch ground, the top plates, VIN and the other rails. Each heavy switch has
    # short risers on both sides.
    spans = {net: (min(points[net]), max(points[net])) for net in PATH_NETS}
    bottom_lanes = pack({net: span for net, span in spans.items() if net[0] == "b"})
    top_lanes = pack({net: span for net, span in spans.items() if net[0] != "b"})
    rest = [net for net in points if net not in PATH_NETS and net not in RAILS and net not in LONG_TRACKS]
    signal_lanes = pack({net: (min(points[net]), max(points[net])) for net in rest}) + [[net] for net in LONG_TRACKS]
    stack = bottom_lanes + [["VSS_switch"]] + top_lanes + [[net] for net in RAILS if net != "VSS_switch"]
    lane_y = {}
    y = channel_y
    for lane in signal_lanes:
        for net in lane:
            lane_y[net] = y + TRACK_WIDTH / 2
        y += TRACK_PITCH
    y += RAIL_GAP
    for lane in stack:
        width = max(PATH_WIDTH.get(net, RAIL_WIDTH.get(net)) for net in lane)
        for net in lane:
            lane_y[net] = y + width / 2
        y += width + RAIL_GAP
    field_y = y + 2.0
    width_of = dict(RAIL_WIDTH, **PATH_WIDTH)

    # capacitor field
    for i in range(1, 5):
        mim_array(cell, cap_x0[i], field_y, CAP_COLUMNS, CAP_ROWS, UNIT)

    # sense array, with its T4, drain and VBUF ties dropping on met4 to the channel
    _, drops, right, taps = sense_array(cell, right_x, field_y + 3.0)
    for net in ("t4", "sense_drain"):
        x_drop, y_drop = drops[net]
        rect(cell, MET4, x_drop - 0.25, lane_y[net] - 0.25, x_drop + 0.25, y_drop)
        via_stack(cell, x_drop, lane_y[net], "met2", "met4")
    for x_tap, y_tap in taps:
        points["VBUF_switch"].append(x_tap)
        rect(cell, MET4, x_tap - 0.25, lane_y["VBUF_switch"] - 0.25, x_tap + 0.25, y_tap + 0.25)
        via_stack(cell, x_tap, lane_y["VBUF_switch"], "met3", "met4")

    # input reservoir in the left column, where VIN enters
    mim_array(cell, 0.0, field_y, 1, RESERVOIR_UNITS, RESERVOIR_UNIT)
    reservoir_vin_x = 0.14 + RESERVOIR_UNIT / 2
    reservoir_vss_x = 4.0
    reservoir_strap = 4.0
    rect(cell, MET4, reservoir_vin_x - reservoir_strap / 2, lane_y["VIN"],
         reservoir_vin_x + reservoir_strap / 2, field_y + 0.14 + RESERVOIR_UNIT / 2)
    via_stack(cell, reservoir_vin_x, lane_y["VIN"], "met3", "met4", columns=8, rows=12)
    rect(cell, MET3, reservoir_vss_x - reservoir_strap / 2, field_y - 1.2, reservoir_vss_x + reservoir_strap / 2,
         field_y + 0.5)
    via_stack(cell, reservoir_vss_x, field_y - 0.6, "met3", "met4", columns=8)
    rect(cell, MET4, reservoir_vss_x - reservoir_strap / 2, lane_y["VSS_switch"],
         reservoir_vss_x + reservoir_strap / 2, field_y - 0.3)
    via_stack(cell, reservoir_vss_x, lane_y["VSS_switch"], "met3", "met4", columns=8, rows=10)
    points["VIN"].append(reservoir_vin_x)
    points["VSS_switch"].append(reservoir_vss_x)

    # straps: met4 from the top plates' lowest row, met3 tab and met4 from the bottom plates
    strap_top = {"t": field_y + 0.14 + UNIT / 2, "b": field_y - 0.3}
    for net, xs_list in straps.items():
        y_lane = lane_y[net]
        rows = max(1, int((PATH_WIDTH[net] - 0.5) / 0.4 + 1e-6) + 1)
        columns = max(1, int((STRAP_WIDTH - 0.5) / 0.4 + 1e-6) + 1)
        for xs in xs_list:
            rect(cell, MET4, xs - STRAP_WIDTH / 2, y_lane, xs + STRAP_WIDTH / 2, strap_top[net[0]])
            via_stack(cell, xs, y_lane, "met2", "met4", columns=columns, rows=rows)
            if net[0] == "b":
                rect(cell, MET3, xs - STRAP_WIDTH / 2, field_y - 1.2, xs + STRAP_WIDTH / 2, field_y + 0.5)
                via_stack(cell, xs, field_y - 0.6, "met3", "met4", columns=columns)

    # risers from the devices to their lanes
    riser = {}
    for xt, bottom, net, device, group in terminals:
        lane = rail_of(net, device, group)
        y = lane_y[lane]
        width = width_of.get(lane, TRACK_WIDTH)
        half = (SWITCH_RISER_WIDTH if device in SWITCH_PEAK_MA else RISER_WIDTH) / 2
        vias = max(1, int((width - 0.26) / 0.32 + 1e-6) + 1)
        rect(cell, MET1, xt - half, bottom, xt + half, y + (vias - 1) * 0.16 + 0.16)
        via_stack(cell, xt, y, "met1", "met2", rows=vias)

        # count the riser up to its lowest vias, since the vias above shunt it
        if device:
            entry = riser.setdefault((device, lane), [0, 0.0, 0])
            entry[0] += 1
            entry[1] = max(entry[1], y - width / 2 + 0.3 - bottom)
            entry[2] = vias
            entry.append(2 * half)

    # lanes, rails on met2 and met3 with via2 rows every 8 um
    for net in list(lane_y):
        xs = points[net]
        x0 = port_x - 0.3 if net in RAILS or net in PORTS else min(xs) - 0.4
        x1 = max(xs) + 0.4
        width = width_of.get(net, TRACK_WIDTH)
        y = lane_y[net]
        rect(cell, MET2, x0, y - width / 2, x1, y + width / 2)
        if net in RAILS:
            rect(cell, MET3, x0, y - width / 2, x1, y + width / 2)
            rows = max(1, int((width - 0.5) / 0.4 + 1e-6) + 1)
            xv = x0 + 1.0
            while xv < x1 - 0.8:
                via_stack(cell, xv, y, "met2", "met3", columns=2, rows=rows)
                xv += 8.0
    for net in RAILS:
        assert max(points[net]) < right_x or net == "VBUF_switch", f"{net} runs under the sense array's drops"

    # switch and logic branches meet at the port
    for net, (low, high), xj in (("VSS", ("VSS_logic", "VSS_switch"), 1.6), ("VBUF", ("VBUF_logic", "VBUF_switch"), 5.0)):
        y0, y1 = lane_y[low], lane_y[high]
        rect(cell, MET1, xj - 1.0, y0, xj + 1.0, y1)
        for rail in (low, high):
            rows = max(1, int((RAIL_WIDTH[rail] - 0.32) / 0.32 + 1e-6) + 1)
            via_stack(cell, xj, lane_y[rail], "met1", "met2", columns=5, rows=rows)
        label(cell, "met1", net, xj, (y0 + y1) / 2)

    # port labels
    label(cell, "met2", "VIN", port_x, lane_y["VIN"])
    for net in PORTS:
        label(cell, "met2", net, port_x, lane_y[net])
    label(cell, "met3", "REP", right["REP"], field_y + 1.0)
    label(cell, "met3", "SGATE", right["SGATE"], field_y + 1.0)

    # estimated drops at the peak currents
    table = ir_table(terminals, points, lane_y, straps, riser, port_x, field_y)
    lines = [f"{'path':14s} {'peak mA':>8s} {'length um':>10s} {'width um':>9s} {'drop mV':>8s} {'limit':>6s}"]
    for name, current, length, width, drop, limit in table:
        lines.append(f"{name:14s} {current:8.2f} {length:10.1f} {width:9.2f} {drop:8.2f} {limit:6.1f}")
    print("\n".join(lines))
    for name, current, length, width, drop, limit in table:
        assert drop <= limit, f"{name}: {drop:.1f} mV at {current:.2f} mA exceeds {limit} mV; widen it"

    # write the drawing and its IR table beside it
    os.makedirs(os.path.dirname(path), exist_ok=True)
    library.write_gds(path)
    with open(os.path.splitext(path)[0] + "_rails.txt", "w") as handle:
        handle.write("# generated by layout/pump_core.py: estimated drops at the peak currents\n")
        handle.write("\n".join(lines) + "\n")
    (x0, y0), (x1, y1) = cell.bounding_box()
    width, height = x1 - x0, y1 - y0
    print(f"pump_core: {width:.1f} x {height:.1f} um, {width * height / 1e6:.3f} mm2, "
          f"{len(bottom_lanes) + len(top_lanes)} path lanes, {len(signal_lanes)} signal lanes, written to {path}")


def ir_table(terminals, points, lane_y, straps, riser, port_x, field_y):
    """Rows of (path, peak mA, length um, width um, drop mV, limit mV) for each rail and switch path."""
    rows = []

    # rails: the measured peak at the port, shared among the loads as their own peaks are, plus the worst riser
    loads = {rail: [] for rail in RAILS}
    for xt, _, net, device, group in terminals:
        rail = rail_of(net, device, group)
        if rail in loads and device:
            loads[rail].append((xt, peak_of(device)))
    for x_tap in points["VBUF_switch"][-2:]:
        loads["VBUF_switch"].append((x_tap, SENSE_WELL_PEAK_MA / 2))
    for rail in RAILS:
        scale = RAIL_PEAK_MA[rail] / sum(current for _, current in loads[rail])
        load = [(x, current * scale) for x, current in loads[rail]]
        drop = rail_drop(load, port_x, RAIL_WIDTH[rail], STACKED_OHM)
        worst = max((peak_of(device) * scale * riser_of(entry) for (device, lane), entry in riser.items()
                     if lane == rail), default=0.0)
        limit = LOGIC_LIMIT_MV if rail.endswith("logic") else SWITCH_LIMIT_MV
        rows.append((rail, RAIL_PEAK_MA[rail], max(x for x, _ in load) - port_x, RAIL_WIDTH[rail], drop + worst, limit))

    # switch paths: each switch's current over its stretch to the nearest strap, its riser and the strap
    for net in PATH_NETS:
        switches = {}
        for xt, _, name, device, _ in terminals:
            if name == net and device in SWITCH_PEAK_MA:
                key = device[:-2] if device.endswith(("_n", "_p")) else device
                switches.setdefault(key, {}).setdefault(device, []).append(xt)
        anchors = straps.get(net) or [points[net][-1]]
        strap_length = (field_y - lane_y[net]) + (UNIT / 2 if net[0] == "t" else 0.0)
        strap = SHEET_OHM["met4"] * strap_length / (STRAP_WIDTH if net in straps else 0.5)
        worst = (0.0, 0.0, 0.0)
        for devices in switches.values():
            current = sum(SWITCH_PEAK_MA[d] for d in devices)
            for device, xs in devices.items():
                stretch = max(min(abs(x - a) for a in anchors) for x in xs)
                lane = SHEET_OHM["met2"] * stretch / PATH_WIDTH[net] + riser_of(riser[(device, net)])
                drop = SWITCH_PEAK_MA[device] * lane + current * strap
                if drop > worst[0]:
                    worst = (drop, current, stretch)
        rows.append((net, worst[1], worst[2], PATH_WIDTH[net], worst[0], SWITCH_LIMIT_MV))
    return rows


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pump_core.gds")
