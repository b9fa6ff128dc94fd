"""Tests of scripts/step.py"""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import step  # noqa: E402

# synthetic DAC: word j moves at E_j + DELAY and settles with one pole of time constant tau,
# so a full-scale step enters +-0.5 LSB at DELAY + tau ln(126)
PERIOD = 1e-9
FIRST = 3.5e-9
DELAY = 200e-12
LSB = 6.35e-3
DT = 2e-12
WORDS = list(range(64)) + [63] * 4 + [0] * 4 + [63] * 4


def synth(words=WORDS, tau_fall=40e-12, tau_rise=40e-12, gain=1.0, units=None, sign=1.0):
    """t, v(outp)-v(outn), v(clkp)-v(clkn) of an ideal DAC with one output pole."""
    n = len(words) + 4
    t = np.arange(0, FIRST + n * PERIOD, DT)
    vclk = 0.9 * np.sin(2 * np.pi * (t - FIRST) / PERIOD)   # rises through 0 at FIRST + k*PERIOD
    if units is None:
        level = lambda c: (2 * c - 63) * LSB * gain / 2
    else:
        level = units
    v = np.full_like(t, level(0))
    prev = level(0)
    for j, c in enumerate(words):
        t0 = FIRST + j * PERIOD + DELAY
        tgt = level(c)
        tau = tau_fall if tgt < prev else tau_rise
        m = t >= t0
        start = float(np.interp(t0, t, v))
        v[m] = tgt + (start - tgt) * np.exp(-(t[m] - t0) / tau)
        prev = tgt
    return t, sign * v, vclk


def write_case(tmp_path, t, v, c, words=WORDS, first=FIRST, name="w"):
    wave = tmp_path / f"{name}.dat"
    np.savetxt(wave, np.column_stack([t, v, c]), fmt="%.9e")
    wf = tmp_path / f"{name}.txt"
    wf.write_text(f"# period {PERIOD:e}\n# first_edge {first:e}\n" + "\n".join(map(str, words)) + "\n")
    return str(wave), str(wf)


def run(wave, words):
    p = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "step.py"), wave, words],
                       capture_output=True, text=True)
    figs = {}
    for line in p.stdout.splitlines():
        k, _, val = line.partition(" = ")
        figs[k] = float(val)
    return p.returncode, figs, p.stderr


def test_clock_crossings_are_at_the_edges():
    t, v, c = synth()
    x = step.rising_crossings(t, c)
    assert np.min(np.abs(x - FIRST)) < 1e-14
    assert np.min(np.abs(x - (FIRST + 7 * PERIOD))) < 1e-14


def test_known_settling_and_no_errors(tmp_path):
    rc, f, err = run(*write_case(tmp_path, *synth()))
    assert rc == 0, err
    assert f["code_errors"] == 0
    expect = (DELAY + 40e-12 * math.log(126)) * 1e12          # 393.4 ps
    assert abs(f["settle_ps"] - expect) < 2.0
    assert abs(f["lsb_run_mv"] - LSB * 1e3) < 0.01


def test_factor_of_two_in_tau_shows(tmp_path):
    rc, f, _ = run(*write_case(tmp_path, *synth(tau_fall=80e-12, tau_rise=80e-12)))
    assert rc == 0
    expect = (DELAY + 80e-12 * math.log(126)) * 1e12
    assert abs(f["settle_ps"] - expect) < 2.0
    assert f["settle_ps"] > 500


@pytest.mark.parametrize("slow", ["fall", "rise"])
def test_worst_of_both_steps_either_order(tmp_path, slow):
    kw = {"tau_fall": 40e-12, "tau_rise": 40e-12}
    kw[f"tau_{slow}"] = 60e-12
    rc, f, _ = run(*write_case(tmp_path, *synth(**kw)))
    assert rc == 0
    slow_ps = (DELAY + 60e-12 * math.log(126)) * 1e12
    fast_ps = (DELAY + 40e-12 * math.log(126)) * 1e12
    assert abs(f["settle_ps"] - slow_ps) < 2.0
    assert abs(f[f"settle_{slow}_ps"] - slow_ps) < 2.0
    other = "rise" if slow == "fall" else "fall"
    assert abs(f[f"settle_{other}_ps"] - fast_ps) < 2.0


