#!/usr/bin/env python3
"""Code errors and full-scale settling of the step bench."""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wavefile  # noqa: E402

SAMPLE_AT = 0.9      # of a period after the retiming edge: where each word is read
HOLD_MIN = 4         # equal words that make a hold


class MeasureError(Exception):
    pass


def progress(message):
    print(f"step.py: {message}", file=sys.stderr)


def read_wave(path):
    """(time, vout, vclk) arrays from the step bench's three-column wrdata file."""
    try:
        a = wavefile.read_wrdata(path, ("time", "vout", "vclk"), 4)
    except wavefile.WaveError as e:
        raise MeasureError(str(e))
    return a[:, 0], a[:, 1], a[:, 2]


def rising_crossings(t, v):
    """Times where v crosses 0 going up, by linear interpolation."""
    i = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def holds(codes):
    """(start, end) word indices of runs of HOLD_MIN or more equal codes; end is exclusive."""
    out, i = [], 0
    while i < len(codes):
        j = i
        while j < len(codes) and codes[j] == codes[i]:
            j += 1
        if j - i >= HOLD_MIN:
            out.append((i, j))
        i = j
    return out


def measure(t, vout, vclk, period, first_edge, codes):
    crossings = rising_crossings(t, vclk)
    if len(crossings) == 0:
        raise MeasureError("no rising crossing of the pin clock")
    n = len(codes) + 1
    nominal = first_edge + period * np.arange(n)
    idx = np.searchsorted(crossings, nominal)
    edges = np.empty(n)
    for k, (nom, i) in enumerate(zip(nominal, idx)):
        cand = [crossings[j] for j in (i - 1, i) if 0 <= j < len(crossings)]
        best = min(cand, key=lambda c: abs(c - nom))
        if abs(best - nom) > 0.25 * period:
            raise MeasureError(f"no pin clock edge near {nom:.4e} s (word {k})")
        edges[k] = best
    if edges[-1] > t[-1]:
        raise MeasureError(f"record ends at {t[-1]:.4e} s, before the last word's end {edges[-1]:.4e} s")

    def held(k):                      # value held at the end of word k-1, before edge k
        m = (t >= edges[k] - 0.25 * period) & (t <= edges[k])
        if m.sum() < 2:
            raise MeasureError(f"too few points before edge {k}")
        return float(np.mean(vout[m]))

    hl = holds(codes)
    h63 = [h for h in hl if codes[h[0]] == 63]
    h0 = [h for h in hl if codes[h[0]] == 0]
    if not h63 or not h0:
        raise MeasureError("the words hold no run of 63 and no run of 0 to scale by")
    v63 = held(h63[0][1])
    v0 = held(h0[0][1])
    lsb = (v63 - v0) / 63.0
    if not lsb > 0:
        raise MeasureError(f"LSB_run = {lsb:.4e} V is not positive: output inverted or dead")

    errors = 0
    for j, c in enumerate(codes):
        ts = edges[j] + SAMPLE_AT * period
        v = float(np.interp(ts, t, vout))
        if int(round((v - v0) / lsb)) != c:
            errors += 1

    def settle(start, end):
        final = held(end)
        m = (t >= edges[start]) & (t <= edges[end])
        tt, vv = t[m], vout[m]
        out = np.nonzero(np.abs(vv - final) > 0.5 * lsb)[0]
        if len(out) == 0:
            return 0.0
        k = out[-1]
        if k + 1 >= len(tt):
            raise MeasureError(f"word {start} never settles inside its hold")
        # interpolate the entry into the band between point k (outside) and k+1 (inside)
        band = final + math.copysign(0.5 * lsb, vv[k] - final)
        frac = (vv[k] - band) / (vv[k] - vv[k + 1])
        return float(tt[k] + frac * (tt[k + 1] - tt[k]) - edges[start])

    falls = [h for h in h0 if h[0] > 0 and codes[h[0] - 1] == 63]
    rises = [h for h in h63 if h[0] > 0 and codes[h[0] - 1] == 0]
    if not falls or not rises:
        raise MeasureError("the words hold no 63 -> 0 and no 0 -> 63 step into a hold")
    s_fall = settle(falls[0][0], falls[0][1])
    s_rise = settle(rises[-1][0], rises[-1][1])
    return {
        "code_errors": errors,
        "lsb_run_mv": lsb * 1e3,
        "settle_fall_ps": s_fall * 1e12,
        "settle_rise_ps": s_rise * 1e12,
        "settle_ps": max(s_fall, s_rise) * 1e12,
        # for plots: retiming edges, the two steps' (first, end) words and their final values
        "edges": edges,
        "fall": falls[0],
        "rise": rises[-1],
        "final_fall": held(falls[0][1]),
        "final_rise": held(rises[-1][1]),
    }


def main(argv=None):
    ap = argparse.ArgumentParser(description="code errors and settling of the step bench")
    ap.add_argument("wave")
    ap.add_argument("words")
    args = ap.parse_args(argv)
    try:
        meta, codes = wavefile.read_words(args.words)
        progress(f"read {len(codes)} expected codes from {args.words}")

        t, vout, vclk = read_wave(args.wave)
        progress(f"read {len(t)} points to {t[-1] * 1e9:.1f} ns from {args.wave}")

        r = measure(t, vout, vclk, meta["period"], meta["first_edge"], codes)
        progress("read every word and timed both full-scale steps")
    except (MeasureError, wavefile.WaveError) as e:
        print(f"step.py: error: {e}", file=sys.stderr)
        return 1
    print(f"code_errors = {r['code_errors']}")
    print(f"lsb_run_mv = {r['lsb_run_mv']:.4f}")
    print(f"settle_fall_ps = {r['settle_fall_ps']:.1f}")
    print(f"settle_rise_ps = {r['settle_rise_ps']:.1f}")
    print(f"settle_ps = {r['settle_ps']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
