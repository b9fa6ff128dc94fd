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


def words_file(path, codes, period=T, first_edge=0.0):
    """Words file of CODES; waveform() retimes word j at j periods."""
    lines = ["# test words", f"# period {period:.6e}", f"# first_edge {first_edge:.6e}"]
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


# --- records on the tone benches' own time base ---

TONE_WORDS = ROOT / "benches" / "tone_words.txt"
TONE_RZ_WORDS = ROOT / "benches" / "tone_rz_words.txt"
LSB = 3.175e-3       # volts a code step of (2 code - 63)
TRUE_DELAY = 150e-12


def read_words(path):
    """(period, first_edge, t_stop, codes) of a words file of scripts/patterns.py."""
    head, codes = {}, []
    for line in path.read_text().splitlines():
        fields = line.lstrip("#").split()
        if line.startswith("#"):
            if len(fields) == 2 and fields[0] in ("period", "first_edge", "t_stop"):
                head[fields[0]] = float(fields[1])
        elif fields:
            codes.append(int(fields[0]))
    return head["period"], head["first_edge"], head["t_stop"], np.array(codes)


def bench_record(path, tau, rz=False, extra=None, isi=0.0, delay=TRUE_DELAY, points=32):
    """(t, v) of a linear DAC playing the words of PATH: word j's level (2 code - 63 + EXTRA(j) +
    ISI (2 code_{j-1} - 63)) moves DELAY after its retiming edge through one pole TAU, and in RZ
    returns to 0 half a period later. POINTS a period, ending at the words file's t_stop."""
    period, first_edge, t_stop, codes = read_words(path)
    level = 2.0 * codes - 63.0
    if extra is not None:
        level = level + extra(np.arange(len(codes)))
    level = level + isi * np.concatenate([[-63.0], 2.0 * codes[:-1] - 63.0])
    starts = first_edge + np.arange(len(codes)) * period + delay
    if rz:
        times = np.column_stack([starts, starts + period / 2]).ravel()
        targets = np.column_stack([level, np.zeros(len(level))]).ravel()
        before = 0.0
    else:
        times, targets, before = starts, level, -63.0
    t = t_stop - np.arange(int(round(t_stop / period * points)), -1, -1) * (period / points)
    steps = np.diff(np.concatenate([[before], targets]))
    age = np.maximum(t[:, None] - times[None, :], 0.0)
    v = before + ((1.0 - np.exp(-age / tau)) * (age > 0)) @ steps
    return t, LSB * v + 0.01


def run_bench(tmp_path, t, v, words, *extra, period=T):
    wave = write_wave(tmp_path / "w.dat", t, v)
    args = [sys.executable, str(SCRIPT), str(wave), "--period", repr(period), "--samples", "128",
            "--bin", "31", "--codes", str(words), *extra]
    return subprocess.run(args, capture_output=True, text=True)


def found_delay(result):
    line = next(x for x in result.stderr.splitlines() if " aligned " in x)
    return float(line.split(" aligned ")[1].split(" ps")[0]) * 1e-12


@pytest.mark.parametrize("tau_ps", range(20, 101, 10))
def test_linear_dac_aligns_at_its_true_word(tmp_path, tau_ps):
    # The free correlation peak slipped 31 words for some poles (-40 dBc); the alignment by the
    # bench's latency must find the true word at every pole.
    t, v = bench_record(TONE_WORDS, tau_ps * 1e-12)
    r = run_bench(tmp_path, t, v, TONE_WORDS)
    db, _ = figures(r)
    delay = found_delay(r)
    print(f"{tau_ps} ps pole: {db:.1f} dBc, aligned {delay * 1e12:.1f} ps after the edges")
    assert db < -65
    assert TRUE_DELAY <= delay <= TRUE_DELAY + 3 * tau_ps * 1e-12


