#!/usr/bin/env python3
"""Highest and lowest node of a block in an ngspice binary raw file."""
import argparse
import re
import sys

import numpy as np


class RawError(Exception):
    pass


def progress(message):
    print(f"rails.py: {message}", file=sys.stderr)


def read_raw(path):
    """{name: values} of a real, binary ngspice raw file of one plot."""
    try:
        with open(path, "rb") as f:
            data = f.read()
    except OSError as e:
        raise RawError(f"cannot read {path}: {e.strerror}")
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no 'Binary:' section (not a binary raw file)")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise RawError(f"{path}: garbled variable line '{line.strip()}'")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise RawError(f"{path}: flags '{fields.get('Flags')}', expected real")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no variable or point count in the header")
    if count != len(names) or count < 2 or points < 2:
        raise RawError(f"{path}: {len(names)} variables listed, {count} counted, {points} points")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise RawError(f"{path}: {len(body)} bytes of values, expected {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: a value is not a finite number")
    if names[0] != "time" or np.any(np.diff(values[:, 0]) < 0):
        raise RawError(f"{path}: the first variable is not an increasing time")
    return {name: values[:, k] for k, name in enumerate(names)}


def extremes(vectors, prefixes, supply, start=0.0):
    """(highest, its node, lowest, its node, the supply's highest level, node count) over the
    nodes v(PREFIX...) of any of PREFIXES, from time START on."""
    t = vectors["time"]
    keep = t >= start
    if keep.sum() < 2:
        raise RawError(f"fewer than two points from {start:.4e} s on")
    pattern = "|".join(re.escape(p.lower()) for p in prefixes)
    nodes = [n for n in vectors if re.fullmatch(r"v\((?:" + pattern + r")[^)]*\)", n)]
    if not nodes:
        raise RawError(f"no node v({' or '.join(prefixes)}...) in the record")
    level = f"v({supply})"
    if level not in vectors:
        raise RawError(f"no {level} in the record")
    high = max(nodes, key=lambda n: vectors[n][keep].max())
    low = min(nodes, key=lambda n: vectors[n][keep].min())
    return (float(vectors[high][keep].max()), high, float(vectors[low][keep].min()), low,
            float(vectors[level][keep].max()), len(nodes))


def main(argv=None):
    ap = argparse.ArgumentParser(description="highest and lowest node of a block in a raw file")
    ap.add_argument("raw")
    ap.add_argument("--prefix", required=True, action="append",
                    help="node prefix of the block, e.g. xdut. (repeat for more)")
    ap.add_argument("--supply", required=True, help="the block's supply node, e.g. dvdd")
    ap.add_argument("--from", dest="start", type=float, default=0.0,
                    help="leave out the time before this, seconds")
    args = ap.parse_args(argv)
    try:
        vectors = read_raw(args.raw)
        progress(f"read {len(vectors)} vectors from {args.raw}")
        high, high_node, low, low_node, level, count = extremes(vectors, args.prefix,
                                                                 args.supply, args.start)
    except RawError as e:
        print(f"rails.py: error: {e}", file=sys.stderr)
        return 1
    progress(f"scanned {count} nodes of {', '.join(args.prefix)}; highest {high_node}, lowest "
             f"{low_node}")
    print(f"highest node: {high_node}")
    print(f"lowest node: {low_node}")
    print(f"node_max_v = {high:.4f}")
    print(f"node_over_supply_mv = {1e3 * (high - level):.1f}")
    print(f"node_min_v = {low:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
