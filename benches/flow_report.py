#!/usr/bin/env python3
"""Route violations and worst slack at each corner from the flow's reports"""
import argparse
import json
import pathlib
import re
import sys

from report_reading import fail, finite, read_text

STAGE = pathlib.Path("sky130hd") / "mppt" / "base"
CORNERS = ("slow", "fast")
WIRING = {"slow": "max", "fast": "min"}


def route_violations(folder):
    # the router's metric and its report must both be there; the larger count is taken
    metrics_path = folder / "logs" / STAGE / "5_2_route.json"
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        fail(f"{metrics_path} is not JSON: {error}")
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        fail(f"{metrics_path} has no count under detailedroute__route__drc_errors")

    report_path = folder / "reports" / STAGE / "5_route_drc.rpt"
    listed = 0
    for line in read_text(report_path).splitlines():
        if line.startswith("violation type:"):
            listed += 1
        elif line.strip() and not re.match(r"\s+(srcs|bbox|comment|cell|layer)\b", line):
            fail(f"{report_path}: unexpected line '{line.strip()}'")
    return max(count, listed)


def worst_slack(folder, corner):
    path = folder / f"slack_{corner}.rpt"
    values = {}
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        key, _, value = line.strip().partition(" ")
        if key in values:
            fail(f"{path}: {key} appears twice")
        values[key] = value.strip()
    if values.get("corner") != corner:
        fail(f"{path} is not the {corner} corner's report")

    # the slow corner must be timed with maximum RC and the fast one with minimum RC
    rules = f"rules.openrcx.sky130A.{WIRING[corner]}.calibre"
    if values.get("parasitics") != rules:
        fail(f"{path} names parasitics '{values.get('parasitics')}', expected {rules}")
    missing = [key for key in ("setup_slack_ns", "hold_slack_ns") if key not in values]
    if missing:
        fail(f"{path} has no {', '.join(missing)}")
    setup = finite(values["setup_slack_ns"], path)
    hold = finite(values["hold_slack_ns"], path)
    print(f"{corner}: setup {setup:.4f} ns, hold {hold:.4f} ns", file=sys.stderr)
    return min(setup, hold)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path, help="the flow's work folder (build/flow)")
    arguments = parser.parse_args()
    if not arguments.folder.is_dir():
        fail(f"{arguments.folder} is not a folder; run make flow first")

    print(f"route_violations = {route_violations(arguments.folder)}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {worst_slack(arguments.folder, corner):.4f}")


if __name__ == "__main__":
    sys.exit(main())
