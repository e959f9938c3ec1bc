#!/usr/bin/env python3
# Model sweep plot for the datasheet
"""Plot the model's output power against Voc for each fixed M, the settled M, the net power with sleep and Voc^2/4R."""

import argparse
import csv
import sys

import plotting

NEEDED = ("voc_v", "p_m1_uw", "p_m2_uw", "p_m3_uw", "p_m4_uw", "settled_m", "p_hold_uw", "p_frame_uw",
          "p_controller_uw", "sleeps", "p_net_uw")


def read_sweep(path):
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise SystemExit(f"error: {path} holds no sweep")
    missing = [name for name in NEEDED if name not in rows[0]]
    if missing:
        raise SystemExit(f"error: {path} lacks {', '.join(missing)}")
    try:
        return [{name: float(row[name]) for name in NEEDED} for row in rows]
    except ValueError as error:
        raise SystemExit(f"error: {path}: {error}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", help="CSV written by make model-sweep")
    parser.add_argument("png")
    args = parser.parse_args()

    plt = plotting.pyplot()

    print(f"reading {args.sweep}")
    rows = read_sweep(args.sweep)
    voc = [row["voc_v"] for row in rows]
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for m in range(1, 5):
        axis.plot(voc, [row[f"p_m{m}_uw"] for row in rows], lw=1, label=f"M = {m} fixed")
    axis.plot(voc, [1e6 * v * v / 4 / 100e3 for v in voc], "k:", lw=1, label="Voc²/4R")
    awake = [row for row in rows if not row["sleeps"]]
    asleep = [row for row in rows if row["sleeps"]]
    axis.plot([row["voc_v"] for row in awake], [row["p_hold_uw"] for row in awake], "ko", ms=3, label="settled M, hold")
    axis.plot(voc, [row["p_net_uw"] for row in rows], "k--", lw=1, label="net of controller, sleep included")
    if asleep:
        axis.plot([row["voc_v"] for row in asleep], [row["p_net_uw"] for row in asleep], "kx", ms=4,
                  label="asleep below the window")
    for row in awake[::4]:
        axis.annotate(f"{row['settled_m']:.0f}", (row["voc_v"], row["p_hold_uw"]), textcoords="offset points",
                      xytext=(0, 5), ha="center", fontsize=7)

    # the fixed M fall far below zero under the window, where the pump drains the cell
    axis.set_ylim(bottom=-1)
    axis.axhline(0, color="0.6", lw=0.5)
    axis.set_xlabel("Voc (V)")
    axis.set_ylabel("Power into the cell (uW)")
    axis.set_title("Model at tt, 1.8 V cell (numbers: settled M)", fontsize=9)
    plotting.finish(figure, [axis], args.png)


if __name__ == "__main__":
    sys.exit(main())
