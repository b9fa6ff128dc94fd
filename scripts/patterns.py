#!/usr/bin/env python3
"""Word patterns and stimuli of the whole-circuit benches."""
import argparse
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# bench timing, in seconds
# The first counted pair is captured after pin edge 8 and its word A is retimed at edge 10.
EDGE_RISE = 50e-12        # clock and data edges, 0-100 %
DATA_EDGE = 100e-12       # data edges of the baseband register driving da/db
RST_RISE_T = 2.2          # rst_n rises at this many periods
FIRST_CAPTURE_EDGE = 8    # the pin edge whose clk_div rise captures the first counted pair
LEAD_IN = 16              # tone: words played before the 128-word record
# largest time step of each bench's .tran: the edges set the step wherever anything moves
TMAX = {"tone": 20e-12, "tone_fast": 20e-12, "tone_rz": 20e-12, "step": 10e-12,
        "switching": 5e-12, "lanefit": 20e-12}

# the model bench's pseudo-random record (lane delays fitted on it, never on the tone)
LANEFIT_SEED = 20261222   # seed of the 31-bit LCG that draws its codes

# rz synchroniser
# rz is taken into the clock domain by two flip-flops on the retiming clock. A bench changes the
# rz pin midway before retiming edge j, at first_edge + (j - RZ_PIN_LEAD) periods, and the words
# then change mode at fixed distances from word j.
RZ_PIN_LEAD = 0.5         # periods before retiming edge j at which the rz pin changes
ENTER_AFTER_RISE = 1      # after a rise, word j + 1 is the enter_rz word and j + 2 on are rz
LAST_AFTER_FALL = 0       # after a fall, word j is the last rz word and j + 1 is NRZ

# the step's RZ segment
STEP_NRZ_WORDS = 76       # the NRZ words ahead of it, which benches/step.sp's windows rely on
STEP_RZ_RISE = 77         # retiming edges j of the rz pin's rise and fall
STEP_RZ_FALL = 100
STEP_RZ_RAMP = [0, 15, 16, 23, 31, 32, 40, 47, 48, 63]    # over the carries 15/16, 31/32, 47/48

# the switching bench's RZ segment: rz rises at this retiming edge and stays high
SWITCHING_RZ_RISE = 44
# every lane at 1 and at 0 on a word A and on a word B, each after a 1 and after a 0
SWITCHING_RZ_WORDS = [63, 0, 0, 63, 63, 63, 0, 0] * 2


def tone_record(n=128, cycles=31):
    """code[n] = floor(31.5 + 31.5 sin(2 pi 31 n / 128) + 0.5), n = 0..127."""
    return [int(math.floor(31.5 + 31.5 * math.sin(2 * math.pi * cycles * i / n) + 0.5))
            for i in range(n)]


def step_words():
    """Reset, ramp 0..63, then 63 -> 0 -> 63 with 4-word (4 ns) holds (NRZ). Then the RZ segment:
    63 while rz rises, the enter_rz word, RZ holds of 63, 0 and 63, the short RZ ramp, and NRZ
    holds of 0 and 63 after rz falls."""
    nrz = list(range(64)) + [63] * 4 + [0] * 4 + [63] * 4
    entering = [63] * (STEP_RZ_RISE + ENTER_AFTER_RISE + 1 - STEP_NRZ_WORDS)
    rz = [63] * 4 + [0] * 4 + [63] * 4 + STEP_RZ_RAMP
    return nrz + entering + rz + [0] * 4 + [63] * 4


def switching_words():
    """Each lane alone (t0, t1, t2, b3, b2, b1, b0) steps up and down twice from its base code,
    once on a word A and once on a word B each way (NRZ). Then rz rises: a word of 0, the
    enter_rz word, and the RZ words."""
    words = [0, 0]
    for base, step in ((0, 16), (16, 16), (32, 16), (0, 8), (0, 4), (0, 2), (0, 1)):
        words += [base, base + step, base, base, base + step, base]
    words += [0] * (SWITCHING_RZ_RISE + ENTER_AFTER_RISE + 1 - len(words))
    return words + SWITCHING_RZ_WORDS


def lanefit_record(n=128, seed=LANEFIT_SEED):
    """N codes 0..63 from the LCG x <- (1103515245 x + 12345) mod 2^31, each code the bits 16..21
    of x: every lane rises and falls many times, in every mix with the others."""
    x, rec = seed % 2**31, []
    for _ in range(n):
        x = (1103515245 * x + 12345) % 2**31
        rec.append((x >> 16) & 63)
    return rec


def cyclic(rec):
    """A record played cyclically: a lead-in of its last words, the record, the latency."""
    return [rec[(i - LEAD_IN) % len(rec)] for i in range(LEAD_IN + len(rec) + 4)]