def test_gain_error_of_five_percent_passes(tmp_path):
    rc, f, _ = run(*write_case(tmp_path, *synth(gain=1.05)))
    assert rc == 0
    assert f["code_errors"] == 0
    assert abs(f["lsb_run_mv"] - 1.05 * LSB * 1e3) < 0.01


def test_one_missing_unit_fails(tmp_path):
    # the 1-unit cell b0 is missing: odd codes read one unit low (as the even code below them)
    level = lambda c: (2 * (c - (c & 1)) - 63) * LSB / 2
    t, v, c = synth(units=level)
    rc, f, _ = run(*write_case(tmp_path, t, v, c))
    assert rc == 0
    assert f["code_errors"] >= 30


def test_record_shifted_by_one_word_fails(tmp_path):
    t, v, c = synth()
    rc, f, _ = run(*write_case(tmp_path, t, v, c, first=FIRST + PERIOD))
    # a swapped retiming edge reads the holds one word late: the scale comes out inverted
    assert rc != 0 or f["code_errors"] >= 60


def test_inverted_output_fails(tmp_path):
    rc, _, err = run(*write_case(tmp_path, *synth(sign=-1.0)))
    assert rc != 0 and "LSB_run" in err


def test_missing_file_fails(tmp_path):
    _, words = write_case(tmp_path, *synth())
    rc, _, err = run(str(tmp_path / "nope.dat"), words)
    assert rc != 0 and "cannot read" in err


def test_garbled_file_fails(tmp_path):
    wave, words = write_case(tmp_path, *synth())
    with open(wave, "a") as f:
        f.write("1.0e-7 garbage 0.1\n")
    rc, _, err = run(wave, words)
    assert rc != 0 and "not a number" in err


def test_nan_fails(tmp_path):
    t, v, c = synth()
    v[1000] = np.nan
    rc, _, err = run(*write_case(tmp_path, t, v, c))
    assert rc != 0 and "NaN" in err


def test_truncated_record_fails(tmp_path):
    t, v, c = synth()
    keep = t < FIRST + 70 * PERIOD
    rc, _, err = run(*write_case(tmp_path, t[keep], v[keep], c[keep]))
    assert rc != 0


def test_time_going_back_fails(tmp_path):
    t, v, c = synth()
    t = t.copy()
    t[500], t[501] = t[501], t[500]
    rc, _, err = run(*write_case(tmp_path, t, v, c))
    assert rc != 0 and "increasing" in err


def test_words_file_without_header_fails(tmp_path):
    wave, _ = write_case(tmp_path, *synth())
    wf = tmp_path / "bad.txt"
    wf.write_text("\n".join(map(str, WORDS)) + "\n")
    rc, _, err = run(wave, str(wf))
    assert rc != 0 and "period" in err


# --- RZ segment ---

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import patterns  # noqa: E402

RZ_WORDS = patterns.step_words()
RZ_MODES = patterns.word_modes("step")
TAU = 40e-12
RZ_DELAY_PS = (DELAY + TAU * math.log(2)) * 1e12          # 50 % of a pulse: 227.7 ps
LSB_RZ_FVS = LSB * PERIOD / 2 * 1e15                      # one code over half a period: 3175


