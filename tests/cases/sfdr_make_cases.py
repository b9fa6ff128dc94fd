#!/usr/bin/env python3
"""Held tone records for tests/test_sfdr.py."""
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
T = 1e-9
LSB = 3.175e-3     # I_u x R_L: 63.49 uA x 50 ohm
LEAD = 16


def code(n):
    return math.floor(31.5 + 31.5 * math.sin(2 * math.pi * 31 * n / 128) + 0.5)


def held_lines(words, period=T, edge=1e-3):
    """Zero-order hold: each word flat over its period, with an edge of EDGE periods at its end."""
    out = []
    for n, w in enumerate(words):
        v = (2 * w - 63) * LSB
        out.append((n * period, v))
        out.append(((n + 1 - edge) * period, v))
    out.append((len(words) * period, (2 * words[-1] - 63) * LSB))
    return [f"{t:.9e} {v:.9e}" for t, v in out]


def write(name, lines):
    with open(os.path.join(HERE, name), "w") as fh:
        fh.write("\n".join(lines) + "\n")
    print(f"sfdr_make_cases.py: wrote {name}", file=sys.stderr)


def main():
    words = [code((n - LEAD) % 128) for n in range(LEAD + 128)]
    lines = held_lines(words)
    write("sfdr_quantised.dat", lines)
    write("sfdr_truncated.dat", held_lines(words[:100]))
    bad = list(lines)
    bad[101] = bad[101].split()[0] + " 1.2e-02x"
    write("sfdr_garbled.dat", bad)
    bad = list(lines)
    bad[151] = bad[151].split()[0] + " nan"
    write("sfdr_nan.dat", bad)
    bad = list(lines)
    bad[200], bad[201] = bad[201], bad[200]
    write("sfdr_backwards.dat", bad)


if __name__ == "__main__":
    main()
