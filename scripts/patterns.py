#!/usr/bin/env python3
"""Word patterns of the whole-circuit benches, and the PWL sources that play them.

dac_top takes two 6-bit offset-binary words per clk_div cycle: da plays first, db second. A word
pair is captured by the logic on a clk_div rise, which follows an even pin clock edge E_m; word A
is retimed at E_(m+2) and word B at E_(m+3) (architecture section 3). The bench changes its data
half a word period after the pin edge before that capture edge, so the words are valid from about
0.3 ns after clk_div rises and hold until the next rise: inside the logic's input budget (valid
1.0 ns after the clk_div rise, may change from 0 ns after it).

For each bench this writes two files, both generated (edit this script, not them):
  benches/<bench>_words.inc  the bench's clock, reset and data sources, and its .tran line
  benches/<bench>_words.txt  the timing and the output codes expected from the first counted word

    python3 scripts/patterns.py            rewrite every bench's files
    python3 scripts/patterns.py --check    exit 1 if a committed file differs from what it writes
"""
import argparse
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Bench timing, in seconds. period: one output word. The pin clock's rising crossing (clkp - clkn)
# is E_n = (n + 0.5) period. clk_div rises after the even-numbered edges of this list (the reset
# synchroniser and the divider start it so when rst_n rises at RST_RISE_T); the logic leaves
# reset two clk_div rises later. The first counted pair is captured after edge 8 and its word A
# is retimed at edge 10 (step bench, tt: the ramp's code k reads at edge 10 + k).
EDGE_RISE = 50e-12        # clock and data edges, 0-100 %
DATA_EDGE = 100e-12       # data edges of the baseband register driving da/db
RST_RISE_T = 2.2          # rst_n rises at this many periods
FIRST_CAPTURE_EDGE = 8    # the pin edge whose clk_div rise captures the first counted pair
LEAD_IN = 16              # tone: words played before the 128-word record
# Largest time step of each bench's .tran. The edges set the step wherever anything moves
# (ngspice's truncation-error control); the cap only fills the flat stretches. Single runs at tt,
# KLU and these caps against the earlier 5 ps caps: the tone reads sfdr_db 45.977 in 201 s (46.03
# in 582 s, without KLU), the 1.25 GS/s tone 45.992 (46.02); the step reads settle_ps 323.3 in
# 137 s (323.5 in 314 s, with KLU).
TMAX = {"tone": 20e-12, "tone_fast": 20e-12, "step": 10e-12, "switching": 5e-12}


def tone_record(n=128, cycles=31):
    """code[n] = floor(31.5 + 31.5 sin(2 pi 31 n / 128) + 0.5), n = 0..127 (section 5)."""
    return [int(math.floor(31.5 + 31.5 * math.sin(2 * math.pi * cycles * i / n) + 0.5))
            for i in range(n)]


def step_words():
    """Reset, ramp 0..63, then 63 -> 0 -> 63 with 4-word (4 ns) holds."""
    return list(range(64)) + [63] * 4 + [0] * 4 + [63] * 4


def switching_words():
    """Each lane alone (t0, t1, t2, b3, b2, b1, b0) steps up and down twice from its base code,
    once on a word A and once on a word B each way."""
    words = [0, 0]
    for base, step in ((0, 16), (16, 16), (32, 16), (0, 8), (0, 4), (0, 2), (0, 1)):
        words += [base, base + step, base, base, base + step, base]
    return words


def tone_words():
    """The record played cyclically: a lead-in of its last words, the record, the latency."""
    rec = tone_record()
    words = [rec[(i - LEAD_IN) % len(rec)] for i in range(LEAD_IN + len(rec) + 4)]
    return words


BENCHES = {
    # name: (period, words, words after the first counted one at which the run stops)
    "step": (1e-9, step_words, None),
    "switching": (1e-9, switching_words, None),
    "tone": (1e-9, tone_words, LEAD_IN + 128),
    "tone_fast": (0.8e-9, tone_words, LEAD_IN + 128),
}


def edge(n, period):
    """Time of the pin clock's n-th rising crossing."""
    return (n + 0.5) * period


