#!/usr/bin/env python3
# Merge parallel devices of an extracted netlist
"""Write each group of equal parallel devices of an extracted netlist once, with m and mult."""

import argparse
import re
import sys

AREA_KEYS = ("ad", "as", "pd", "ps")


def parse_value(text):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    if not match:
        return None
    return float(match.group(1)) * scale.get(match.group(2).lower(), 1.0)


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def merge(lines, ground_net=None, ground_below=0.0, keep=()):
    """Return the netlist with each group of equal parallel kit devices written once with m and mult.

    The kit scales a device's mismatch draw by 1/sqrt(w l mult), and copies made with m alone share
    one draw, so a merged group carries mult too and keeps the spread of its separate units.

    With ground_net, coupling capacitors under ground_below go to that net instead, and each
    net's capacitors to it are summed into one. Couplings that touch a net of keep stay as they are."""
    out = []
    groups = {}
    order = []
    to_ground = {}

    def grounded_caps():
        return [f"Cg{i} {node} {ground_net} {value:.6g}" for i, (node, value) in enumerate(to_ground.items())]

    for line in join_continuations(lines):
        fields = line.split()
        if fields and fields[0].upper().startswith("C") and len(fields) >= 4 and ground_net:
            value = parse_value(fields[3])
            a, b = fields[1], fields[2]
            if ground_net in (a, b):
                node = b if a == ground_net else a
                to_ground[node] = to_ground.get(node, 0.0) + value
                continue
            if value < ground_below and a not in keep and b not in keep:
                to_ground[a] = to_ground.get(a, 0.0) + value
                to_ground[b] = to_ground.get(b, 0.0) + value
                continue
        if not fields or not fields[0].upper().startswith("X"):
            out.append(line)
            continue
        params = dict(f.split("=", 1) for f in fields if "=" in f)
        positional = [f for f in fields[1:] if "=" not in f]
        nodes, model = positional[:-1], positional[-1]
        if "m" in params or "mult" in params or len(nodes) not in (2, 4):
            out.append(line)
            continue
        areas = {k: parse_value(params.pop(k)) for k in AREA_KEYS if k in params}

        # put drain and source in a fixed order, with their areas
        if len(nodes) == 4 and nodes[0] > nodes[2]:
            nodes = [nodes[2], nodes[1], nodes[0], nodes[3]]
            swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
            areas = {swap[k]: v for k, v in areas.items()}
        key = (model, tuple(nodes), tuple(sorted(params.items())))
        if key not in groups:
            groups[key] = {"name": fields[0], "count": 0, "areas": dict.fromkeys(areas, 0.0)}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for k, v in areas.items():
            group["areas"][k] = group["areas"].get(k, 0.0) + v

    text = []
    for item in out:
        if isinstance(item, str) and item.startswith(".ends"):
            text += grounded_caps()
        if isinstance(item, tuple):
            model, nodes, params = item
            group = groups[item]
            words = [group["name"], *nodes, model]
            words += [f"{k}={v}" for k, v in params]
            words += [f"{k}={group['areas'][k] / group['count']:.6g}" for k in AREA_KEYS if k in group["areas"]]
            if group["count"] > 1:
                words += [f"mult={group['count']}", f"m={group['count']}"]
            text.append(" ".join(words))
        else:
            text.append(item)
    return text, sum(g["count"] for g in groups.values()), len(groups)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="netlist written by signoff extract")
    parser.add_argument("target", help="merged netlist")
    parser.add_argument("--ground", help="net that small coupling capacitors are moved to")
    parser.add_argument("--ground-below", default="0", help="coupling capacitors under this go to --ground (1f)")
    parser.add_argument("--keep", default="", help="nets whose couplings are never moved, with commas between them")
    args = parser.parse_args()
    with open(args.source) as handle:
        lines = handle.readlines()
    keep = {net for net in args.keep.split(",") if net}
    text, before, after = merge(lines, args.ground, parse_value(args.ground_below), keep)
    with open(args.target, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"merge_parallel: {before} devices into {after} in {args.target}", file=sys.stderr)


if __name__ == "__main__":
    main()