def lanefit_words():
    return cyclic(lanefit_record())


def tone_words():
    """The record played cyclically: a lead-in of its last words, the record, the latency."""
    return cyclic(tone_record())


BENCHES = {
    # name: (period, words, words after the first counted one at which the run stops,
    #        rz pin: "low", "high" from t = 0, or the retiming edges j of its rise and fall, a
    #        fall of None holding it high to the end)
    "step": (1e-9, step_words, None, (STEP_RZ_RISE, STEP_RZ_FALL)),
    "switching": (1e-9, switching_words, None, (SWITCHING_RZ_RISE, None)),
    "tone": (1e-9, tone_words, LEAD_IN + 128, "low"),
    "tone_fast": (0.8e-9, tone_words, LEAD_IN + 128, "low"),
    "tone_rz": (1e-9, tone_words, LEAD_IN + 128, "high"),
    "lanefit": (1e-9, lanefit_words, LEAD_IN + 128, "low"),
}


def edge(n, period):
    """Time of the pin clock's n-th rising crossing."""
    return (n + 0.5) * period


def timing(name):
    period, gen, stop_word, _ = BENCHES[name]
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


def rz_edges(name):
    """Times at which a switched rz pin starts to rise and to fall (None: it stays high)."""
    period, _, first_edge, _, _ = timing(name)
    rise, fall = BENCHES[name][3]
    return (first_edge + (rise - RZ_PIN_LEAD) * period,
            None if fall is None else first_edge + (fall - RZ_PIN_LEAD) * period)


def word_modes(name):
    """The mode of every word of the bench: 'nrz', 'enter_rz' or 'rz'."""
    _, words, _, _, _ = timing(name)
    rz = BENCHES[name][3]
    if rz == "low":
        return ["nrz"] * len(words)
    if rz == "high":
        return ["rz"] * len(words)
    enter = rz[0] + ENTER_AFTER_RISE
    last = len(words) if rz[1] is None else rz[1] + LAST_AFTER_FALL
    return ["enter_rz" if j == enter else "rz" if enter < j <= last else "nrz"
            for j in range(len(words))]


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


def words_line(code, mode):
    return str(code) if mode == "nrz" else f"{code} {mode}"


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
    rz = BENCHES[name][3]
    if rz == "low":
        lines.append("* rz held low: every word NRZ")
        lines.append("Vrz nrz 0 0")
    elif rz == "high":
        lines.append("* rz held high from t = 0: every word RZ")
        lines.append("Vrz nrz 0 {vdd}")
    elif rz[1] is None:
        rise, _ = rz_edges(name)
        lines.append(f"* rz rises at {rise * 1e9:g} ns (word {rz[0] + ENTER_AFTER_RISE} enters RZ) "
                     "and stays high")
        lines.append(f"Vrz nrz 0 PWL(0 0 {rise:.4e} 0 {rise + DATA_EDGE:.4e} {{vdd}})")
    else:
        rise, fall = rz_edges(name)
        lines.append(f"* rz rises at {rise * 1e9:g} ns (word {rz[0] + ENTER_AFTER_RISE} enters RZ) "
                     f"and falls at {fall * 1e9:g} ns (word {rz[1] + LAST_AFTER_FALL} is the last "
                     "RZ word)")
        lines.append(f"Vrz nrz 0 PWL(0 0 {rise:.4e} 0 {rise + DATA_EDGE:.4e} {{vdd}} "
                     f"{fall:.4e} {{vdd}} {fall + DATA_EDGE:.4e} 0)")
    lines.append("Rrz nrz rz 50")
    lines.append(f".tran 1e-12 {t_stop:.4e} 0 {TMAX[name]:.0e}")
    inc = "\n".join(lines) + "\n"
    txt = "\n".join([
        f"# benches/{name}_words.txt: generated by scripts/patterns.py ({name}); do not edit.",
        f"# period {period:.6e}",
        f"# first_edge {first_edge:.6e}",
        f"# t_stop {t_stop:.6e}",
        "# one expected output code per word period, from the first counted word on,",
        "# then its mode where it is not NRZ",
    ] + [words_line(w, m) for w, m in zip(words, word_modes(name))]) + "\n"
    return inc, txt


def progress(message):
    print(f"patterns.py: {message}", file=sys.stderr)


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
                progress(f"checking {os.path.relpath(path, ROOT)}")
                try:
                    with open(path) as f:
                        if f.read() != text:
                            stale.append(path)
                except OSError:
                    stale.append(path)
            else:
                with open(path, "w") as f:
                    f.write(text)
                progress(f"wrote {os.path.relpath(path, ROOT)}")
    if stale:
        print("patterns.py: error: stale or missing: " + ", ".join(stale), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
