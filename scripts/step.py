#!/usr/bin/env python3
"""Code errors and full-scale settling of the step bench."""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wavefile  # noqa: E402

SAMPLE_AT = 0.9      # of a period after the retiming edge: where each NRZ word is read
HOLD_MIN = 4         # equal words that make a hold
WINDOW_LEAD = 0.25   # of a period: an RZ word's area window opens this far before its data phase
ENTER_SKIP = 0.25    # of a period: an enter_rz word's window opens this far into its data phase
PULSE_MIN = 10.0     # LSB_run: an RZ hold's pulses must be at least this tall
LEVEL_PERCENTILE = 5  # an RZ hold's zero and pulse levels, percentiles from either end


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


def holds(codes, modes=None):
    """(start, end) word indices of runs of HOLD_MIN or more equal codes of one mode; end is
    exclusive."""
    if modes is None:
        modes = ["nrz"] * len(codes)
    out, i = [], 0
    while i < len(codes):
        j = i
        while j < len(codes) and codes[j] == codes[i] and modes[j] == modes[i]:
            j += 1
        if j - i >= HOLD_MIN:
            out.append((i, j))
        i = j
    return out


def area(t, v, start, end):
    """Integral of the piecewise-linear record over [start, end], in V*s."""
    inside = (t > start) & (t < end)
    tt = np.concatenate([[start], t[inside], [end]])
    vv = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(end, t, v)]])
    return float(np.sum(np.diff(tt) * (vv[1:] + vv[:-1]) / 2))


def measure(t, vout, vclk, period, first_edge, codes, modes=None):
    """Figures of a step run; MODES (from the words file's header) marks the RZ words, and
    without it every word is NRZ."""
    if modes is None:
        modes = ["nrz"] * len(codes)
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

    # Scale by the NRZ holds
    hl = [h for h in holds(codes, modes) if modes[h[0]] == "nrz"]
    h63 = [h for h in hl if codes[h[0]] == 63]
    h0 = [h for h in hl if codes[h[0]] == 0]
    if not h63 or not h0:
        raise MeasureError("the words hold no run of 63 and no run of 0 to scale by")
    v63 = held(h63[0][1])
    v0 = held(h0[0][1])
    lsb = (v63 - v0) / 63.0
    if not lsb > 0:
        raise MeasureError(f"LSB_run = {lsb:.4e} V is not positive: output inverted or dead")

    # Read the NRZ words
    errors = 0
    for j, c in enumerate(codes):
        if modes[j] != "nrz":
            continue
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

    # Time the first NRZ 63 -> 0 into a hold and the first NRZ 0 -> 63 after it
    # Each step is timed over its hold's first HOLD_MIN words, so that NRZ words added to a
    # hold ahead of the RZ segment leave the figure as it was.
    falls = [(s, s + HOLD_MIN) for s, _ in h0 if s > 0 and codes[s - 1] == 63
             and modes[s - 1] == "nrz"]
    rises = [(s, s + HOLD_MIN) for s, _ in h63 if s > 0 and codes[s - 1] == 0
             and modes[s - 1] == "nrz" and falls and s > falls[0][0]]
    if not falls or not rises:
        raise MeasureError("the words hold no 63 -> 0 and no 0 -> 63 step into a hold")
    s_fall = settle(*falls[0])
    s_rise = settle(*rises[0])
    figures = {
        "code_errors": errors,
        "lsb_run_mv": lsb * 1e3,
        "settle_fall_ps": s_fall * 1e12,
        "settle_rise_ps": s_rise * 1e12,
        "settle_ps": max(s_fall, s_rise) * 1e12,
        # for plots: retiming edges, the two steps' (first, end) words and their final values
        "edges": edges,
        "fall": falls[0],
        "rise": rises[0],
        "final_fall": held(falls[0][1]),
        "final_rise": held(rises[0][1]),
    }
    if any(m != "nrz" for m in modes):
        figures.update(measure_rz(t, vout, period, edges, codes, modes, lsb))
    return figures


