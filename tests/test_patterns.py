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


def test_step_words():
    w = patterns.step_words()
    assert w[:64] == list(range(64))
    assert w[64:] == [63] * 4 + [0] * 4 + [63] * 4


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
    """benches/step.sp measures the common node over the two full-scale steps at fixed times:
    they must be the retiming edges of the first word of the 0 hold and of the last 63 hold."""
    period, words, first_edge, _, _ = patterns.timing("step")
    fall = next(j for j in range(1, len(words)) if words[j] == 0 and words[j - 1] == 63)
    rise = max(j for j in range(1, len(words)) if words[j] == 63 and words[j - 1] == 0)
    deck = open(os.path.join(ROOT, "benches", "step.sp")).read()
    line = next(l for l in deck.splitlines() if l.strip().startswith("foreach w "))
    got = [float(x) for x in line.split()[2:]]
    assert got == pytest.approx([first_edge + fall * period, first_edge + rise * period], abs=1e-13)
