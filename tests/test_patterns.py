"""Tests of scripts/patterns.py"""
import math
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import patterns  # noqa: E402


def test_committed_stimuli_are_current():
    p = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "patterns.py"), "--check"],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr


def test_tone_record_values():
    rec = patterns.tone_record()
    assert len(rec) == 128 and min(rec) == 0 and max(rec) == 63
    assert rec[0] == 32                               # floor(31.5 + 0 + 0.5)
    assert rec[1] == math.floor(31.5 + 31.5 * math.sin(2 * math.pi * 31 / 128) + 0.5) == 63
    # 31 cycles in 128 words: the record's sign changes 62 times around the circle
    s = [r - 31.5 for r in rec]
    assert sum(1 for i in range(128) if s[i] * s[(i + 1) % 128] < 0) == 62


def test_tone_is_cyclic_over_the_last_128_words():
    period, words, first_edge, t_data0, t_stop = patterns.timing("tone")
    rec = patterns.tone_record()
    stop = patterns.LEAD_IN + 128
    # the window holds words stop-128 .. stop (half a slot at each end): all from the record
    for j in range(stop - 128, stop + 1):
        assert words[j] == rec[(j - patterns.LEAD_IN) % 128]
    assert abs(t_stop - (first_edge + stop * period + 0.5 * period)) < 1e-15


def test_lanefit_record_follows_its_generator():
    # x1 = (1103515245 x0 + 12345) mod 2^31 from x0 = 20261222 is 556000423; bits 16..21 are 35
    assert (1103515245 * 20261222 + 12345) % 2**31 == 556000423
    assert (556000423 >> 16) & 63 == 35
    rec = patterns.lanefit_record()
    assert len(rec) == 128 and rec[:3] == [35, 29, 15]
    assert all(0 <= c <= 63 for c in rec)


def test_lanefit_moves_every_lane_both_ways_and_is_cyclic():
    rec = patterns.lanefit_record()
    lanes = [[(c >> 4 & 1) | (c >> 5 & 1), c >> 5 & 1, (c >> 5 & 1) & (c >> 4 & 1),
              c >> 3 & 1, c >> 2 & 1, c >> 1 & 1, c & 1] for c in rec]
    for k in range(7):
        rises = sum(1 for i in range(128) if lanes[i - 1][k] == 0 and lanes[i][k] == 1)
        falls = sum(1 for i in range(128) if lanes[i - 1][k] == 1 and lanes[i][k] == 0)
        assert rises >= 20 and falls >= 20, k
    _, words, _, _, _ = patterns.timing("lanefit")
    for j in range(patterns.LEAD_IN - 1, patterns.LEAD_IN + 129):
        assert words[j] == rec[(j - patterns.LEAD_IN) % 128]
    assert patterns.word_modes("lanefit") == ["nrz"] * len(words)


def test_step_words():
    w = patterns.step_words()
    assert w[:64] == list(range(64))
    assert w[64:76] == [63] * 4 + [0] * 4 + [63] * 4
    assert w[76:79] == [63] * 3
    assert w[79:91] == [63] * 4 + [0] * 4 + [63] * 4
    assert w[91:101] == patterns.STEP_RZ_RAMP
    assert w[101:] == [0] * 4 + [63] * 4


def test_step_modes_follow_the_synchroniser():
    """rz rises midway before edge 77 and falls midway before edge 100: word 78 enters RZ,
    words 79..100 are RZ, and word 101 is NRZ again."""
    period, words, first_edge, _, t_stop = patterns.timing("step")
    modes = patterns.word_modes("step")
    assert modes[:78] == ["nrz"] * 78
    assert modes[78] == "enter_rz"
    assert modes[79:101] == ["rz"] * 22
    assert modes[101:] == ["nrz"] * (len(words) - 101)
    rise, fall = patterns.rz_edges("step")
    assert rise == pytest.approx(first_edge + 76.5 * period, abs=1e-15) == pytest.approx(87e-9)
    assert fall == pytest.approx(first_edge + 99.5 * period, abs=1e-15) == pytest.approx(110e-9)
    assert len(words) == 110 and t_stop == pytest.approx(120.8e-9, abs=1e-15)
    # the RZ words: holds of 63, 0 and 63, then a ramp over the major carries
    rz = [words[j] for j in range(len(words)) if modes[j] == "rz"]
    assert rz[:12] == [63] * 4 + [0] * 4 + [63] * 4
    ramp = rz[12:]
    assert ramp[0] == 0 and ramp[-1] == 63 and ramp == sorted(ramp)
    for low, high in ((15, 16), (31, 32), (47, 48)):
        assert ramp[ramp.index(low) + 1] == high


