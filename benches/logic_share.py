#!/usr/bin/env python3
"""Logic current from the post-route power report, added to the controller's analog share"""
import argparse
import math
import os
import pathlib
import re
import sys

from report_reading import fail, finite, read_text


def read_power(path):
    """Liberty voltage and the Total row (internal, switching, leakage) in W"""
    text = read_text(path)
    names = re.findall(r"(?m)^liberty \S*_(\d)v(\d\d)\.lib$", text)
    if len(names) != 1:
        fail(f"{path} names no Liberty file with its voltage")
    volts = int(names[0][0]) + int(names[0][1]) / 100

    # the activity must come from the simulation, on every pin
    annotated = re.findall(r"(?m)^vcd\s+(\d+)$", text)
    missing = re.findall(r"(?m)^unannotated\s+(\d+)$", text)
    if len(annotated) != 1 or len(missing) != 1 or int(annotated[0]) == 0:
        fail(f"{path} shows no activity read from a VCD")
    if int(missing[0]) != 0:
        fail(f"{path}: {missing[0]} pins have no simulated activity")

    if not re.search(r"(?m)^Group\s+Internal\s+Switching\s+Leakage\s+Total$", text):
        fail(f"{path} has no power table")
    totals = re.findall(r"(?m)^Total\s+(.*)$", text)
    if len(totals) != 1:
        fail(f"{path} needs exactly one Total row")
    fields = totals[0].split()
    if len(fields) != 5 or not fields[4].endswith("%"):
        fail(f"{path}: the Total row '{totals[0].strip()}' is garbled")
    internal, switching, leakage, total = (finite(field, path) for field in fields[:4])
    if min(internal, switching, leakage) < 0 or not math.isclose(internal + switching + leakage, total, rel_tol=1e-3):
        fail(f"{path}: the Total row does not add up")
    return volts, internal, switching, leakage


def logic_current(path, vlog):
    """Current drawn at VLOG: switched charge scaled by voltage, leakage current as at the Liberty's voltage"""
    volts, internal, switching, leakage = read_power(path)
    dynamic = (internal + switching) * (vlog / volts) ** 2 / vlog
    current = dynamic + leakage / volts
    name = pathlib.Path(path).stem
    print(f"{name}: Liberty at {volts:.2f} V, dynamic {1e9 * dynamic:.2f} nA, leakage {1e9 * leakage / volts:.3f} nA",
          file=sys.stderr)
    return current


def analog_figures(log):
    text = read_text(log)
    figures = {}
    for name in ("analog_ua", "analog_frame_ua"):
        lines = re.findall(rf"(?m)^{name} = (.*)$", text)
        if len(lines) > 1:
            fail(f"{log} prints {name} more than once")
        if lines:
            figures[name] = finite(lines[0].strip(), f"{log}, {name}")
    if "analog_ua" not in figures:
        fail(f"{log} prints no analog_ua")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", action="append", required=True,
                        help="power report of the routed logic; the largest current of all is taken")
    parser.add_argument("--vlog", type=float, default=1.4, help="logic supply in V")
    parser.add_argument("--log", default="run.log", help="the deck's output, relative to the run folder")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args()
    if not arguments.vlog > 0:
        fail("--vlog must be positive")

    # the regulator passes the logic's current from the buffer one for one
    logic_ua = max(1e6 * logic_current(path, arguments.vlog) for path in arguments.report)
    analog = analog_figures(os.path.join(arguments.folder, arguments.log))
    print(f"logic_ua = {logic_ua:.4f}")
    print(f"current_ua = {analog['analog_ua'] + logic_ua:.4f}")
    if "analog_frame_ua" in analog:
        print(f"current_frame_ua = {analog['analog_frame_ua'] + logic_ua:.4f}")


if __name__ == "__main__":
    sys.exit(main())
