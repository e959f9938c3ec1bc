#!/usr/bin/env python3
# Start-up waveform plot for the datasheet
"""Plot the buffer, EN and RUN from the start-up bench's startup_wave.dat at each corner."""

import argparse
import pathlib
import re
import sys

import plotting

FOLDER = re.compile(r"^(?P<corner>\w+?)_voc_(?P<voc>[0-9.]+)$")


def read_wave(path):
    """Return (time, vbuf, en, run) columns; wrdata with one scale writes time then each vector."""
    rows = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise SystemExit(f"error: {path}:{number} is not numeric")
        if len(values) != 4:
            raise SystemExit(f"error: {path}:{number} has {len(values)} columns, not 4")
        rows.append(values)
    if len(rows) < 2:
        raise SystemExit(f"error: {path} holds no waveform")
    return [list(column) for column in zip(*rows)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="folder of the start-up bench's runs (.../spec/startup)")
    parser.add_argument("png")
    args = parser.parse_args()

    plt = plotting.pyplot()

    colours = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    found = 0
    for folder in sorted(pathlib.Path(args.bench).iterdir()):
        match = FOLDER.match(folder.name)
        if not match:
            continue
        print(f"reading {folder / 'startup_wave.dat'}")
        time, vbuf, enable, run = read_wave(folder / "startup_wave.dat")
        colour = colours.get(match["corner"])
        milliseconds = [1e3 * t for t in time]
        axis.plot(milliseconds, vbuf, color=colour, label=f"VBUF, {match['corner']}")
        axis.plot(milliseconds, enable, color=colour, lw=0.7, ls="--", label=f"EN, {match['corner']}")
        axis.plot(milliseconds, run, color=colour, lw=0.7, ls=":", label=f"RUN, {match['corner']}")
        found += 1
    if not found:
        raise SystemExit(f"error: no start-up runs in {args.bench}")
    axis.set_xlabel("Time (ms)")
    axis.set_ylabel("Voltage (V)")
    plotting.finish(figure, [axis], args.png, legend_size=6)


if __name__ == "__main__":
    sys.exit(main())