def _rz_source(inc):
    lines = inc.splitlines()
    source = [l for l in lines if l.startswith("Vrz ")]
    assert len(source) == 1 and "Rrz nrz rz 50" in lines
    return source[0]


@pytest.mark.parametrize("name, level", [("tone", "0"), ("tone_fast", "0"), ("lanefit", "0"),
                                         ("tone_rz", "{vdd}")])
def test_rz_pin_held(name, level):
    inc, txt = patterns.render(name)
    assert _rz_source(inc) == f"Vrz nrz 0 {level}"
    mode = "rz" if level != "0" else "nrz"
    assert patterns.word_modes(name) == [mode] * len(patterns.timing(name)[1])
    codes = [l for l in txt.splitlines() if not l.startswith("#")]
    assert all(l.endswith(" rz") for l in codes) if mode == "rz" else all(" " not in l for l in codes)


def test_step_rz_pin_edges():
    inc, txt = patterns.render("step")
    got = _rz_source(inc).split("PWL(")[1].rstrip(")").split()
    times, levels = [float(x) for x in got[0::2]], got[1::2]
    assert levels == ["0", "0", "{vdd}", "{vdd}", "0"]
    assert times == pytest.approx([0, 87e-9, 87.1e-9, 110e-9, 110.1e-9], abs=1e-13)
    lines = [l for l in txt.splitlines() if not l.startswith("#")]
    assert lines[77:80] == ["63", "63 enter_rz", "63 rz"]
    assert lines[100:102] == ["63 rz", "0"]


def test_switching_rz_words_follow_its_nrz_words():
    inc, txt = patterns.render("switching")
    got = _rz_source(inc).split("PWL(")[1].rstrip(")").split()
    times, levels = [float(x) for x in got[0::2]], got[1::2]
    assert levels == ["0", "0", "{vdd}"]
    assert times == pytest.approx([0, 54e-9, 54.1e-9], abs=1e-13)
    _, words, _, _, _ = patterns.timing("switching")
    modes = patterns.word_modes("switching")
    assert modes[:45] == ["nrz"] * 45 and modes[45] == "enter_rz"
    assert modes[46:] == ["rz"] * 16 and words[46:] == patterns.SWITCHING_RZ_WORDS
    # every lane at each bit on a word A and a word B, after each bit
    seen = {(words[n], n % 2, words[n - 1]) for n in range(46, len(words))}
    assert seen == {(c, slot, before) for c in (0, 63) for slot in (0, 1) for before in (0, 63)}


def test_tone_rz_plays_the_tone():
    assert patterns.timing("tone_rz") == patterns.timing("tone")


def _bit_at(inc, bus, bit, t):
    line = next(l for l in inc.splitlines() if l.startswith(f"V{bus}{bit} "))
    pts = re.findall(r"([0-9.e+-]+) (\{vdd\}|0)", line.split("PWL(")[1])
    level = 0
    for tt, v in pts:
        if float(tt) <= t:
            level = 1 if v == "{vdd}" else 0
    return level


def test_pwl_plays_the_words_at_their_times():
    inc, _ = patterns.render("step")
    period, words, first_edge, t_data0, _ = patterns.timing("step")
    for k in (0, 5, 31, 37):
        t = t_data0 + 2 * k * period + period       # mid-pair, edges long done
        for bus, w in (("da", words[2 * k]), ("db", words[2 * k + 1])):
            got = sum(_bit_at(inc, bus, b, t) << b for b in range(6))
            assert got == w, (k, bus, got, w)
    # before the first pair every bit is 0 (code 0, as in reset)
    assert all(_bit_at(inc, "da", b, t_data0 - 1e-12) == 0 for b in range(6))


def test_step_deck_windows_follow_the_stimuli():
    """benches/step.sp measures the common node over the two full-scale NRZ steps at fixed
    times: they must be the retiming edges of the first word of the 0 hold and of the 63 hold
    after it."""
    period, words, first_edge, _, _ = patterns.timing("step")
    fall = next(j for j in range(1, len(words)) if words[j] == 0 and words[j - 1] == 63)
    rise = next(j for j in range(fall, len(words)) if words[j] == 63 and words[j - 1] == 0)
    assert (fall, rise) == (68, 72)
    deck = open(os.path.join(ROOT, "benches", "step.sp")).read()
    line = next(l for l in deck.splitlines() if l.strip().startswith("foreach w "))
    got = [float(x) for x in line.split()[2:]]
    assert got == pytest.approx([first_edge + fall * period, first_edge + rise * period], abs=1e-13)