def timing(name):
    period, gen, stop_word = BENCHES[name]
    words = gen()
    if len(words) % 2:
        words = words + [words[-1]]
    first_edge = edge(FIRST_CAPTURE_EDGE + 2, period)      # word A of the first pair
    t_data0 = edge(FIRST_CAPTURE_EDGE - 2, period) + 0.5 * period
    if stop_word is None:                                  # step: one word period after the last
        t_stop = first_edge + len(words) * period + 0.3 * period
    else:                                                  # tone: the window ends mid-slot
        t_stop = first_edge + stop_word * period + 0.5 * period
    return period, words, first_edge, t_data0, t_stop


def bits(code):
    return [(code >> b) & 1 for b in range(6)]


def pwl(levels, t0, step, rise, vname):
    """PWL points for a bit sequence: level i holds from t0 + i*step; 0 before t0."""
    pts = ["0 0"]
    cur = 0
    for i, lv in enumerate(levels):
        if lv == cur:
            continue
        t = t0 + i * step
        pts.append(f"{t:.4e} {'{vdd}' if cur else 0}")
        pts.append(f"{t + rise:.4e} {'{vdd}' if lv else 0}")
        cur = lv
    return f"PWL({' '.join(pts)})"


def render(name):
    period, words, first_edge, t_data0, t_stop = timing(name)
    da = words[0::2]
    db = words[1::2]
    lines = [
        f"* benches/{name}_words.inc: generated by scripts/patterns.py ({name}); do not edit.",
        f"* Word period {period * 1e9:g} ns; {len(words)} words in {len(da)} pairs; the first pair",
        f"* changes at {t_data0 * 1e9:g} ns and is captured on the clk_div rise after pin edge "
        f"{FIRST_CAPTURE_EDGE};",
        f"* its first word is retimed at {first_edge * 1e9:g} ns. Sources: 50 ohm each, real edges.",
        "* Pin clock: full swing, 50 ps edges, 50 ohm a side; rising crossing at (n + 0.5) periods.",
        f"Vclkp nclkp 0 PULSE(0 {{vdd}} {period / 2 - EDGE_RISE / 2:.4e} {EDGE_RISE:.4e} "
        f"{EDGE_RISE:.4e} {period / 2 - EDGE_RISE:.4e} {period:.4e})",
        f"Vclkn nclkn 0 PULSE({{vdd}} 0 {period / 2 - EDGE_RISE / 2:.4e} {EDGE_RISE:.4e} "
        f"{EDGE_RISE:.4e} {period / 2 - EDGE_RISE:.4e} {period:.4e})",
        "Rclkp nclkp clkp 50",
        "Rclkn nclkn clkn 50",
        f"* rst_n rises at {RST_RISE_T:g} periods",
        f"Vrst nrst 0 PWL(0 0 {RST_RISE_T * period:.4e} 0 "
        f"{RST_RISE_T * period + DATA_EDGE:.4e} {{vdd}})",
        "Rrst nrst rst_n 50",
    ]
    for bus, seq in (("da", da), ("db", db)):
        for b in range(6):
            lv = [bits(w)[b] for w in seq]
            lines.append(f"V{bus}{b} n{bus}{b} 0 {pwl(lv, t_data0, 2 * period, DATA_EDGE, bus)}")
            lines.append(f"R{bus}{b} n{bus}{b} {bus}{b} 50")
    lines.append(f".tran 1e-12 {t_stop:.4e} 0 {TMAX[name]:.0e}")
    inc = "\n".join(lines) + "\n"
    txt = "\n".join([
        f"# benches/{name}_words.txt: generated by scripts/patterns.py ({name}); do not edit.",
        f"# period {period:.6e}",
        f"# first_edge {first_edge:.6e}",
        f"# t_stop {t_stop:.6e}",
        "# one expected output code per word period, from the first counted word on",
    ] + [str(w) for w in words]) + "\n"
    return inc, txt


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true", help="compare with the committed files")
    args = ap.parse_args(argv)
    stale = []
    for name in BENCHES:
        inc, txt = render(name)
        for ext, text in (("inc", inc), ("txt", txt)):
            path = os.path.join(ROOT, "benches", f"{name}_words.{ext}")
            if args.check:
                try:
                    with open(path) as f:
                        if f.read() != text:
                            stale.append(path)
                except OSError:
                    stale.append(path)
            else:
                with open(path, "w") as f:
                    f.write(text)
    if stale:
        print("patterns: stale or missing: " + ", ".join(stale), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
