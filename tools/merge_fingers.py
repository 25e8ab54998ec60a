#!/usr/bin/env python3
"""Merges the parallel fingers of an extracted netlist into one device each, with m, for simulation."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

GEOMETRY = ("ad", "as", "pd", "ps")


class MergeError(RuntimeError):
    pass


def is_device(line):
    return line[:1] in ("X", "x")


def parse_device(line):
    words = line.split()
    if len(words) < 6:
        raise MergeError(f"device line too short: {line!r}")
    name, drain, gate, source, bulk, model = words[:6]
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"parameter without a value in {line!r}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"{name} has no {key}")
    if "m" in params or "mult" in params:
        raise MergeError(f"{name} is already multiplied")
    return name, drain, gate, source, bulk, model, params


def merge(lines):
    """Lines of one netlist, with each group of fingers that share model, gate, bulk, W, L and the
    pair of source and drain nets written as one device of mult = m = the group's size.

    Fingers of a group may have source and drain swapped. The merged device's drain takes the first
    finger's drain net, and its ad and pd are the mean over the group of each finger's geometry on
    that net, so the junction area and perimeter on each net add up as before.
    """
    out, groups = [], defaultdict(list)
    for line in lines:
        if not is_device(line):
            out.append(("line", line))
            continue
        name, drain, gate, source, bulk, model, params = parse_device(line)
        key = (model, gate, bulk, frozenset((drain, source)), params["w"], params["l"])
        if key not in groups:
            out.append(("group", key))
        groups[key].append((name, drain, source, params))

    result = []
    for kind, item in out:
        if kind == "line":
            result.append(item)
            continue
        fingers = groups[item]
        name, drain, source, first = fingers[0]
        count = len(fingers)
        totals = dict.fromkeys(GEOMETRY, 0.0)
        for _, finger_drain, _, params in fingers:
            on_drain = finger_drain == drain
            totals["ad"] += float(params["ad" if on_drain else "as"])
            totals["pd"] += float(params["pd" if on_drain else "ps"])
            totals["as"] += float(params["as" if on_drain else "ad"])
            totals["ps"] += float(params["ps" if on_drain else "pd"])
        model, gate, bulk = item[0], item[1], item[2]
        extra = " ".join(f"{key}={value}" for key, value in first.items() if key not in GEOMETRY + ("w", "l"))
        geometry = " ".join(f"{key}={totals[key] / count:.6g}" for key in GEOMETRY)
        line = f"{name} {drain} {gate} {source} {bulk} {model} {geometry} w={first['w']} l={first['l']}"
        if extra:
            line += " " + extra
        if count > 1:
            # mult as well, so that the kit draws the group's mismatch as for count devices
            line += f" mult={count} m={count}"
        result.append(line)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    try:
        lines = args.source.read_text().splitlines()
        merged = merge(lines)
    except (OSError, MergeError, ValueError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    devices = sum(1 for line in lines if is_device(line))
    kept = sum(1 for line in merged if is_device(line))
    header = f"* Written by tools/merge_fingers.py from {args.source}: {devices} fingers as {kept} devices"
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text("\n".join([header] + merged) + "\n")
    print(header[2:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
