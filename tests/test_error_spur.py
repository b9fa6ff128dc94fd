"""Tests of the error spur in scripts/sfdr.py"""
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "sfdr.py"
sys.path.insert(0, str(ROOT / "scripts"))
import patterns  # noqa: E402

T = 1e-9
N = 128
FINE = 256           # points a period in the synthetic waveforms
RECORD = np.array(patterns.tone_record())
PLAYED = np.array([RECORD[(i - 16) % N] for i in range(16 + N + 4)])


def words_file(path, codes, period=T):
    lines = ["# test words", f"# period {period:.6e}", "# first_edge 1.0e-08"]
    path.write_text("\n".join(lines + [str(int(c)) for c in codes]) + "\n")
    return path


def waveform(extra=None, gain=0.00635, offset=0.01, delay=0.2, tau=0.035):
    """Output of the played codes: held (2 code - 63) gain + offset + EXTRA(word index) held,
    delayed by DELAY periods and low-passed with time constant TAU periods (exact on the grid)."""
    n = len(PLAYED)
    level = gain * (2.0 * PLAYED - 63.0) + offset
    if extra is not None:
        level = level + extra(np.arange(n) - 16)
    held = np.repeat(level, FINE)
    d = int(round(delay * FINE))
    held = np.concatenate([np.full(d, held[0]), held[:held.size - d]])
    if tau > 0:
        a = 1 - math.exp(-1.0 / (FINE * tau))
        out = np.empty_like(held)
        v = held[0]
        for i, x in enumerate(held):
            v += (x - v) * a
            out[i] = v
        held = out
    t = (np.arange(held.size) + 1) * (T / FINE)
    return t, held


def spur(k, dbc_of_tone):
    """A held spur at record bin K, DBC_OF_TONE under a full-scale sine (amplitude 63 codes)."""
    amp = 0.00635 * 63 * 10 ** (dbc_of_tone / 20)
    return lambda n: amp * np.sin(2 * np.pi * k * n / N + 0.4)


def write_wave(path, t, v):
    np.savetxt(path, np.column_stack([t, v]), fmt="%.12e")
    return path


def run(wave, codes, *extra):
    args = [sys.executable, str(SCRIPT), str(wave), "--period", "1e-9", "--samples", "128",
            "--bin", "31", "--codes", str(codes), *extra]
    return subprocess.run(args, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    out = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    return float(out["error_spur_dbc"]), int(out["error_spur_bin"])


def expected_dbc(k, dbc_of_tone):
    """The planted spur against the tone, both as held words: the hold's droop at each bin."""
    droop = lambda b: math.sin(math.pi * b / N) / (N * math.sin(math.pi * b / (32 * N)))
    tone = abs(np.fft.rfft(2.0 * RECORD - 63.0)[31]) * 2 / N       # held fundamental, in codes
    return dbc_of_tone + 20 * math.log10(63 / tone * droop(k) / droop(31))


@pytest.fixture
def codes(tmp_path):
    return words_file(tmp_path / "words.txt", PLAYED)


def test_planted_spur_read(tmp_path, codes):
    print("planted -55 dBc spur at bin 13, behind a 0.2-period delay and a 35 ps pole")
    t, v = waveform(spur(13, -55.0))
    db, k = figures(run(write_wave(tmp_path / "w.dat", t, v), codes))
    assert k == 13
    assert abs(db - expected_dbc(13, -55.0)) < 0.5


def test_six_db_larger_reads_six_db_larger(tmp_path, codes):
    t, v = waveform(spur(13, -55.0))
    db1, _ = figures(run(write_wave(tmp_path / "a.dat", t, v), codes))
    t, v = waveform(spur(13, -49.0))
    db2, _ = figures(run(write_wave(tmp_path / "b.dat", t, v), codes))
    assert abs((db2 - db1) - 6.0) < 0.2


@pytest.mark.parametrize("levels", [(-52.0, -58.0), (-58.0, -52.0)])
def test_worst_of_two_both_orders(tmp_path, codes, levels):
    plant = lambda n: spur(9, levels[0])(n) + spur(40, levels[1])(n)
    t, v = waveform(plant)
    db, k = figures(run(write_wave(tmp_path / "w.dat", t, v), codes))
    want = 9 if levels[0] > levels[1] else 40
    assert k == want
    assert abs(db - expected_dbc(want, max(levels))) < 0.5


def test_linear_filter_alone_reads_low(tmp_path, codes):
    print("quantised tone through a delay and one pole, no spur: the fit leaves nothing")
    t, v = waveform(None)
    db, _ = figures(run(write_wave(tmp_path / "w.dat", t, v), codes))
    assert db < -90


def test_inverted_output_still_fits(tmp_path, codes):
    t, v = waveform(spur(13, -55.0), gain=-0.00635)
    db, k = figures(run(write_wave(tmp_path / "w.dat", t, v), codes))
    assert k == 13 and abs(db - expected_dbc(13, -55.0)) < 0.5


def test_truncated_record_fails(tmp_path, codes):
    t, v = waveform(None)
    keep = t < 60 * T
    r = run(write_wave(tmp_path / "w.dat", t[keep], v[keep]), codes)
    assert r.returncode != 0 and r.stdout == ""


def test_garbled_record_fails(tmp_path, codes):
    t, v = waveform(None)
    p = write_wave(tmp_path / "w.dat", t, v)
    lines = p.read_text().splitlines()
    lines[500] = "1.0e-09 x.y"
    p.write_text("\n".join(lines) + "\n")
    r = run(p, codes)
    assert r.returncode != 0 and r.stdout == ""


@pytest.mark.parametrize("case", ["missing", "short", "not_cyclic", "bad_code"])
def test_bad_codes_fail(tmp_path, case):
    t, v = waveform(None)
    wave = write_wave(tmp_path / "w.dat", t, v)
    path = tmp_path / "words.txt"
    if case == "short":
        words_file(path, PLAYED[:100])
    elif case == "not_cyclic":
        bad = PLAYED.copy()
        bad[3] = (bad[3] + 1) % 64
        words_file(path, bad)
    elif case == "bad_code":
        bad = PLAYED.copy()
        bad[-1] = 64
        words_file(path, bad)
    r = run(wave, path)
    assert r.returncode != 0 and r.stdout == ""
    assert len([line for line in r.stderr.splitlines() if ": error: " in line]) == 1