def synth_rz(modes=RZ_MODES, words=RZ_WORDS, rz_gain=1.0, rz_units=None, later=0.0, nrz=None,
             rz_level=None):
    """t, v(outp)-v(outn), v(clkp)-v(clkn) of an ideal DAC with one 40 ps pole. NRZ words move
    at E_j + DELAY + LATER; RZ words drive their level from then on and return to 0 half a
    period later; the enter_rz word moves as an NRZ word and returns to 0 as an RZ word."""
    n = len(words) + 4
    t = np.arange(0, FIRST + n * PERIOD, DT)
    vclk = 0.9 * np.sin(2 * np.pi * (t - FIRST) / PERIOD)
    nrz = nrz or (lambda j, c: (2 * c - 63) * LSB / 2)
    rz_level = rz_level or (lambda j, c: (2 * (rz_units(c) if rz_units else c) - 63) * LSB / 2
                            * rz_gain)
    events = []
    for j, (c, m) in enumerate(zip(words, modes)):
        edge = FIRST + j * PERIOD + DELAY + later
        if m == "nrz":
            events.append((edge, nrz(j, c)))
        elif m == "enter_rz":
            events += [(edge, nrz(j, c)), (edge + PERIOD / 2, 0.0)]
        else:
            events += [(edge, rz_level(j, c)), (edge + PERIOD / 2, 0.0)]
    events.sort(key=lambda e: e[0])
    times = np.array([e[0] for e in events])
    before = nrz(-1, 0)
    steps = np.diff(np.concatenate([[before], [e[1] for e in events]]))
    v = np.full_like(t, before)
    for when, step in zip(times, steps):
        m = t >= when
        v[m] += step * (1 - np.exp(-(t[m] - when) / TAU))
    return t, v, vclk


def write_rz_case(tmp_path, t, v, c, words=RZ_WORDS, modes=RZ_MODES, name="rz"):
    wave = tmp_path / f"{name}.dat"
    np.savetxt(wave, np.column_stack([t, v, c]), fmt="%.9e")
    wf = tmp_path / f"{name}.txt"
    lines = [str(w) if m == "nrz" else f"{w} {m}" for w, m in zip(words, modes)]
    wf.write_text(f"# period {PERIOD:e}\n# first_edge {FIRST:e}\n" + "\n".join(lines) + "\n")
    return str(wave), str(wf)


def test_ideal_rz_segment(tmp_path):
    rc, f, err = run(*write_rz_case(tmp_path, *synth_rz()))
    assert rc == 0, err
    print(f)
    assert f["code_errors"] == 0 and f["rz_code_errors"] == 0
    assert abs(f["rz_lsb_area_fvs"] - LSB_RZ_FVS) < 0.005 * LSB_RZ_FVS
    assert abs(f["rz_delay_ps"] - RZ_DELAY_PS) < 2.0
    # the NRZ steps are timed as before the RZ segment was added
    assert abs(f["settle_ps"] - (DELAY + TAU * math.log(126)) * 1e12) < 2.0
    assert abs(f["lsb_run_mv"] - LSB * 1e3) < 0.01
    # a clean mode change: the enter_rz word reads as its code
    assert abs(f["rz_enter_word_error_lsb"]) < 0.5


@pytest.mark.parametrize("played", [61, 0])
def test_enter_word_reads_its_own_level(tmp_path, played):
    # The enter_rz word (code 63, after an NRZ 63) plays PLAYED: its window holds only its own
    # late data phase and zero phase, so it reads PLAYED - 63 whatever the word before it was.
    enter = RZ_MODES.index("enter_rz")
    nrz = lambda j, c: (2 * (played if j == enter else c) - 63) * LSB / 2
    rc, f, err = run(*write_rz_case(tmp_path, *synth_rz(nrz=nrz)))
    assert rc == 0, err
    print(f"enter word plays {played}: {f['rz_enter_word_error_lsb']:.3f} LSB_rz")
    assert abs(f["rz_enter_word_error_lsb"] - (played - 63)) < 0.5
    assert f["rz_code_errors"] == 0


def test_rz_gain_of_five_percent_passes(tmp_path):
    rc, f, err = run(*write_rz_case(tmp_path, *synth_rz(rz_gain=1.05)))
    assert rc == 0, err
    assert f["rz_code_errors"] == 0 and f["code_errors"] == 0
    assert abs(f["rz_lsb_area_fvs"] - 1.05 * LSB_RZ_FVS) < 0.005 * LSB_RZ_FVS