def test_alignment_is_returned(tmp_path):
    sys.path.insert(0, str(ROOT / "scripts"))
    import sfdr
    t, v = bench_record(TONE_WORDS, 45e-12, delay=400e-12)
    y = sfdr.resample(t, v, T, N)
    fit = sfdr.error_spur(y, sfdr.record_codes(str(TONE_WORDS), N), N, 31)
    db, spur_bin = fit
    assert db < -65 and 1 <= spur_bin <= 64
    assert 400e-12 <= fit.delay <= 400e-12 + 3 * 45e-12
    assert fit.delay == pytest.approx(fit.delay_points * T / 32)


@pytest.mark.parametrize("cut", ["short_end", "late_start"])
def test_words_outside_the_file_fail(tmp_path, cut):
    period, first_edge, _, codes = read_words(TONE_WORDS)
    t, v = bench_record(TONE_WORDS, 40e-12)
    if cut == "short_end":
        words = words_file(tmp_path / "cut.txt", codes[:144], first_edge=first_edge)
    else:
        words = words_file(tmp_path / "late.txt", codes, first_edge=first_edge + 17 * period)
    r = run_bench(tmp_path, t, v, words)
    print(r.stderr.strip().splitlines()[-1])
    assert r.returncode != 0 and r.stdout == ""
    assert "needs words" in r.stderr


def test_period_other_than_the_words_fails(tmp_path):
    t, v = bench_record(TONE_WORDS, 40e-12)
    r = run_bench(tmp_path, t, v, ROOT / "benches" / "tone_fast_words.txt")
    assert r.returncode != 0 and "word period" in r.stderr


# --- RZ ---

def rz_droop(k):
    """|gain| of bin k for an RZ record resampled 32 points a period: 16 points of each period."""
    return math.sin(math.pi * k / 256) / math.sin(math.pi * k / 4096)


def expected_rz_dbc(k, dbc_of_tone):
    """A spur planted in the data phase against the RZ tone: the RZ droop at each bin."""
    tone = abs(np.fft.rfft(2.0 * RECORD - 63.0)[31]) * 2 / N
    return dbc_of_tone + 20 * math.log10(63 / tone * rz_droop(k) / rz_droop(31))


def rz_spur(k, dbc_of_tone):
    """Spur at record bin K in codes of (2 code - 63), for bench word indices (lead-in 16)."""
    amp = 63 * 10 ** (dbc_of_tone / 20)
    return lambda j: amp * np.sin(2 * np.pi * k * (j - 16) / N + 0.4)


def test_rz_planted_spur_read(tmp_path):
    print("RZ record, planted -55 dBc spur at bin 13, 150 ps delay and a 35 ps pole")
    t, v = bench_record(TONE_RZ_WORDS, 35e-12, rz=True, extra=rz_spur(13, -55.0))
    db, k = figures(run_bench(tmp_path, t, v, TONE_RZ_WORDS, "--rz"))
    print(f"read {db:.2f} dBc at bin {k}, expected {expected_rz_dbc(13, -55.0):.2f}")
    assert k == 13
    assert abs(db - expected_rz_dbc(13, -55.0)) < 0.5


def test_rz_six_db_larger_reads_six_db_larger(tmp_path):
    t, v = bench_record(TONE_RZ_WORDS, 35e-12, rz=True, extra=rz_spur(13, -55.0))
    db1, _ = figures(run_bench(tmp_path, t, v, TONE_RZ_WORDS, "--rz"))
    t, v = bench_record(TONE_RZ_WORDS, 35e-12, rz=True, extra=rz_spur(13, -49.0))
    db2, _ = figures(run_bench(tmp_path, t, v, TONE_RZ_WORDS, "--rz"))
    assert abs((db2 - db1) - 6.0) < 0.2


@pytest.mark.parametrize("tau_ps", [20, 45, 100])
def test_rz_linear_isi_is_absorbed(tmp_path, tau_ps):
    t, v = bench_record(TONE_RZ_WORDS, tau_ps * 1e-12, rz=True, isi=0.02)
    r = run_bench(tmp_path, t, v, TONE_RZ_WORDS, "--rz")
    db, _ = figures(r)
    print(f"2 % of the previous word, {tau_ps} ps pole: {db:.1f} dBc")
    assert db < -65
    # Without the previous word's column the fit reads about -80 dBc at 20 and 45 ps.
    if tau_ps < 50:
        assert db < -90
    assert TRUE_DELAY <= found_delay(r) <= TRUE_DELAY + 3 * tau_ps * 1e-12


