#!/usr/bin/env python3
# Results table for the datasheet
"""Write the datasheet's table of rows, typical and worst figures from a signoff run's values.csv.

The limits and words come from the configuration and the files it includes. The worst figure is the
one nearest its limit (the least for a lower limit, the greatest for an upper one, the nearer side
for a window)."""

import argparse
import csv
import math
import pathlib
import sys
import tomllib

# drawn blocks in each bench's deck; the rest simulate schematic blocks only
WHOLE = ("pump_core", "sensor", "comparator")
DRAWN_IN = {"tracking": WHOLE, "startup": WHOLE, "controller": WHOLE, "sleep": WHOLE, "sleep_entry": WHOLE,
            "ov_hold": WHOLE, "release": WHOLE, "release_cell": WHOLE, "release_wake": WHOLE,
            "tester": ("pump_core", "sensor"),
            "pump_eff": ("pump_core",), "sensor_loop": ("sensor",)}
SOURCES = {"model": "model in Icarus, parameters from block runs", "logic": "Icarus",
           "flow": "OpenROAD flow reports"}


def load_rows(config):
    """Return the [[spec]] rows of a configuration and of every file it includes, in order."""
    data = tomllib.loads(pathlib.Path(config).read_text())
    rows = []
    include = data.get("include")
    for path in ([include] if isinstance(include, str) else include or []):
        rows += load_rows(path)
    return rows + data.get("spec", [])


def worst(values, row):
    """Return the value nearest the row's limit."""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return min(values, key=lambda value: min(value - low, high - value))
    if low is not None:
        return min(values)
    if high is not None:
        return max(values)
    raise ValueError(f"row {row['name']} has no limit")


def source(row, netlists):
    bench = row["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    if bench not in DRAWN_IN:
        return "schematic"
    blocks = DRAWN_IN[bench]
    drawn = blocks[0] if len(blocks) == 1 else ", ".join(blocks[:-1]) + " and " + blocks[-1]
    if netlists == {"configured"}:
        return f"extracted {drawn}"
    return f"schematic blocks, extracted {drawn}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']}")
    if "max" in row:
        parts.append(f"≤ {row['max']}")
    return ", ".join(parts)


def number(value):
    return f"{value:.4g}"


def table(config, values_csv):
    rows = load_rows(config)
    figures = {}
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise SystemExit(f"error: {values_csv}: row {record.get('row')} has no number")
            if not math.isfinite(value):
                raise SystemExit(f"error: {values_csv}: row {record['row']} is not finite")
            figures.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))

    lines = ["| Row | Limit | Unit | Typical | Worst | At | Source |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        found = figures.get(row["name"])
        unit = row.get("unit", "")
        stretch = " (stretch)" if row.get("stretch") else ""
        if not found:
            lines.append(f"| {row['name']}{stretch} | {limit_text(row)} | {unit} | not measured | | | |")
            continue
        values = [value for _, value, _ in found]
        nearest = worst(values, row)
        where = next(place for place, value, _ in found if value == nearest)
        typical = [value for place, value, _ in found if place.startswith("tt") and "sample" not in place]
        typical_text = ", ".join(number(value) for value in typical) if typical else "see worst"
        netlists = {netlist for _, _, netlist in found}
        lines.append(f"| {row['name']}{stretch} | {limit_text(row)} | {unit} | {typical_text} | "
                     f"{number(nearest)} | {where} | {source(row, netlists)} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="signoff configuration, for its rows and limits")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    args = parser.parse_args()
    if not pathlib.Path(args.values).is_file():
        raise SystemExit(f"error: {args.values} is missing")
    print(f"reading {args.values}", file=sys.stderr)
    sys.stdout.write(table(args.config, args.values))


if __name__ == "__main__":
    main()