def test_rz_missing_unit_fails(tmp_path):
    # code 31 and up one unit low in RZ: LSB_rz shrinks by 62/63 and word 31 reads 30.48
    units = lambda c: c - 1 if c >= 31 else c
    rc, f, err = run(*write_rz_case(tmp_path, *synth_rz(rz_units=units)))
    assert rc == 0, err
    print(f"rz_code_errors = {f['rz_code_errors']}")
    assert f["rz_code_errors"] >= 1
    assert f["code_errors"] == 0


def test_later_data_phase_passes(tmp_path):
    # The whole output 0.4 ns later: windows left at the 227.7 ps start would take a
    # quarter of the word before into each word, and 0 after 63 would read 15 LSB.
    rc, f, err = run(*write_rz_case(tmp_path, *synth_rz(later=0.4e-9)))
    assert rc == 0, err
    assert f["rz_code_errors"] == 0 and f["code_errors"] == 0
    assert abs(f["rz_delay_ps"] - (RZ_DELAY_PS + 400)) < 2.0


def test_rz_truncated_record_fails(tmp_path):
    t, v, c = synth_rz()
    keep = t < FIRST + 95 * PERIOD
    rc, f, err = run(*write_rz_case(tmp_path, t[keep], v[keep], c[keep]))
    assert rc != 0 and not f


def test_rz_marks_on_an_nrz_record_fail(tmp_path):
    t, v, c = synth_rz(modes=["nrz"] * len(RZ_WORDS))
    rc, f, err = run(*write_rz_case(tmp_path, t, v, c))
    print(err.strip().splitlines()[-1])
    assert rc != 0 and not f and "not RZ" in err


def test_rz_record_without_marks_reads_errors(tmp_path):
    t, v, c = synth_rz()
    rc, f, err = run(*write_rz_case(tmp_path, t, v, c, modes=["nrz"] * len(RZ_WORDS)))
    print(f"RZ record read as NRZ: rc {rc}, {f}")
    assert rc == 0 and f["code_errors"] >= 20
    assert not any(k.startswith("rz_") for k in f)


def test_rz_marks_without_holds_fail(tmp_path):
    words = RZ_WORDS[:79] + patterns.STEP_RZ_RAMP + [0] * 4
    modes = RZ_MODES[:79] + ["rz"] * len(patterns.STEP_RZ_RAMP) + ["nrz"] * 4
    t, v, c = synth_rz(modes=modes, words=words)
    rc, f, err = run(*write_rz_case(tmp_path, t, v, c, words=words, modes=modes))
    assert rc != 0 and "no RZ run" in err


@pytest.mark.parametrize("segment", ["nrz", "rz"])
def test_word_errors_stay_in_their_mode(tmp_path, segment):
    if segment == "nrz":
        # NRZ word 30 plays 31
        nrz = lambda j, c: (2 * (31 if j == 30 else c) - 63) * LSB / 2
        rc, f, err = run(*write_rz_case(tmp_path, *synth_rz(nrz=nrz)))
        assert rc == 0, err
        assert (f["code_errors"], f["rz_code_errors"]) == (1, 0)
    else:
        # RZ word 95 (code 31) plays 33
        level = lambda j, c: (2 * (33 if j == 95 else c) - 63) * LSB / 2
        rc, f, err = run(*write_rz_case(tmp_path, *synth_rz(rz_level=level)))
        assert rc == 0, err
        assert (f["code_errors"], f["rz_code_errors"]) == (0, 1)


def test_nrz_words_print_no_rz_figure(tmp_path):
    rc, f, err = run(*write_case(tmp_path, *synth()))
    assert rc == 0, err
    assert set(f) == {"code_errors", "lsb_run_mv", "settle_fall_ps", "settle_rise_ps",
                      "settle_ps"}
