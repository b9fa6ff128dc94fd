"""Tests of scripts/sfdr.py"""
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "sfdr.py"
T = 1e-9
N = 128
LEAD = 16


def droop(k):
    """|gain| of bin k when a held record is resampled 32 points a period (mid-interval):
    |sum_m exp(-j 2 pi k (m + 1/2) / 4096)| = sin(pi k / 128) / sin(pi k / 4096)."""
    return math.sin(math.pi * k / N) / math.sin(math.pi * k / (32 * N))


def analytic_sfdr(tone_amp, spurs):
    """SFDR of a held record of coherent sines {bin: amplitude}, tone at bin 31."""
    worst = max(spurs, key=lambda k: spurs[k] * droop(k))
    return 20 * math.log10(tone_amp * droop(31) / (spurs[worst] * droop(worst))), worst


def words(tone_amp, spurs, dc=0.0):
    """Lead-in of unrelated values (a large bin-7 burst), then N words of tone plus spurs."""
    n = np.arange(N)
    rec = dc + tone_amp * np.sin(2 * np.pi * 31 * n / N)
    for k, a in spurs.items():
        rec = rec + a * np.sin(2 * np.pi * k * n / N + 0.3 * k)
    lead = 0.7 * np.cos(2 * np.pi * 7 * np.arange(LEAD) / LEAD) + 0.2
    return np.concatenate([lead, rec])


def write_held(path, values, period=T, edge=1e-3):
    """Zero-order hold, two points a period, an edge of EDGE periods at each period's end."""
    with open(path, "w") as fh:
        for i, v in enumerate(values):
            fh.write(f"{i * period:.12e} {v:.12e}\n{(i + 1 - edge) * period:.12e} {v:.12e}\n")
        fh.write(f"{len(values) * period:.12e} {values[-1]:.12e}\n")
    return path


def write_rz(path, values, period=T, edge=1e-3):
    """Return to zero: each value over the first half of its period, 0 over the second."""
    with open(path, "w") as fh:
        for i, v in enumerate(values):
            for start, end, level in ((i, i + 0.5, v), (i + 0.5, i + 1, 0.0)):
                fh.write(f"{start * period:.12e} {level:.12e}\n"
                         f"{(end - edge) * period:.12e} {level:.12e}\n")
        fh.write(f"{len(values) * period:.12e} 0.0\n")
    return path


def run(path, *extra):
    args = [sys.executable, str(SCRIPT), str(path), "--period", "1e-9", "--samples", "128",
            "--bin", "31", *extra]
    return subprocess.run(args, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    out = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    return float(out["sfdr_db"]), int(out["spur_bin"])


def test_known_spur(tmp_path):
    want, _ = analytic_sfdr(1.0, {25: 0.01})
    db, k = figures(run(write_held(tmp_path / "w.dat", words(1.0, {25: 0.01}))))
    assert k == 25
    assert abs(db - want) < 0.1          # 40 dB less the hold's droop between bins 25 and 31
    assert abs(want - 39.70) < 0.01      # the analytic value: 40 + 20 log10(D31/D25) = 39.697


def test_factor_two_in_spur_shows(tmp_path):
    db1, _ = figures(run(write_held(tmp_path / "a.dat", words(1.0, {25: 0.01}))))
    db2, _ = figures(run(write_held(tmp_path / "b.dat", words(1.0, {25: 0.02}))))
    assert abs((db1 - db2) - 20 * math.log10(2)) < 0.05
    assert db2 > 0   # a ratio taken the wrong way up would read negative


@pytest.mark.parametrize("amps", [(0.01, 0.004), (0.004, 0.01)])
def test_worst_of_two_spurs_both_orders(tmp_path, amps):
    spurs = {13: amps[0], 45: amps[1]}
    want, want_bin = analytic_sfdr(1.0, spurs)
    db, k = figures(run(write_held(tmp_path / "w.dat", words(1.0, spurs))))
    assert k == want_bin == (13 if amps[0] > amps[1] else 45)
    assert abs(db - want) < 0.1


def test_image_above_half_fs_ignored(tmp_path):
    # Held tone plus a small held spur at bin 20, a large offset, and a large continuous
    # component at bin 97 (above fs/2 = bin 64, below the resampled band): only bin 20 counts.
    vals = words(1.0, {20: 0.001}, dc=0.5)
    per = 64
    t = np.arange(len(vals) * per + 1) * (T / per)
    held = vals[np.minimum(np.arange(t.size) // per, len(vals) - 1)]
    t0 = LEAD * T
    image = 0.1 * np.sin(2 * np.pi * 97 * (t - t0) / (N * T))
    path = tmp_path / "img.dat"
    np.savetxt(path, np.column_stack([t, held + image]), fmt="%.12e")
    want, _ = analytic_sfdr(1.0, {20: 0.001})
    db, k = figures(run(path))
    assert k == 20
    assert abs(db - want) < 0.1


def test_quantised_record():
    # The plan's record, held: limited by quantisation to about 46.1 dB with its spur at bin 25.
    db, k = figures(run(CASES / "sfdr_quantised.dat"))
    assert k == 25
    assert abs(db - 46.06) < 0.05


def test_quantised_rz_record(tmp_path):
    # The same record in RZ, each code over the first half of its period: 46.29 dB at bin 25.
    # The RZ hold's droop sin(pi k / 256) / sin(pi k / 4096) weighs the digital spectrum.
    codes = np.array([math.floor(31.5 + 31.5 * math.sin(2 * math.pi * 31 * n / N) + 0.5)
                      for n in range(N)])
    digital = np.abs(np.fft.rfft(2.0 * codes - 63.0))
    rz_droop = lambda k: math.sin(math.pi * k / 256) / math.sin(math.pi * k / 4096)
    spurs = {k: digital[k] * rz_droop(k) for k in range(1, N // 2 + 1) if k != 31}
    worst = max(spurs, key=spurs.get)
    want = 20 * math.log10(digital[31] * rz_droop(31) / spurs[worst])
    played = [codes[(n - LEAD) % N] for n in range(LEAD + N)]
    db, k = figures(run(write_rz(tmp_path / "rz.dat", [(2 * c - 63) * 3.175e-3 for c in played])))
    print(f"ideal RZ record: {db:.3f} dB at bin {k}, analytic {want:.3f} dB at bin {worst}")
    assert k == worst == 25
    assert abs(want - 46.29) < 0.005
    assert abs(db - 46.29) < 0.01


@pytest.mark.parametrize("name", ["sfdr_truncated.dat", "sfdr_garbled.dat", "sfdr_nan.dat",
                                  "sfdr_backwards.dat", "sfdr_missing.dat"])
def test_bad_input_fails(name):
    r = run(CASES / name)
    assert r.returncode != 0
    assert r.stdout == ""
    assert len([line for line in r.stderr.splitlines() if ": error: " in line]) == 1


def test_empty_file_fails(tmp_path):
    p = tmp_path / "empty.dat"
    p.write_text("")
    r = run(p)
    assert r.returncode != 0 and r.stdout == ""


def test_spectrum_png(tmp_path):
    out = tmp_path / "s.png"
    r = subprocess.run([sys.executable, str(ROOT / "scripts" / "spectrum_png.py"),
                        str(CASES / "sfdr_quantised.dat"), "--period", "1e-9", "--samples", "128",
                        "--bin", "31", "--out", str(out)], capture_output=True, text=True)
    db, k = figures(r)
    assert k == 25 and abs(db - 46.06) < 0.05
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
