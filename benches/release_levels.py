#!/usr/bin/env python3
"""Logic supply at every release of the logic's reset

Reads a wrdata table of time, RUNL, VLOG and VBUF (one time column), finds each rise of RUNL
through half of VBUF, and prints VLOG there. A rise counts once RUNL has been below a quarter of
VBUF since the last one, so ripple on a slow edge is not a second release. Prints the number of
rises and the lowest VLOG at a rise; a run with no rise has no figure and fails.
"""
import argparse
import os
import sys

import numpy


def read_table(path):
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"release_levels: {path} can't be read as a numeric table: {error}")
    if table.shape[0] < 2 or table.shape[1] != 4 or not numpy.all(numpy.isfinite(table)):
        raise SystemExit(f"release_levels: {path} needs rows of time, RUNL, VLOG and VBUF")
    if numpy.any(numpy.diff(table[:, 0]) < 0):
        raise SystemExit(f"release_levels: {path} has time running backwards")
    return table.T


def releases(time, runl, vlog, vbuf):
    """Time and VLOG at each rise of RUNL through half of VBUF"""
    found = []
    armed = runl[0] < 0.25 * vbuf[0]
    for i in range(1, len(time)):
        if runl[i] < 0.25 * vbuf[i]:
            armed = True
        below = runl[i - 1] - 0.5 * vbuf[i - 1]
        above = runl[i] - 0.5 * vbuf[i]
        if armed and below < 0 <= above:
            share = -below / (above - below)
            found.append((time[i - 1] + share * (time[i] - time[i - 1]),
                          vlog[i - 1] + share * (vlog[i] - vlog[i - 1])))
            armed = False
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table", help="wrdata file, relative to the run folder")
    parser.add_argument("--name", default="release_vlog_v")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args()

    found = releases(*read_table(os.path.join(arguments.folder, arguments.table)))
    for number, (moment, level) in enumerate(found, 1):
        print(f"release {number} at {moment * 1e3:.4f} ms: VLOG {level:.4f} V")
    print(f"runl_rises = {len(found)}")
    if not found:
        raise SystemExit("release_levels: RUNL never rose, so no release has a VLOG")
    print(f"{arguments.name} = {min(level for _, level in found):.4f}")


if __name__ == "__main__":
    sys.exit(main())
