#!/usr/bin/env python3
# Area estimate of the blocks that are not drawn
"""Estimate each schematic block's area from its devices.

Every MIM capacitor counts its plate (w l) plus a 2 um border each side (capm to capm spacing and
the met3 surround), every MOSFET its gate area grown by a diffusion and contact border, (w + 1.0)
(l + 0.6), and every poly resistor (w + 0.5)(l + 1.0) for its heads and spacing. The MOSFET sum is
tripled for wells, taps and wiring. These are estimates from the netlists, not drawn areas."""

import argparse
import pathlib
import re
import sys

PARAM = re.compile(r"(\w+)=([-+0-9.eE]+)")


def device_area(line):
    """Return (kind, um^2) of one device line, or None for a line that is no kit device."""
    if not line.lower().startswith("x") or "sky130_fd_pr__" not in line:
        return None
    code = line.split(";")[0]
    params = {key: float(value) for key, value in PARAM.findall(code)}
    count = params.get("m", 1.0)
    fixed_width = re.search(r"res_\w+_(\d+)p(\d+)", code)
    if fixed_width and "w" not in params:
        params["w"] = float(f"{fixed_width[1]}.{fixed_width[2]}")
    if "w" not in params or "l" not in params:
        raise ValueError(f"device without w and l: {line.strip()}")
    width, length = params["w"], params["l"]
    if "cap_mim" in code:
        return "mim", count * (width + 4.0) * (length + 4.0)
    if "fet" in code:
        return "mos", count * (width + 1.0) * (length + 0.6)
    if "res_" in code:
        return "res", count * (width + 0.5) * (length + 1.0)
    raise ValueError(f"unknown kit device: {line.strip()}")


def block_area(path):
    totals = {"mim": 0.0, "mos": 0.0, "res": 0.0}
    for line in pathlib.Path(path).read_text().splitlines():
        found = device_area(line)
        if found:
            totals[found[0]] += found[1]
    return totals


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args()
    print("| Block | MIM (um²) | MOSFET (um²) | Resistor (um²) | Estimate with wiring (um²) |")
    print("|---|---|---|---|---|")
    for path in args.netlists:
        totals = block_area(path)
        if not any(totals.values()):
            raise SystemExit(f"error: no kit devices in {path}")
        estimate = totals["mim"] + totals["res"] + 3 * totals["mos"]
        name = pathlib.Path(path).stem
        print(f"| {name} | {totals['mim']:.0f} | {totals['mos']:.0f} | {totals['res']:.0f} | {estimate:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
