#!/usr/bin/env python3
# pump_core layout

import math
import os
import sys

import gdstk

from primitives import (DIFF, LAYER_OF, LI, LICON, LVTN, MCON, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL, POLY,
                        PSDM, SD, TAP, box, contact_column, label, mim_array, rect, tap, transistor, via_stack)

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


# Devices of the strip, left to right. Groups of one type share implant and well.
# Each row: name, kind, w, l, drain, gate, source.
STRIP = [
    ("n", """
        bottom_in_n      nlvt  12    0.15  b1                g2n       VIN
        drive2_n_n       n     0.42  0.15  g2n               phase2_b  VSS
        drive2_p_n       n     1     0.15  g2p               PH2       VSS
        top_in1          nlvt  40    0.15  t1                g1n       VIN
        bottom_gnd1      n     4     0.15  b1                g1n       VSS
        series1_n        nlvt  8     0.15  t1                s1n       b2
        bottom_link1_n   nlvt  10    0.15  b1                l1n       b2
        series1_gate_na  n     1     0.15  s1p               PH2       series1_gate_mid
        series1_gate_nb  n     1     0.15  series1_gate_mid  SER1      VSS
        series1_inv_n    n     0.42  0.15  s1n               s1p       VSS
        link1_gate_na    n     0.42  0.15  l1n               halt      VSS
        link1_gate_nb    n     0.42  0.15  l1n               SER1      VSS
        link1_inv_n      n     0.42  0.15  l1p               l1n       VSS
    """),
    ("p", """
        bottom_in_p      plvt  50    0.35  b1                g2p       VIN
        drive2_n_p       p     0.84  0.25  g2n               phase2_b  VBUF
        drive2_p_p       p     2     0.25  g2p               PH2       VBUF
        series1_p        p     30    0.25  t1                s1p       b2
        top_link1        p     20    0.25  t1                l1p       t2
        bottom_link1_p   plvt  40    0.35  b1                l1p       b2
        series1_gate_pa  p     1     0.25  s1p               PH2       VBUF
        series1_gate_pb  p     1     0.25  s1p               SER1      VBUF
        series1_inv_p    p     0.84  0.25  s1n               s1p       VBUF
        link1_gate_pa    p     1.26  0.25  link1_gate_mid    halt      VBUF
        link1_gate_pb    p     1.26  0.25  l1n               SER1      link1_gate_mid
        link1_inv_p      p     0.84  0.25  l1p               l1n       VBUF
    """),
    ("n", """
        top_in2          nlvt  40    0.15  t2                g1n       VIN
        bottom_gnd2      n     4     0.15  b2                g1n       VSS
        series2_n        nlvt  8     0.15  t2                s2n       b3
        bottom_link2_n   nlvt  10    0.15  b2                l2n       b3
        series2_gate_na  n     1     0.15  s2p               PH2       series2_gate_mid
        series2_gate_nb  n     1     0.15  series2_gate_mid  SER2      VSS
        series2_inv_n    n     0.42  0.15  s2n               s2p       VSS
        link2_gate_na    n     0.42  0.15  l2n               halt      VSS
        link2_gate_nb    n     0.42  0.15  l2n               SER2      VSS
        link2_inv_n      n     0.42  0.15  l2p               l2n       VSS
    """),
    ("p", """
        series2_p        p     30    0.25  t2                s2p       b3
        top_link2        p     20    0.25  t2                l2p       t3
        bottom_link2_p   plvt  40    0.35  b2                l2p       b3
        series2_gate_pa  p     1     0.25  s2p               PH2       VBUF
        series2_gate_pb  p     1     0.25  s2p               SER2      VBUF
        series2_inv_p    p     0.84  0.25  s2n               s2p       VBUF
        link2_gate_pa    p     1.26  0.25  link2_gate_mid    halt      VBUF
        link2_gate_pb    p     1.26  0.25  l2n               SER2      link2_gate_mid
        link2_inv_p      p     0.84  0.25  l2p               l2n       VBUF
    """),
    ("n", """
        top_in3          nlvt  40    0.15  t3                g1n       VIN
        bottom_gnd3      n     4     0.15  b3                g1n       VSS
        series3_n        nlvt  8     0.15  t3                s3n       b4
        bottom_link3_n   nlvt  10    0.15  b3                l3n       b4
        series3_gate_na  n     1     0.15  s3p               PH2       series3_gate_mid
        series3_gate_nb  n     1     0.15  series3_gate_mid  SER3      VSS
        series3_inv_n    n     0.42  0.15  s3n               s3p       VSS
        link3_gate_na    n     0.42  0.15  l3n               halt      VSS
        link3_gate_nb    n     0.42  0.15  l3n               SER3      VSS
        link3_inv_n      n     0.42  0.15  l3p               l3n       VSS
    """),
    ("p", """
        series3_p        p     30    0.25  t3                s3p       b4
        top_link3        p     20    0.25  t3                l3p       t4
        bottom_link3_p   plvt  40    0.35  b3                l3p       b4
        series3_gate_pa  p     1     0.25  s3p               PH2       VBUF
        series3_gate_pb  p     1     0.25  s3p               SER3      VBUF
        series3_inv_p    p     0.84  0.25  s3n               s3p       VBUF
        link3_gate_pa    p     1.26  0.25  link3_gate_mid    halt      VBUF
        link3_gate_pb    p     1.26  0.25  l3n               SER3      link3_gate_mid
        link3_inv_p      p     0.84  0.25  l3p               l3n       VBUF
    """),
    ("n", """
        top_in4          nlvt  40    0.15  t4                g1n       VIN
        bottom_gnd4      n     4     0.15  b4                g1n       VSS
        sns_inv_n        n     0.42  0.15  sns_b             SNS       VSS
        main_gate_na     n     0.84  0.15  gmain             PH2       main_gate_mid
        main_gate_nb     n     0.84  0.15  main_gate_mid     sns_b     VSS
        rep_gate_na      n     0.84  0.15  grep              PH2       rep_gate_mid
        rep_gate_nb      n     0.84  0.15  rep_gate_mid      SNS       VSS
    """),
    ("p", """
        out_main         p     14    0.25  t4                gmain     VBUF
        sense_connect    p     10    0.25  VBUF              grep      sense_drain
        sns_inv_p        p     0.84  0.25  sns_b             SNS       VBUF
        main_gate_pa     p     0.84  0.25  gmain             PH2       VBUF
        main_gate_pb     p     0.84  0.25  gmain             sns_b     VBUF
        rep_gate_pa      p     0.84  0.25  grep              PH2       VBUF
        rep_gate_pb      p     0.84  0.25  grep              SNS       VBUF
    """),
    ("n", """
        en_inv_n         n     0.42  0.15  en_b              EN        VSS
        run_na           n     0.42  0.15  run               en_b      VSS
        run_nb           n     0.42  0.15  run               OV        VSS
        run_nc           n     0.42  0.15  run               STOP      VSS
        halt_n           n     0.42  0.15  halt              run       VSS
        clk_in_n         n     0.42  0.15  clk_b             CLK       VSS
        clk_buf_n        n     0.42  0.15  clk_t             clk_b     VSS
        phase1_na        n     0.42  0.15  phase1            clk_b     VSS
        phase1_nb        n     0.42  0.15  phase1            halt      VSS
        phase1_nc        n     0.42  0.15  phase1            done2     VSS
        phase2_na        n     0.42  0.15  phase2            clk_t     VSS
        phase2_nb        n     0.42  0.15  phase2            halt      VSS
        phase2_nc        n     0.42  0.15  phase2            done1     VSS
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
    ("p", """
        en_inv_p         p     0.84  0.25  en_b              EN        VBUF
        run_pa           p     1.26  0.25  run_m1            en_b      VBUF
        run_pb           p     1.26  0.25  run_m2            OV        run_m1
        run_pc           p     1.26  0.25  run               STOP      run_m2
        halt_p           p     0.84  0.25  halt              run       VBUF
        clk_in_p         p     0.84  0.25  clk_b             CLK       VBUF
        clk_buf_p        p     0.84  0.25  clk_t             clk_b     VBUF
        phase1_pa        p     1.26  0.25  phase1_m1         clk_b     VBUF
        phase1_pb        p     1.26  0.25  phase1_m2         halt      phase1_m1
        phase1_pc        p     1.26  0.25  phase1            done2     phase1_m2
        phase2_pa        p     1.26  0.25  phase2_m1         clk_t     VBUF
        phase2_pb        p     1.26  0.25  phase2_m2         halt      phase2_m1
        phase2_pc        p     1.26  0.25  phase2            done1     phase2_m2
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
]

# The tracks that run the length of the strip come first, and each net that toggles every
# cycle lies between two quiet ones, so that no two long tracks swing against each other.
LONG_TRACKS = ["g2p", "VSS", "g1n", "VBUF", "PH2", "VIN", "phase2_b", "halt"]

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
SENSE_TRACKS = ["t4", "sense_drain", "REP", "SGATE", "VBUF"]
SENSE_ROW_PITCH = 5.0


def sense_array(cell, x0, y0):
    """Draw the sense array; returns its width, its met3 straps, its tap columns and the y of their ties."""
    rows = len(SENSE_PATTERN)
    pairs = len(SENSE_PATTERN[0])
    gate_pitch = 2.0 + SD
    inner = pairs * 2 * gate_pitch + SD
    straps_left = {"t4": x0 + 0.25, "sense_drain": x0 + 1.05}
    xd = x0 + 2.6
    straps_right = {"REP": xd + inner + 1.55, "SGATE": xd + inner + 2.35}
    x_tap_left = xd - 0.9
    x_tap_right = xd + inner + 0.48
    track_left = x0
    track_right = xd + inner + 2.6

    def track_y(channel, net):
        base = y0 + (channel - 1) * SENSE_ROW_PITCH + 2.45 if channel else y0 - 2.4
        return base + SENSE_TRACKS.index(net) * TRACK_PITCH

    # channels of met2 tracks, one below each row and one above the top row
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
            if column % 2 == 0:
                net = "t4"
            else:
                net = {"s": "sense_drain", "r": "REP", "d": "t4"}[pattern[column // 2]]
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
        via_stack(cell, x_tap + 0.21, tap_y, "met1", "met3")

    # well over the whole array
    rect(cell, NWELL, x_tap_left - 0.4, y0 - 0.8, x_tap_right + 0.82, top + 0.5)

    # met3 straps
    bottom = track_y(0, "t4") - 0.25
    upper = track_y(rows, "VBUF") + 0.25
    for x in list(straps_left.values()) + list(straps_right.values()):
        rect(cell, MET3, x - 0.25, bottom, x + 0.25, upper)
    taps = [x_tap_left + 0.21, x_tap_right + 0.21]
    return track_right - x0, straps_left, straps_right, taps, tap_y


def build(path):
    library = gdstk.Library("pump_core", unit=1e-6, precision=5e-9)
    cell = library.new_cell("pump_core")
    pins = {}

    # place the strip devices, with a tap at each end of a group and at most 8 um apart
    x = 1.0
    for kind, table in STRIP:
        start = x
        tap_kind, bulk = ("p", "VSS") if kind == "n" else ("n", "VBUF")
        terminals = []
        last_tap = -100.0
        for line in table.strip().splitlines() + [None]:
            if line is None or x - last_tap > 8.0:
                width, found = tap(cell, x, ROW_Y, tap_kind, FINGER_MAX)
                terminals += [(t[0], t[1], bulk) for t in found]
                last_tap = x
                x += width + 0.9
            if line is None:
                break
            name, model, w, l, drain, gate, source = line.split()
            w, l = float(w), float(l)
            fingers = max(1, math.ceil(w / FINGER_MAX - 1e-9))
            width, found = transistor(cell, x, ROW_Y, model, w, l, fingers)
            nets = {"d": drain, "g": gate, "s": source}
            terminals += [(t[0], t[1], nets[t[2]]) for t in found]
            x += width + 0.9
        if kind == "p":
            rect(cell, NWELL, start - 0.5, ROW_Y - 0.5, x - 0.4, ROW_Y + FINGER_MAX + 1.1)
        for xt, yt, net in terminals:
            pins.setdefault(net, []).append((xt, yt))
        x += 1.2
    strip_end = x

    # channel of met2 tracks above the strip, one per net
    nets = list(dict.fromkeys(LONG_TRACKS + [net for _, table in STRIP for line in table.strip().splitlines()
                                             for net in line.split()[4:7]]))
    channel_y = ROW_Y + FINGER_MAX + 1.5
    track = {net: channel_y + i * TRACK_PITCH for i, net in enumerate(nets)}
    field_y = channel_y + len(nets) * TRACK_PITCH + 2.0

    # capacitor field above the channel
    links = {}
    x = 0.0
    for index in range(1, 5):
        width, field_h = mim_array(cell, x, field_y, CAP_COLUMNS, CAP_ROWS, UNIT)
        links[f"b{index}"] = (x + 20.0, "met3")
        links[f"t{index}"] = (x + 0.14 + (CAP_COLUMNS // 2) * (UNIT + 0.84) + UNIT / 2, "met4")
        x += width + PLATE_GAP
    right_x = x + 0.5

    # sense array at the bottom of the right column
    array_w, left, right, taps, tap_y = sense_array(cell, right_x, field_y + 3.0)
    links["t4_array"] = (left["t4"], "met3")
    links["sense_drain"] = (left["sense_drain"], "met3")
    column_w = max(array_w, RESERVOIR_UNIT + 0.28) + 2.0

    # input reservoir above it, with straps down the right edge
    reservoir_y = field_y + field_h - RESERVOIR_UNITS * (RESERVOIR_UNIT + 0.84) + 0.56
    mim_array(cell, right_x, reservoir_y, 1, RESERVOIR_UNITS, RESERVOIR_UNIT)
    edge = right_x + column_w
    links["VSS_reservoir"] = (edge - 0.6, "met3")
    links["VIN_reservoir"] = (edge - 1.8, "met4")

    # tie the straps and taps to their tracks
    top_of = {"met3": field_y + 1.0, "met4": field_y + 0.14 + UNIT / 2}
    for key, (xs, metal) in links.items():
        net = {"t4_array": "t4", "VSS_reservoir": "VSS", "VIN_reservoir": "VIN"}.get(key, key)
        y = track[net]
        via_stack(cell, xs, y, "met2", metal)
        if key.startswith("VSS"):
            top = reservoir_y + 1.0
        elif key.startswith("VIN"):
            top = reservoir_y + 0.14 + RESERVOIR_UNIT / 2
        elif key in ("t4_array", "sense_drain"):
            top = tap_y + 0.5
        else:
            top = top_of[metal]
        rect(cell, LAYER_OF[metal], xs - 0.25, y - 0.25, xs + 0.25, top)
        pins.setdefault(net, []).append((xs, None))
    for xt in taps:
        pins["VBUF"].append((xt, None))
        via_stack(cell, xt, track["VBUF"], "met2", "met3")
        rect(cell, MET3, xt - 0.25, track["VBUF"] - 0.25, xt + 0.25, tap_y + 0.25)
    reservoir_strap = links["VSS_reservoir"][0]
    rect(cell, MET3, right_x, reservoir_y, reservoir_strap + 0.25, reservoir_y + 1.0)
    vin_strap = links["VIN_reservoir"][0]
    row_y = reservoir_y + 0.14 + RESERVOIR_UNIT / 2
    rect(cell, MET4, right_x + 0.14, row_y - 0.6, vin_strap + 0.25, row_y + 0.6)

    # risers from the devices to their tracks
    for net, points in pins.items():
        y = track[net]
        for xt, bottom in points:
            if bottom is None:
                continue
            rect(cell, MET1, xt - 0.13, bottom, xt + 0.13, y + 0.16)
            via_stack(cell, xt, y, "met1", "met2")
        xs = [p[0] for p in points]
        rect(cell, MET2, min(xs) - 0.25, y - TRACK_WIDTH / 2, max(xs) + 0.25, y + TRACK_WIDTH / 2)

    # port labels
    for net in ["VIN", "CLK", "EN", "OV", "STOP", "SER1", "SER2", "SER3", "SNS", "PH1", "PH2", "VBUF", "VSS"]:
        label(cell, "met2", net, min(p[0] for p in pins[net]) + 0.05, track[net])
    label(cell, "met3", "REP", right["REP"], tap_y + 1.0)
    label(cell, "met3", "SGATE", right["SGATE"], tap_y + 1.0)

    os.makedirs(os.path.dirname(path), exist_ok=True)
    library.write_gds(path)
    width = max(strip_end, edge)
    height = field_y + field_h
    print(f"pump_core: {width:.1f} x {height:.1f} um, {width * height / 1e6:.3f} mm2, "
          f"{len(nets)} tracks, written to {path}")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pump_core.gds")
