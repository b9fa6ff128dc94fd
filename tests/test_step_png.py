"""Tests of scripts/step_png.py"""
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "step_png.py"
PERIOD = 1e-9
FIRST = 3.5e-9
DELAY = 200e-12
LSB = 6.35e-3
WORDS = list(range(64)) + [63] * 4 + [0] * 4 + [63] * 4


def record(tmp_path, tau_fall, tau_rise):
    """Step record of an ideal DAC with one pole, and its words file."""
    t = np.arange(0, FIRST + (len(WORDS) + 4) * PERIOD, 2e-12)
    clock = 0.9 * np.sin(2 * np.pi * (t - FIRST) / PERIOD)
    v = np.full_like(t, -63 * LSB / 2)
    previous = v[0]
    for j, code in enumerate(WORDS):
        start = FIRST + j * PERIOD + DELAY
        target = (2 * code - 63) * LSB / 2
        tau = tau_fall if target < previous else tau_rise
        moving = t >= start
        level = float(np.interp(start, t, v))
        v[moving] = target + (level - target) * np.exp(-(t[moving] - start) / tau)
        previous = target
    wave = tmp_path / "step.dat"
    np.savetxt(wave, np.column_stack([t, v, clock]), fmt="%.9e")
    words = tmp_path / "words.txt"
    words.write_text(f"# period {PERIOD:e}\n# first_edge {FIRST:e}\n"
                     + "\n".join(str(w) for w in WORDS) + "\n")
    return wave, words


def run(wave, words, out):
    r = subprocess.run([sys.executable, str(SCRIPT), str(wave), str(words), "--out", str(out)],
                       capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in r.stdout.splitlines())
    return r, {k: float(v) for k, v in figures.items()}


@pytest.mark.parametrize("tau_fall, tau_rise", [(30e-12, 50e-12), (50e-12, 30e-12)])
def test_known_steps(tmp_path, tau_fall, tau_rise):
    r, figures = run(*record(tmp_path, tau_fall, tau_rise), tmp_path / "s.png")
    assert r.returncode == 0, r.stderr
    assert figures["settle_fall_ps"] == pytest.approx((DELAY + tau_fall * math.log(126)) * 1e12, abs=2)
    assert figures["settle_rise_ps"] == pytest.approx((DELAY + tau_rise * math.log(126)) * 1e12, abs=2)
    assert (tmp_path / "s.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_record_fails(tmp_path):
    _, words = record(tmp_path, 40e-12, 40e-12)
    r, figures = run(tmp_path / "none.dat", words, tmp_path / "s.png")
    assert r.returncode != 0 and not figures
    assert not (tmp_path / "s.png").exists()


def test_garbled_record_fails(tmp_path):
    wave, words = record(tmp_path, 40e-12, 40e-12)
    lines = wave.read_text().splitlines()
    lines[100] = "1e-10 x 0.1"
    wave.write_text("\n".join(lines) + "\n")
    r, figures = run(wave, words, tmp_path / "s.png")
    assert r.returncode != 0 and not figures