def test_rz_truncated_record_fails(tmp_path):
    t, v = bench_record(TONE_RZ_WORDS, 35e-12, rz=True)
    keep = t < 100e-9
    r = run_bench(tmp_path, t[keep], v[keep], TONE_RZ_WORDS, "--rz")
    assert r.returncode != 0 and r.stdout == ""


@pytest.mark.parametrize("record_rz, fit_rz", [(False, True), (True, False)])
def test_record_of_the_other_mode_fails(tmp_path, record_rz, fit_rz):
    # Fitted as the other mode, a linear record still reads about -53 (NRZ as RZ) and -57 dBc
    # (RZ as NRZ), because the mismatch lands on the tone and above fs/2; the script refuses it
    # and says what it would read.
    source = TONE_RZ_WORDS if record_rz else TONE_WORDS
    t, v = bench_record(source, 40e-12, rz=record_rz)
    words = TONE_RZ_WORDS if fit_rz else TONE_WORDS
    _, first_edge, _, codes = read_words(words)
    if fit_rz != record_rz:
        words = tmp_path / "marked.txt"
        mark = " rz" if fit_rz else ""
        words.write_text(f"# period {T:e}\n# first_edge {first_edge:e}\n"
                         + "".join(f"{c}{mark}\n" for c in codes))
    r = run_bench(tmp_path, t, v, words, *(["--rz"] if fit_rz else []))
    print(r.stderr.strip().splitlines()[-1])
    assert r.returncode != 0 and r.stdout == ""
    assert "fits the" in r.stderr and "dBc" in r.stderr


@pytest.mark.parametrize("words, flag", [(TONE_WORDS, ["--rz"]), (TONE_RZ_WORDS, [])])
def test_words_of_the_other_mode_fail(tmp_path, words, flag):
    t, v = bench_record(TONE_RZ_WORDS, 40e-12, rz=True)
    r = run_bench(tmp_path, t, v, words, *flag)
    assert r.returncode != 0 and r.stdout == ""
    assert "but the fit is" in r.stderr


def rz_lane_short(path, tau, lane_units, short, delay=TRUE_DELAY, points=32):
    """(t, v) of bench_record's linear RZ DAC with one thermometer lane's data phase SHORT
    seconds shorter: t0 (lane_units 16) is on from code 16 up."""
    period, first_edge, t_stop, codes = read_words(path)
    t, v = bench_record(path, tau, rz=True, delay=delay, points=points)
    sign = np.where(codes >= lane_units, 1.0, -1.0) * lane_units
    ends = first_edge + np.arange(len(codes)) * period + delay + period / 2
    times = np.column_stack([ends - short, ends]).ravel()
    steps = np.column_stack([-sign, sign]).ravel()
    age = np.maximum(t[:, None] - times[None, :], 0.0)
    return t, v + LSB * (((1.0 - np.exp(-age / tau)) * (age > 0)) @ steps)


def test_rz_width_error_on_t0_reads_about_minus_57_dbc(tmp_path):
    # A lane's charge error is its current times its width error: 5 ps on t0 is about -57 dBc.
    # The fit reads point samples 31.25 ps apart, so the figure moves with where the short end
    # falls between them: -53.6 to -61.0 dBc for delays of 150 to 190 ps and poles of 25 to 50 ps.
    reads = {}
    for short in (5e-12, 10e-12):
        t, v = rz_lane_short(TONE_RZ_WORDS, 35e-12, 16, short, delay=190e-12, points=256)
        reads[short], _ = figures(run_bench(tmp_path, t, v, TONE_RZ_WORDS, "--rz"))
        print(f"t0 {short * 1e12:.0f} ps short: {reads[short]:.2f} dBc")
    assert abs(reads[5e-12] + 57.0) < 1.0
    assert 4.5 < reads[10e-12] - reads[5e-12] < 6.5