def measure_rz(t, vout, period, edges, codes, modes, lsb):
    """RZ figures: every RZ word's area against LSB_rz from the RZ holds of the same run."""
    hl = [h for h in holds(codes, modes) if modes[h[0]] == "rz"]
    h63 = [h for h in hl if codes[h[0]] == 63]
    h0 = [h for h in hl if codes[h[0]] == 0]
    if not h63 or not h0:
        raise MeasureError("the words mark RZ words but hold no RZ run of 63 and of 0 to scale by")

    # Measure the data-phase delay on the RZ holds
    # A hold's zero and pulse levels come from its output after its first word, so that the
    # word before the hold does not reach into them.
    delays = []
    for first, end in h63 + h0:
        rising = codes[first] == 63
        grid = np.linspace(edges[first + 1], edges[end], 200 * (end - first - 1))
        values = np.interp(grid, t, vout)
        low, high = np.percentile(values, [LEVEL_PERCENTILE, 100 - LEVEL_PERCENTILE])
        if high - low < PULSE_MIN * lsb:
            raise MeasureError(f"RZ hold at words {first}..{end - 1} has no pulses "
                               f"({(high - low) / lsb:.2f} LSB_run tall): the record is not RZ")
        middle = (low + high) / 2
        for j in range(first, end):
            m = (t >= edges[j]) & (t <= edges[j + 1])
            d = (vout[m] - middle) if rising else (middle - vout[m])
            up = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
            if len(up) == 0:
                raise MeasureError(f"RZ word {j} never leaves zero: the record is not RZ")
            k = up[0]
            tt = t[m]
            crossing = tt[k] - d[k] * (tt[k + 1] - tt[k]) / (d[k + 1] - d[k])
            delays.append(crossing - edges[j])
    delay = float(np.mean(delays))

    # Integrate each RZ word from a quarter period before its data phase to the middle of its
    # zero phase; an enter_rz word from a quarter period into its data phase
    def word_area(j, lead=WINDOW_LEAD):
        start = edges[j] + delay - lead * period
        end = edges[j] + delay + (1 - WINDOW_LEAD) * period
        if end > t[-1]:
            raise MeasureError(f"record ends at {t[-1]:.4e} s, inside RZ word {j}'s window")
        return area(t, vout, start, end)

    def mean_area(hold_list, lead=WINDOW_LEAD):
        return float(np.mean([word_area(j, lead) for first, end in hold_list
                              for j in range(first + 1, end)]))

    a0, a63 = mean_area(h0), mean_area(h63)
    lsb_rz = (a63 - a0) / 63.0
    if not lsb_rz > 0:
        raise MeasureError(f"LSB_rz = {lsb_rz:.4e} V*s is not positive: output inverted or dead")
    errors = 0
    for j, c in enumerate(codes):
        if modes[j] == "rz" and abs((word_area(j) - a0) / lsb_rz - c) > 0.5:
            errors += 1
    figures = {"rz_code_errors": errors, "rz_lsb_area_fvs": lsb_rz * 1e15,
               "rz_delay_ps": delay * 1e12}

    # Read the enter_rz words apart
    # An enter word begins as an NRZ word, so its window opens clear of the word before it, and
    # the RZ holds are read over the same window for its scale.
    enter = [j for j, m in enumerate(modes) if m == "enter_rz"]
    if enter:
        lead = -ENTER_SKIP
        b0, b63 = mean_area(h0, lead), mean_area(h63, lead)
        lsb_late = (b63 - b0) / 63.0
        if not lsb_late > 0:
            raise MeasureError("the RZ holds' late windows give no positive scale")
        misses = [(word_area(j, lead) - b0) / lsb_late - codes[j] for j in enter]
        figures["rz_enter_word_error_lsb"] = max(misses, key=abs)
    return figures


def main(argv=None):
    ap = argparse.ArgumentParser(description="code errors and settling of the step bench")
    ap.add_argument("wave")
    ap.add_argument("words")
    args = ap.parse_args(argv)
    try:
        meta, codes = wavefile.read_words(args.words)
        modes = meta["modes"]
        rz_words = sum(m != "nrz" for m in modes)
        progress(f"read {len(codes)} expected codes from {args.words}, {rz_words} of them RZ")

        t, vout, vclk = read_wave(args.wave)
        progress(f"read {len(t)} points to {t[-1] * 1e9:.1f} ns from {args.wave}")

        r = measure(t, vout, vclk, meta["period"], meta["first_edge"], codes, modes)
        progress("read every NRZ word and timed both full-scale steps")
        if rz_words:
            progress(f"read every RZ word's area, {r['rz_delay_ps']:.1f} ps after its retiming edge")
    except (MeasureError, wavefile.WaveError) as e:
        print(f"step.py: error: {e}", file=sys.stderr)
        return 1
    print(f"code_errors = {r['code_errors']}")
    print(f"lsb_run_mv = {r['lsb_run_mv']:.4f}")
    print(f"settle_fall_ps = {r['settle_fall_ps']:.1f}")
    print(f"settle_rise_ps = {r['settle_rise_ps']:.1f}")
    print(f"settle_ps = {r['settle_ps']:.1f}")
    if rz_words:
        print(f"rz_code_errors = {r['rz_code_errors']}")
        print(f"rz_lsb_area_fvs = {r['rz_lsb_area_fvs']:.2f}")
        print(f"rz_delay_ps = {r['rz_delay_ps']:.1f}")
        if "rz_enter_word_error_lsb" in r:
            print(f"rz_enter_word_error_lsb = {r['rz_enter_word_error_lsb']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
