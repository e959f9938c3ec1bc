#!/usr/bin/env python3
# Pump efficiency plot for the datasheet
"""Plot pump efficiency and output current at M = 1 against Voc, schematic and extracted core, over corners.

Reads the run folders that `make datasheet-data` leaves (OUT/spec/pump_eff/CORNER_vdd_V_voc_V/run.log)
and writes a small PNG."""

import argparse
import pathlib
import re
import sys

import plotting

FOLDER = re.compile(r"^(?P<corner>\w+?)_vdd_(?P<vdd>[0-9.]+)_voc_(?P<voc>[0-9.]+)$")
FIGURE = re.compile(r"(?m)^(efficiency_pct|iout_ua) = ([-+0-9.eE]+)\s*$")


def read_runs(root):
    """Return {corner: [(voc, efficiency_pct, iout_ua), ...]} from one signoff sim output folder."""
    bench = pathlib.Path(root) / "spec" / "pump_eff"
    if not bench.is_dir():
        raise SystemExit(f"error: no pump_eff runs in {root}")
    runs = {}
    for folder in sorted(bench.iterdir()):
        match = FOLDER.match(folder.name)
        if not match:
            continue
        log = folder / "run.log"
        if not log.is_file():
            raise SystemExit(f"error: {log} is missing")
        figures = dict(FIGURE.findall(log.read_text()))
        if set(figures) != {"efficiency_pct", "iout_ua"}:
            raise SystemExit(f"error: {log} lacks efficiency_pct or iout_ua")
        runs.setdefault(match["corner"], []).append(
            (float(match["voc"]), float(figures["efficiency_pct"]), float(figures["iout_ua"])))
    if not runs:
        raise SystemExit(f"error: no run folders in {bench}")
    return {corner: sorted(points) for corner, points in runs.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="signoff sim --out folder of the extracted core")
    parser.add_argument("schematic", help="signoff sim --out folder with --schematic")
    parser.add_argument("png")
    args = parser.parse_args()

    plt = plotting.pyplot()

    print(f"reading {args.extracted} and {args.schematic}")
    sources = {"extracted": read_runs(args.extracted), "schematic": read_runs(args.schematic)}
    colours = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
    styles = {"extracted": "-o", "schematic": "--s"}

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for source, runs in sources.items():
        for corner, points in runs.items():
            voc = [p[0] for p in points]
            label = f"{corner}, {source}"
            left.plot(voc, [p[1] for p in points], styles[source], color=colours.get(corner), label=label, ms=4)
            right.plot(voc, [p[2] for p in points], styles[source], color=colours.get(corner), label=label, ms=4)
    left.axhline(55, color="grey", lw=0.8, ls=":")
    left.set_xlabel("Voc (V)")
    left.set_ylabel("P_out / P_in at M = 1 (%)")
    right.set_xlabel("Voc (V)")
    right.set_ylabel("Output current at M = 1 (uA)")
    plotting.finish(figure, [left, right], args.png, legend_size=6)


if __name__ == "__main__":
    sys.exit(main())
