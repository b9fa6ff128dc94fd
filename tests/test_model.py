"""Tests of the real-number model and its bench (scripts/model_bench.py); no ngspice"""
import math
import os
import pathlib
import shutil
import signal
import subprocess
import sys
import time

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench as mb  # noqa: E402
import patterns  # noqa: E402
import sfdr  # noqa: E402

I_U = 4e-3 / 63


def known_params():
    """Unequal lanes, sides and resistors, so that a swapped side or lane shows."""
    params = {}
    for k in range(mb.LANES):
        params[f"i_p{k}"] = mb.UNITS[k] * I_U * (1 + 0.01 * (k + 1))
        params[f"i_n{k}"] = mb.UNITS[k] * I_U * (1 - 0.02 * (k + 1))
        params[f"t_rise{k}"] = 140e-12
        params[f"t_fall{k}"] = 142e-12
        for name in ("q_rise_p", "q_rise_n", "q_fall_p", "q_fall_n",
                     "dq_rise_p", "dq_rise_n", "dq_fall_p", "dq_fall_n"):
            params[f"{name}{k}"] = 0.0
        params[f"t_glitch{k}"] = 20e-12
        params[f"t_leave_p{k}"] = (300 + 3 * k) * 1e-12
        params[f"t_leave_n{k}"] = (305 - 2 * k) * 1e-12
        params[f"t_enter_p{k}"] = (320 - 4 * k) * 1e-12
        params[f"t_enter_n{k}"] = (310 + k) * 1e-12
        params[f"z_share_p{k}"] = 0.5
        params[f"z_share_n{k}"] = 0.5
        params[f"dz_share_p{k}"] = 0.0
        params[f"dz_share_n{k}"] = 0.0
        for key in ("dt_leave_p", "dt_leave_n", "dt_enter_p", "dt_enter_n", "t_ab"):
            params[f"{key}{k}"] = 0.0
    params.update(clk_div_delay=150e-12, r_x=10.0, r_mp=90.0, r_mn=110.0, c_x_on=86e-15,
                  c_x_off=46e-15, c_o_on=89e-15, c_o_off=52e-15)
    return params


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    """The model and its testbench, compiled once."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is needed for the model tests"
    folder = tmp_path_factory.mktemp("model")
    vvp = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + [str(ROOT / s) for s in mb.MODEL_SOURCES],
                   check=True)
    return vvp


def play(vvp, folder, words, params_text=None, t_stop=None, extra=(), t_sample=1e-11):
    """Run the model on WORDS with the tone's timing; (process, output file)."""
    print(f"model run: {len(words)} words")
    words_file = folder / "words.txt"
    words_file.write_text("# test words\n" + "\n".join(str(w) for w in words) + "\n")
    out = folder / "out.dat"
    args = ["vvp", "-n", str(vvp), f"+words={words_file}", f"+out={out}", "+period=1e-9",
            "+t_reset=2.25e-9", "+t_data=7.05e-9",
            f"+t_stop={t_stop if t_stop else 10.5e-9 + len(words) * 1e-9:.6e}", f"+t_sample={t_sample:g}"]
    if params_text is not None:
        (folder / "params.txt").write_text(params_text)
        args.append(f"+model_params={folder / 'params.txt'}")
    args += list(extra)
    return subprocess.run(args, capture_output=True, text=True), out


def params_text(params):
    return "".join(f"{n} {params[n]:.9e}\n" for n in mb.parameter_names())


# --- parameter file ---

def test_parameter_file_missing_name_fails(model, tmp_path):
    text = "".join(line + "\n" for line in params_text(known_params()).splitlines()
                   if not line.startswith("r_mn "))
    p, _ = play(model, tmp_path, [0, 0], text)
    assert p.returncode != 0 and "missing parameter r_mn" in p.stdout + p.stderr


def test_parameter_file_unknown_name_fails(model, tmp_path):
    p, _ = play(model, tmp_path, [0, 0], params_text(known_params()) + "r_load 50\n")
    assert p.returncode != 0 and "unknown parameter r_load" in p.stdout + p.stderr


@pytest.mark.parametrize("line", ["r_mn fifty", "r_mn 100 ohm", "r_mn", "r_mn 1e999"])
def test_parameter_file_garbled_line_fails(model, tmp_path, line):
    text = params_text(known_params()).replace(f"r_mn {110.0:.9e}", line)
    p, _ = play(model, tmp_path, [0, 0], text)
    assert p.returncode != 0 and "garbled line" in p.stdout + p.stderr


def test_parameter_given_twice_fails(model, tmp_path):
    p, _ = play(model, tmp_path, [0, 0], params_text(known_params()) + "r_x 12\n")
    assert p.returncode != 0 and "given twice" in p.stdout + p.stderr


def test_parameter_file_that_cannot_be_read_fails(model, tmp_path):
    p = subprocess.run(["vvp", "-n", str(model), f"+model_params={tmp_path / 'none.txt'}"],
                       capture_output=True, text=True)
    assert p.returncode != 0 and "cannot open" in p.stdout + p.stderr


# --- static output against the equation ---

def expected_vout(params, code):
    bits = mb.lane_bits(code)
    r_lp = 1 / (1 / params["r_mp"] + 1 / 100.0)
    r_ln = 1 / (1 / params["r_mn"] + 1 / 100.0)
    i_p = sum(params[f"i_p{k}"] for k in range(mb.LANES) if bits[k])
    i_n = sum(params[f"i_n{k}"] for k in range(mb.LANES) if not bits[k])
    return i_p * r_lp - i_n * r_ln


def test_static_output_follows_the_equation(model, tmp_path):
    params = known_params()
    codes = [0, 21, 40, 63, 15, 48]
    words = [c for c in codes for _ in range(6)]
    p, out = play(model, tmp_path, words, params_text(params))
    assert p.returncode == 0, p.stdout + p.stderr
    t, v = np.loadtxt(out, unpack=True)
    for block, code in enumerate(codes):
        # the block's last word: retimed at 10.5 ns + its index, settled 0.8 ns later
        at = 10.5e-9 + (6 * block + 5) * 1e-9 + 0.8e-9
        got = np.interp(at, t, v)
        want = expected_vout(params, code)
        print(f"code {code}: {got:.6f} V, equation {want:.6f} V")
        assert got == pytest.approx(want, abs=2e-6)


def test_nominal_model_gives_full_scale_and_reset_level(model, tmp_path):
    p, out = play(model, tmp_path, [63] * 4 + [0] * 4)
    assert p.returncode == 0, p.stdout + p.stderr
    t, v = np.loadtxt(out, unpack=True)
    assert np.interp(2e-9, t, v) == pytest.approx(-0.2, abs=1e-6)      # in reset: code 0
    assert np.interp(13.9e-9, t, v) == pytest.approx(0.2, abs=1e-5)    # code 63: 4 mA x 50 ohm
    assert np.interp(17.9e-9, t, v) == pytest.approx(-0.2, abs=1e-5)


def test_words_play_with_the_transistor_benches_timing(model, tmp_path):
    # one word A of 63 among zeros: up at the first retiming edge, 10.5 ns, plus the lane delay
    p, out = play(model, tmp_path, [63, 0, 0, 0])
    assert p.returncode == 0
    t, v = np.loadtxt(out, unpack=True)
    assert np.interp(10.6e-9, t, v) < -0.19
    assert np.interp(11.45e-9, t, v) > 0.19
    assert np.interp(12.45e-9, t, v) < -0.19


def test_glitch_charge_moves_with_the_drains_difference(model, tmp_path):
    # b0 rises from code 0: v(outp) - v(outn) = -(31 units on n) x 50 ohm at the crossing
    params = known_params()
    for k in range(mb.LANES):
        params[f"i_p{k}"] = params[f"i_n{k}"] = mb.UNITS[k] * I_U
    params.update(r_mp=100.0, r_mn=100.0)
    words = [0, 0, 1, 1, 1, 1, 1, 1]
    p, out = play(model, tmp_path, words, params_text(params))
    assert p.returncode == 0, p.stdout + p.stderr
    t, clean = np.loadtxt(out, unpack=True)
    params.update(q_rise_p6=20e-15, dq_rise_p6=100e-15, q_rise_n6=-4e-15)
    p, out = play(model, tmp_path, words, params_text(params))
    assert p.returncode == 0, p.stdout + p.stderr
    _, glitched = np.loadtxt(out, unpack=True)
    v_cross = -31 * I_U * 50.0
    q_p = 20e-15 + 100e-15 * v_cross
    q_n = -4e-15
    area = np.trapezoid(glitched - clean, t)
    print(f"glitch area {area:.4e} V s, equation {50.0 * (q_p - q_n):.4e}")
    assert area == pytest.approx(50.0 * (q_p - q_n), rel=0.02)


# --- return-to-zero ---

def rz_slot_area(params, code, word_b):
    """The integral of vout over one settled RZ word of CODE, a word B or A: each lane's data
    phase at its bit's level, its width moved by its delays' slopes at the settled drain
    difference and by the A/B difference, its zero phase at its split, through each side's load
    (R_m || the bench's 100 ohm)."""
    r_lp = 1 / (1 / params["r_mp"] + 1 / 100.0)
    r_ln = 1 / (1 / params["r_mn"] + 1 / 100.0)
    bits = mb.lane_bits(code)
    side_current = [params[f"i_p{k}"] if b else -params[f"i_n{k}"] for k, b in enumerate(bits)]
    v_out = sum(c * (r_lp if c > 0 else r_ln) for c in side_current)
    v_x = v_out + params["r_x"] * (side_current[1] + side_current[2])
    area = 0.0
    for k, bit in enumerate(bits):
        side = "p" if bit else "n"
        drains = v_x if k in (1, 2) else v_out
        width = (0.5e-9 + params[f"t_enter_{side}{k}"] - params[f"t_leave_{side}{k}"]
                 + (params[f"dt_enter_{side}{k}"] - params[f"dt_leave_{side}{k}"]) * drains
                 + (0.5 if word_b else -0.5) * params[f"t_ab{k}"])
        data = params[f"i_p{k}"] * r_lp if bit else -params[f"i_n{k}"] * r_ln
        zero = (params[f"z_share_p{k}"] * params[f"i_p{k}"] * r_lp
                - params[f"z_share_n{k}"] * params[f"i_n{k}"] * r_ln)
        area += data * width + zero * (1e-9 - width)
    return area


@pytest.mark.parametrize("code", [63, 0, 42])
def test_rz_word_area_follows_each_lanes_width(model, tmp_path, code):
    # fixed node capacitances keep the network linear, so a settled word's area is exact
    params = known_params()
    params.update(c_x_on=60e-15, c_x_off=60e-15, c_o_on=70e-15, c_o_off=70e-15,
                  z_share_p3=0.56, z_share_n3=0.47, t_ab0=3e-12, t_ab2=-2e-12,
                  t_ab4=4e-12, dt_leave_p0=8e-12, dt_enter_p0=-5e-12, dt_leave_n0=3e-12,
                  dt_enter_n2=6e-12, dt_enter_p1=-7e-12, dt_leave_n5=20e-12)
    p, out = play(model, tmp_path, [code] * 12, params_text(params), extra=["+rz_rise=0"],
                  t_sample=1e-12)
    assert p.returncode == 0, p.stdout + p.stderr
    t, v = np.loadtxt(out, unpack=True)
    for word in (10, 11):
        start = 10.5e-9 + word * 1e-9
        m = (t >= start) & (t <= start + 1e-9)
        got = np.trapezoid(v[m], t[m])
        want = rz_slot_area(params, code, word % 2 == 1)
        print(f"code {code}, word {'AB'[word % 2]}: area {got:.6e} V s, equation {want:.6e} V s")
        assert got == pytest.approx(want, rel=2e-3, abs=2e-15)


def test_rz_pin_takes_two_edges_and_never_cuts_a_zero_phase(model, tmp_path):
    # rz rises half a period before edge 14 and falls half a period before edge 20: word 15 is
    # the enter_rz word, word 20 the last RZ word
    params = known_params()
    for k in range(mb.LANES):
        for key in ("t_leave_p", "t_leave_n", "t_enter_p", "t_enter_n"):
            params[f"{key}{k}"] = 150e-12
    edge = lambda j: 10.5e-9 + j * 1e-9                                    # noqa: E731
    p, out = play(model, tmp_path, [63] * 26, params_text(params),
                  extra=[f"+rz_rise={edge(14) - 0.5e-9:.6e}", f"+rz_fall={edge(20) - 0.5e-9:.6e}"],
                  t_sample=1e-12)
    assert p.returncode == 0, p.stdout + p.stderr
    t, v = np.loadtxt(out, unpack=True)
    full = expected_vout(params, 63)
    zero = sum(0.5 * params[f"i_p{k}"] / (1 / params["r_mp"] + 0.01)
               - 0.5 * params[f"i_n{k}"] / (1 / params["r_mn"] + 0.01) for k in range(mb.LANES))
    for j, late in ((13, full), (14, full), (15, zero), (16, zero), (20, zero), (21, full)):
        got = np.interp(edge(j) + 0.95e-9, t, v)
        print(f"word {j}, late in its period: {got:.5f} V, expected {late:.5f} V")
        assert got == pytest.approx(late, abs=1e-4)
    for j in (15, 16, 20, 21):
        got = np.interp(edge(j) + 0.45e-9, t, v)
        assert got == pytest.approx(full, abs=1e-3), f"word {j}'s data phase"


def rz_tone_spur(model, folder, params):
    """The RZ error spur of the model playing the RZ tone with PARAMS (2 ps network steps)."""
    period, _, _, t_data0, t_stop = patterns.timing("tone_rz")
    words = ROOT / "benches" / "tone_rz_words.txt"
    (folder / "params.txt").write_text(params_text(params))
    out = folder / "rz.dat"
    args = ["vvp", "-n", str(model), f"+words={words}", f"+out={out}", f"+period={period:.6e}",
            f"+t_reset={patterns.RST_RISE_T * period + patterns.DATA_EDGE / 2:.6e}",
            f"+t_data={t_data0 + patterns.DATA_EDGE / 2:.6e}", f"+t_stop={t_stop:.6e}",
            f"+model_params={folder / 'params.txt'}", "+rz_rise=0", "+model_step_ps=2",
            "+t_sample=2e-12"]
    print("model run: the RZ tone")
    p = subprocess.run(args, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    t, v = sfdr.read_wave(out)
    y = sfdr.resample(t, v, period, 128)
    dbc, _ = sfdr.error_spur(y, sfdr.record_codes(words, 128), 128, 31, rz=True)
    return dbc


def test_rz_width_error_on_t0_reads_about_minus_57_dbc(model, tmp_path):
    params = known_params()
    for k in range(mb.LANES):
        params[f"i_p{k}"] = params[f"i_n{k}"] = mb.UNITS[k] * I_U
        for key in ("t_leave_p", "t_leave_n", "t_enter_p", "t_enter_n"):
            params[f"{key}{k}"] = 300e-12
    params.update(r_mp=100.0, r_mn=100.0)
    equal = rz_tone_spur(model, tmp_path, params)
    params.update(t_enter_p0=295e-12, t_enter_n0=295e-12)
    short = rz_tone_spur(model, tmp_path, params)
    print(f"equal widths {equal:.2f} dBc, t0 5 ps short {short:.2f} dBc")
    assert equal < -65
    assert -59.5 < short < -54.5


def test_written_parameters_are_read_back(model, tmp_path):
    path = tmp_path / "p.txt"
    mb.write_params(path, known_params())
    p, _ = play(model, tmp_path, [0, 0], path.read_text())
    assert p.returncode == 0, p.stdout + p.stderr


# --- figures ---

def test_dnl_of_nominal_currents_is_zero():
    cells = [u * I_U for u in mb.UNITS]
    assert mb.worst_dnl(cells, cells) == pytest.approx(0.0, abs=1e-12)


def test_dnl_of_a_large_t0():
    cells = [u * I_U for u in mb.UNITS]
    wide = list(cells)
    wide[0] = 16.5 * I_U
    # 15 -> 16: b3..b0 (15 units) off, t0 (16.5) on; LSB = 63.5 I_u / 63
    want = 1.5 * 63 / 63.5 - 1
    assert mb.worst_dnl(wide, cells) == pytest.approx(want, rel=1e-9)
    assert mb.worst_dnl(cells, wide) == pytest.approx(want, rel=1e-9)


def test_dnl_picks_the_worse_side_in_either_order():
    cells = [u * I_U for u in mb.UNITS]
    small, large = list(cells), list(cells)
    small[3] = 8.2 * I_U
    large[3] = 8.4 * I_U
    a = mb.worst_dnl(small, large)
    b = mb.worst_dnl(large, small)
    assert a == b == pytest.approx(max(mb.worst_dnl(small, cells), mb.worst_dnl(large, cells)))
    assert a > mb.worst_dnl(small, cells)


def test_gap_is_the_absolute_difference_in_either_order():
    assert mb.gap(-60.3, -59.1) == pytest.approx(1.2)
    assert mb.gap(-59.1, -60.3) == pytest.approx(1.2)
    assert mb.gap(46.06, 46.05) == pytest.approx(0.01)
    with pytest.raises(mb.BenchError):
        mb.gap(float("nan"), -59.1)


def test_lane_currents_are_recovered_from_the_side_currents():
    cells_p = np.array([u * I_U * (1 + 0.003 * k) for k, u in enumerate(mb.UNITS)])
    cells_n = np.array([u * I_U * (1 - 0.004 * k) for k, u in enumerate(mb.UNITS)])
    i_p, i_n = mb.static_transfer(cells_p, cells_n)
    got_p, got_n, residual = mb.lane_currents(i_p, i_n)
    assert np.allclose(got_p, cells_p, rtol=1e-12) and np.allclose(got_n, cells_n, rtol=1e-12)
    assert residual < 1e-15
    with pytest.raises(mb.BenchError):
        mb.lane_currents(i_n, i_p)       # sides swapped: negative lane currents
    with pytest.raises(mb.BenchError):
        mb.lane_currents(i_p[:63], i_n)


def test_lane_bits_decode():
    assert mb.lane_bits(0) == (0, 0, 0, 0, 0, 0, 0)
    assert mb.lane_bits(16) == (1, 0, 0, 0, 0, 0, 0)
    assert mb.lane_bits(32) == (1, 1, 0, 0, 0, 0, 0)
    assert mb.lane_bits(53) == (1, 1, 1, 0, 1, 0, 1)
    with pytest.raises(mb.BenchError):
        mb.lane_bits(64)


# --- switching record ---

def synthetic_switching(truth, words, period=1e-9, first_edge=10.5e-9, step=1e-12, modes=None):
    """A switching.dat array with known crossings, glitches, R_x, clk_div delay and RZ
    transfers."""
    t = np.arange(0, first_edge + len(words) * period + 0.3 * period, step)
    clk = np.sin(2 * np.pi * (t / period - 0.5))               # rises through 0 at (n + 0.5) T
    gates = np.ones((t.size, mb.LANES))
    side_p = np.zeros_like(t)
    side_n = np.zeros_like(t)
    state = mb.lane_bits(words[0])
    for k in range(mb.LANES):
        gates[:, k] = 1.0 if not state[k] else -1.0
        side_p += state[k] * mb.UNITS[k] * I_U
        side_n += (1 - state[k]) * mb.UNITS[k] * I_U
    for n in range(1, len(words)):
        before, after = mb.lane_bits(words[n - 1]), mb.lane_bits(words[n])
        t_edge = first_edge + n * period
        for k in range(mb.LANES):
            if before[k] == after[k]:
                continue
            rising = after[k] == 1
            name = "rise" if rising else "fall"
            t_cross = t_edge + truth[f"t_{name}{k}"]
            sign = 1 if rising else -1
            ramp = np.clip((t - t_cross) / 20e-12, -1, 1)          # gate difference crossing 0
            live = (t > t_edge) & (t < t_edge + 0.9 * period)
            gates[live, k] = -sign * ramp[live]
            gates[t >= t_edge + 0.9 * period, k] = -sign
            current = mb.UNITS[k] * I_U
            on = (t >= t_cross).astype(float)
            side_p += sign * current * on
            side_n -= sign * current * on
            # a glitch of unit charge whose mean time after the crossing is t_glitch
            tau = truth[f"t_glitch{k}"] / 2
            late = np.maximum(t - t_cross, 0.0)
            shape = late / tau ** 2 * np.exp(-late / tau)
            side_p += truth[f"q_{name}_p{k}"] * shape
            side_n += truth[f"q_{name}_n{k}"] * shape
    # R_x's current out of xp; R_m at 0.1 V on each side's output
    ixp = -mb.RX_OFFSET / truth["r_x"] + 0.6 * side_p
    iop = 0.4 * side_p - 1e-3
    ixn = -mb.RX_OFFSET / truth["r_x"] + 0.5 * side_n
    ion = 0.5 * side_n - 1e-3
    edge8 = patterns.edge(patterns.FIRST_CAPTURE_EDGE, period)
    clk_div = 1.8 * np.clip((t - edge8 - truth["clk_div_delay"]) / 20e-12 + 0.5, 0, 1)
    switches = switch_currents(truth, words, modes, t, period, first_edge)
    cols = [t, clk] + [gates[:, k] for k in range(mb.LANES)] + [ixp, iop, ixn, ion, clk_div]
    return np.column_stack(cols + switches)


def switch_currents(truth, words, modes, t, period, first_edge):
    """Each lane's p and n switch currents (negative, as a pfet's drain current reads): steps at
    the NRZ crossings, then in RZ words an exponential leave-zero transfer and a ramped
    enter-zero one, each with its charge centred at the lane's delay."""
    modes = modes or ["nrz"] * len(words)
    slots = np.floor((t - first_edge) / period + 1e-9).astype(int)
    columns = []
    for k in range(mb.LANES):
        current = mb.UNITS[k] * I_U
        level = np.full(t.size, float(mb.lane_bits(words[0])[k]))
        for n in range(1, len(words)):
            before, after = mb.lane_bits(words[n - 1])[k], mb.lane_bits(words[n])[k]
            if before != after and modes[n] == "nrz":
                name = "rise" if after else "fall"
                level[t >= first_edge + n * period + truth[f"t_{name}{k}"]] = after
        i_p, i_n = current * level, current * (1 - level)
        share_p, share_n = truth[f"z_share_p{k}"], truth[f"z_share_n{k}"]
        for n in range(1, len(words)):
            if modes[n] == "nrz":
                continue
            bit = mb.lane_bits(words[n])[k]
            side = "p" if bit else "n"
            rise = first_edge + n * period
            slot = slots == n
            data = np.ones(t.size)
            if modes[n - 1] != "nrz":
                tau = 25e-12
                start = rise + truth[f"t_leave_{side}{k}"] - tau
                data = 1 - np.exp(-np.maximum(t - start, 0) / tau)
            enter = (rise + 0.5 * period + truth[f"t_enter_{side}{k}"]
                     + (0.5 if n % 2 else -0.5) * truth[f"ab_{side}{k}"])
            data = np.minimum(data, np.clip((enter - t) / 20e-12 + 0.5, 0, 1))
            i_p[slot] = current * (share_p + data[slot] * (bit - share_p))
            i_n[slot] = current * (share_n + data[slot] * (1 - bit - share_n))
        if modes[-1] != "nrz":
            i_p[slots >= len(words)] = current * share_p
            i_n[slots >= len(words)] = current * share_n
        columns += [-i_p, -i_n]
    return columns


def switching_truth():
    truth = {"r_x": 9.5, "clk_div_delay": 155e-12}
    for k in range(mb.LANES):
        truth[f"t_rise{k}"] = (143 + 0.5 * k) * 1e-12
        truth[f"t_fall{k}"] = (141 - 0.25 * k) * 1e-12
        truth[f"q_rise_p{k}"] = -1.2e-15 * mb.UNITS[k]
        truth[f"q_rise_n{k}"] = 0.9e-15 * mb.UNITS[k]
        truth[f"q_fall_p{k}"] = 1.1e-15 * mb.UNITS[k]
        truth[f"q_fall_n{k}"] = -0.8e-15 * mb.UNITS[k]
        truth[f"t_glitch{k}"] = (15 + 5 * k) * 1e-12
        truth[f"t_leave_p{k}"] = (330 + 2 * k) * 1e-12
        truth[f"t_leave_n{k}"] = (336 - 1.5 * k) * 1e-12
        truth[f"t_enter_p{k}"] = (350 + 0.5 * k) * 1e-12
        truth[f"t_enter_n{k}"] = (355 - 3 * k) * 1e-12
        truth[f"ab_p{k}"] = (1.0 + 0.2 * k) * 1e-12          # B less A, each bit
        truth[f"ab_n{k}"] = -0.8e-12
        truth[f"z_share_p{k}"] = 0.5 + 0.01 * k
        truth[f"z_share_n{k}"] = 0.5 - 0.02 * k
    return truth


def switching_record():
    """The switching words and modes, and their synthetic record."""
    _, words, first_edge, _, _ = patterns.timing("switching")
    modes = patterns.word_modes("switching")
    return words, modes, synthetic_switching(switching_truth(), words, modes=modes)


def test_switching_measurement_recovers_known_values():
    truth = switching_truth()
    words, modes, record = switching_record()
    got = mb.measure_switching(record, words, 1e-9, 10.5e-9, modes)
    for name, value in truth.items():
        if name.startswith(("t_leave", "t_enter", "z_share", "ab_")):
            continue
        if name.startswith("t_glitch"):
            assert got[name] == pytest.approx(value, rel=0.1), name
        elif name.startswith("q_"):
            assert got[name] == pytest.approx(value, rel=0.01), name
        elif name.startswith("t_") or name == "clk_div_delay":
            assert got[name] == pytest.approx(value, abs=0.05e-12), name
        else:
            assert got[name] == pytest.approx(value, rel=1e-6), name


def test_rz_measurement_recovers_known_delays_and_shares():
    truth = switching_truth()
    words, modes, record = switching_record()
    got = mb.measure_rz(record, words, modes, 1e-9, 10.5e-9)
    for k in range(mb.LANES):
        print(f"lane {k}: leave {got[f't_leave_p{k}'] * 1e12:.2f} / {got[f't_leave_n{k}'] * 1e12:.2f} ps,"
              f" enter {got[f't_enter_p{k}'] * 1e12:.2f} / {got[f't_enter_n{k}'] * 1e12:.2f} ps")
    for name, value in truth.items():
        if name.startswith(("t_leave", "t_enter")):
            assert got[name] == pytest.approx(value, abs=0.1e-12), name
        elif name.startswith("z_share"):
            assert got[name] == pytest.approx(value, abs=1e-3), name
    for k in range(mb.LANES):
        mean = (truth[f"ab_p{k}"] + truth[f"ab_n{k}"]) / 2
        assert got[f"t_ab{k}"] == pytest.approx(mean, abs=0.1e-12), f"t_ab{k}"


def test_rz_measurement_needs_rz_words():
    truth = switching_truth()
    words, modes, record = switching_record()
    with pytest.raises(mb.BenchError, match="RZ words hold lane"):
        mb.measure_rz(record, words, ["nrz"] * len(words), 1e-9, 10.5e-9)


def test_rz_measurement_fails_on_a_lane_stuck_in_zero():
    truth = switching_truth()
    words, modes, record = switching_record()
    for side in "pn":
        idx = mb.SWITCHING_COLUMNS.index(f"s3{side}")
        start = np.searchsorted(record[:, 0], 10.5e-9 + 45.6e-9)
        record[start:, idx] = -0.5 * mb.UNITS[3] * I_U
    with pytest.raises(mb.BenchError, match="lane 3"):
        mb.measure_rz(record, words, modes, 1e-9, 10.5e-9)


def test_switching_measurement_fails_without_a_lane_step():
    truth = switching_truth()
    words = [w if w != 1 else 0 for w in patterns.switching_words()]    # b0 never moves
    record = synthetic_switching(truth, words)
    with pytest.raises(mb.BenchError, match="lane 6"):
        mb.measure_switching(record, words, 1e-9, 10.5e-9)


def test_switching_measurement_fails_on_a_dead_lane():
    truth = switching_truth()
    words = patterns.switching_words()
    record = synthetic_switching(truth, words)
    idx = mb.SWITCHING_COLUMNS.index("g4")
    record[:, idx] = 1.0                                                # gate never crosses
    with pytest.raises(mb.BenchError, match="crossing"):
        mb.measure_switching(record, words, 1e-9, 10.5e-9)


# --- decks and parameter files ---

def deck_inputs(folder, cell):
    """A signoff header and a netlist listing CELL, in FOLDER."""
    netlist = folder / "cells.spice"
    netlist.write_text(f".subckt {cell} a\n.ends\n")
    header = folder / "header.spice"
    header.write_text("* tt\n")
    return header, netlist


def test_deck_drops_listed_cells_and_holds_one_thread(tmp_path):
    header, netlist = deck_inputs(tmp_path, "dac_bias")
    out = tmp_path / "dc.sp"
    mb.build_deck("benches/dc.sp", str(out), str(header), str(netlist))
    text = out.read_text().splitlines()
    assert text[1] == f".include {header}" and text[2] == f".include {netlist}"
    assert not any("ip/dac_bias.sp" in line for line in text)
    assert text[text.index(".control") + 1] == "set num_threads=1"
    out = tmp_path / "tone.sp"
    mb.build_deck("benches/tone.sp", str(out), str(header), str(netlist))
    assert f".include {ROOT / 'ip/dac_top.sp'}" in out.read_text().splitlines()


def test_deck_sets_a_bench_parameter(tmp_path):
    header, netlist = deck_inputs(tmp_path, "dac_logic")
    out = tmp_path / "switching.sp"
    mb.build_deck("benches/switching.sp", str(out), str(header), str(netlist), {"vskew": -0.1})
    assert ".param vhold=0.1 vskew=-0.1 vrx=0.01" in out.read_text().splitlines()
    with pytest.raises(mb.BenchError, match="vtilt"):
        mb.build_deck("benches/switching.sp", str(out), str(header), str(netlist), {"vtilt": 1})


def test_deck_swaps_a_named_include(tmp_path):
    header, netlist = deck_inputs(tmp_path, "dac_logic")
    out = tmp_path / "lanefit.sp"
    mb.build_deck("benches/tone.sp", str(out), str(header), str(netlist), None,
                  mb.LANEFIT["includes"])
    text = out.read_text().splitlines()
    assert f".include {ROOT / 'benches/lanefit_words.inc'}" in text
    assert not any("tone_words.inc" in line for line in text)
    with pytest.raises(mb.BenchError, match="includes no benches/other.inc"):
        mb.build_deck("benches/tone.sp", str(out), str(header), str(netlist), None,
                      {"benches/other.inc": "benches/lanefit_words.inc"})


def test_switching_runs_combine_into_means_and_slopes():
    low = {f"{key}{k}": 0.0 for key in ("t_rise", "t_fall", "t_glitch") for k in range(mb.LANES)}
    high = dict(low)
    for k in range(mb.LANES):
        for key in ("rise_p", "rise_n", "fall_p", "fall_n"):
            low[f"q_{key}{k}"] = -2e-15 * (k + 1)
            high[f"q_{key}{k}"] = 6e-15 * (k + 1)
        low[f"z_share_p{k}"], high[f"z_share_p{k}"] = 0.48, 0.52
        low[f"z_share_n{k}"], high[f"z_share_n{k}"] = 0.53, 0.47
        low[f"t_leave_p{k}"], high[f"t_leave_p{k}"] = 338e-12, 342e-12
        low[f"t_leave_n{k}"], high[f"t_leave_n{k}"] = 340e-12, 336e-12
        low[f"t_enter_p{k}"], high[f"t_enter_p{k}"] = 357e-12, 355e-12
        low[f"t_enter_n{k}"], high[f"t_enter_n{k}"] = 350e-12, 350e-12
        low[f"t_ab{k}"], high[f"t_ab{k}"] = 1e-12, 2e-12
    got = mb.combine_switching(low, high, 0.4)
    assert got["q_rise_p3"] == pytest.approx(2 * 4e-15)
    assert got["dq_fall_n3"] == pytest.approx(8e-15 * 4 / 0.4)
    assert got["z_share_p2"] == pytest.approx(0.5)
    assert got["dz_share_p2"] == pytest.approx(0.1)
    assert got["dz_share_n2"] == pytest.approx(-0.15)
    assert got["t_leave_p2"] == pytest.approx(340e-12)
    assert got["dt_leave_p2"] == pytest.approx(10e-12)
    assert got["dt_leave_n2"] == pytest.approx(-10e-12)
    assert got["dt_enter_p2"] == pytest.approx(-5e-12)
    assert got["dt_enter_n2"] == pytest.approx(0.0)
    assert got["t_ab2"] == pytest.approx(1.5e-12)
    swapped = mb.combine_switching(high, low, 0.4)
    assert swapped["dq_fall_n3"] == pytest.approx(-got["dq_fall_n3"])
    assert swapped["dz_share_n2"] == pytest.approx(0.15)


def test_parameter_file_needs_every_finite_parameter(tmp_path):
    params = known_params()
    del params["c_o_off"]
    with pytest.raises(mb.BenchError, match="c_o_off"):
        mb.write_params(tmp_path / "p.txt", params)
    params = known_params()
    params["r_x"] = math.inf
    with pytest.raises(mb.BenchError, match="r_x"):
        mb.write_params(tmp_path / "p.txt", params)
    params = known_params()
    params["r_load"] = 50.0
    with pytest.raises(mb.BenchError, match="r_load"):
        mb.write_params(tmp_path / "p.txt", params)


def test_echoed_values_must_be_printed_numbers():
    log = "cx_on_ff = 85.8551\ncx_off_ff = 45.6423\nco_cells_on_ff = nothing\n"
    assert mb.echoed(log, ("cx_on_ff",)) == {"cx_on_ff": 85.8551}
    with pytest.raises(mb.BenchError):
        mb.echoed(log, ("co_cells_on_ff",))
    with pytest.raises(mb.BenchError):
        mb.echoed(log, ("co_cells_off_ff",))


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert mb.main([]) == 1


# --- runs side by side ---

def running(pid):
    """Whether PID is a live process; a zombie has ended."""
    try:
        with open(f"/proc/{pid}/stat") as f:
            return f.read().rsplit(")", 1)[1].split()[0] != "Z"
    except FileNotFoundError:
        return False


def wait_gone(pids, seconds=5.0):
    deadline = time.time() + seconds
    while time.time() < deadline and any(running(pid) for pid in pids):
        time.sleep(0.05)
    return [pid for pid in pids if running(pid)]


def test_runs_end_in_their_own_order(tmp_path):
    runs = mb.Runs(poll=0.02)
    with runs:
        runs.start("later", ["sleep", "0.6"], str(tmp_path / "later"), "later.log")
        runs.start("sooner", ["sh", "-c", "sleep 0.1; echo written"], str(tmp_path / "sooner"),
                   "sooner.log")
        first, first_s = runs.next()
        second, second_s = runs.next()
    print(f"{first} {first_s:.2f} s, {second} {second_s:.2f} s")
    assert (first, second) == ("sooner", "later")
    assert 0.1 <= first_s < 0.5 and 0.6 <= second_s < 1.5
    assert (tmp_path / "sooner" / "sooner.log").read_text() == "written\n"
    assert not runs.live
    with pytest.raises(mb.BenchError, match="no run left"):
        runs.next()


def test_failed_run_is_named_and_stops_the_others(tmp_path, capsys):
    runs = mb.Runs(grace=2.0, poll=0.02)
    # slow leaves a child in its group; broken fails once that child is up
    slow = ["sh", "-c", "sleep 60 & echo $! > child.pid; wait"]
    broken = ["sh", "-c", "while [ ! -s ../slow/child.pid ]; do sleep 0.02; done; "
                          "echo singular matrix; exit 3"]
    with pytest.raises(mb.BenchError) as failure:
        with runs:
            runs.start("slow", slow, str(tmp_path / "slow"), "slow.log")
            runs.start("broken", broken, str(tmp_path / "broken"), "broken.log")
            leader = runs.live["slow"][0].pid
            while runs.live:
                runs.next()
    message = str(failure.value)
    err = capsys.readouterr().err
    print(err + message)
    assert message.startswith("broken failed (exit 3)")
    assert message.endswith(str(tmp_path / "broken" / "broken.log"))
    assert "model_bench: broken log: singular matrix" in err
    child = int((tmp_path / "slow" / "child.pid").read_text())
    assert wait_gone([leader, child], 1.0) == []
    assert not runs.live


def test_run_killed_by_a_signal_fails(tmp_path):
    with pytest.raises(mb.BenchError, match="^killed failed \\(killed by SIGKILL\\)"):
        with mb.Runs(poll=0.02) as runs:
            runs.start("killed", ["sh", "-c", "kill -KILL $$"], str(tmp_path), "killed.log")
            runs.next()


def test_run_that_cannot_start_fails_and_stops_the_others(tmp_path):
    with pytest.raises(mb.BenchError, match="^missing: no-such-simulator did not start") as failure:
        with mb.Runs(grace=2.0) as runs:
            runs.start("slow", ["sleep", "60"], str(tmp_path / "slow"), "slow.log")
            leader = runs.live["slow"][0].pid
            runs.start("missing", ["no-such-simulator", "-b"], str(tmp_path / "missing"),
                       "missing.log")
    print(failure.value)
    assert wait_gone([leader], 1.0) == []


def test_runs_die_with_a_killed_bench(tmp_path):
    script = ("import os, signal, sys\n"
              f"sys.path.insert(0, {str(ROOT / 'scripts')!r})\n"
              "import model_bench as mb\n"
              "runs = mb.Runs()\n"
              f"runs.start('slow', ['sleep', '60'], {str(tmp_path)!r}, 'slow.log')\n"
              "print(runs.live['slow'][0].pid, flush=True)\n"
              "os.kill(os.getpid(), signal.SIGKILL)\n")
    p = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=30)
    assert p.returncode == -9, p.stderr
    pid = int(p.stdout.split()[0])
    print(f"bench killed, its run was pid {pid}")
    assert wait_gone([pid]) == []


# --- the bench's runs, with a stand-in for ngspice ---

FAKE_NGSPICE = """#!/bin/sh
echo "$$ $2 $PWD" >> "$FAKE_LOG"
if [ "$2" = "$FAKE_FAIL.sp" ]; then
    n=0
    while [ "$(wc -l < "$FAKE_LOG")" -lt "$FAKE_RUNS" ] && [ $n -lt 200 ]; do
        sleep 0.05; n=$((n + 1))
    done
    echo "fake ngspice: $FAKE_FAIL stops here"
    exit "$FAKE_EXIT"
fi
exec sleep 60
"""


@pytest.fixture
def fake_bench(tmp_path, monkeypatch):
    """Signoff's environment for the bench, with an ngspice that sleeps, or fails on one deck."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    ngspice = bin_folder / "ngspice"
    ngspice.write_text(FAKE_NGSPICE)
    ngspice.chmod(0o755)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a\n.ends\n"
                               for cell in ("dac_bias", "dac_core", "dac_retime", "dac_logic")))
    run = tmp_path / "run"
    run.mkdir()
    log = tmp_path / "fake.log"
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("FAKE_LOG", str(log))
    monkeypatch.setenv("FAKE_FAIL", "none")
    monkeypatch.setenv("FAKE_EXIT", "0")
    monkeypatch.setenv("FAKE_RUNS", "0")
    return run, log


def fake_runs(log):
    """(pid, deck, folder) of every ngspice the bench started."""
    rows = [line.split() for line in log.read_text().splitlines()]
    return [(int(pid), deck, folder) for pid, deck, folder in rows]


def test_bench_starts_every_simulation_at_once_and_stops_them_on_a_failure(
        fake_bench, monkeypatch, capsys):
    run, log = fake_bench
    monkeypatch.setenv("FAKE_FAIL", "switching_high")
    monkeypatch.setenv("FAKE_EXIT", "1")
    monkeypatch.setenv("FAKE_RUNS", "7")
    assert mb.main([]) == 1
    err = capsys.readouterr().err
    print(err)
    started = fake_runs(log)
    assert sorted(deck for _, deck, _ in started) == sorted(
        f"{name}.sp" for name in ("dc", "cx", "switching_low", "switching_high", "lanefit", "tone",
                                  "tone_rz"))
    assert all(folder == str(run / deck[:-3]) for _, deck, folder in started)
    last = err.splitlines()[-1]
    assert last.startswith("model_bench: failed: switching_high failed (exit 1)")
    assert last.endswith(str(run / "switching_high" / "switching_high.log"))
    assert "switching_high log: fake ngspice: switching_high stops here" in err
    for name in ("dc", "cx", "switching_low", "lanefit", "tone", "tone_rz"):
        assert f"{name}: stopping" in err
    assert wait_gone([pid for pid, _, _ in started]) == []
    assert not (run / "model_params.txt").exists()


def test_params_only_runs_no_tone_and_fails_on_a_missing_record(fake_bench, monkeypatch, capsys):
    # the lane trims are parameters: their transistor record runs without the tone
    run, log = fake_bench
    monkeypatch.setenv("FAKE_FAIL", "dc")
    monkeypatch.setenv("FAKE_RUNS", "5")
    assert mb.main(["--params-only"]) == 1
    err = capsys.readouterr().err
    print(err)
    started = fake_runs(log)
    assert sorted(deck for _, deck, _ in started) == sorted(
        f"{name}.sp" for name in ("dc", "cx", "switching_low", "switching_high", "lanefit"))
    assert "failed: dc: ngspice wrote no dc.dat" in err
    assert "model_bench: tone: started" not in err
    assert wait_gone([pid for pid, _, _ in started]) == []


def test_bench_stopped_by_sigterm_stops_its_runs(fake_bench):
    run, log = fake_bench
    bench = subprocess.Popen([sys.executable, str(ROOT / "scripts/model_bench.py")],
                             stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    deadline = time.time() + 20
    while time.time() < deadline and (not log.exists() or len(fake_runs(log)) < 7):
        time.sleep(0.05)
    started = fake_runs(log)
    bench.send_signal(signal.SIGTERM)
    out, err = bench.communicate(timeout=30)
    print(err)
    assert len(started) == 7
    assert bench.returncode == 1 and out == ""
    assert "failed: stopped by SIGTERM" in err
    assert wait_gone([pid for pid, _, _ in started]) == []


# --- lane trims on the pseudo-random record ---

def lanefit_codes():
    rec = patterns.lanefit_record()
    return [rec[-1]] + rec


def slot_charges(codes, steps, rise, fall, offset=0.0):
    """Word charges of an ideal DAC whose lanes rise late by RISE and fall late by FALL."""
    bits = np.array([mb.lane_bits(c) for c in codes], dtype=float)
    charges = []
    for j in range(1, len(codes)):
        q = offset
        for k in range(mb.LANES):
            q += steps[k] * bits[j, k] * 1e-9
            if bits[j, k] > bits[j - 1, k]:
                q -= steps[k] * rise[k]
            elif bits[j, k] < bits[j - 1, k]:
                q += steps[k] * fall[k]
        charges.append(q)
    return np.array(charges)


# unequal per lane and per direction, so that a swapped lane, edge or sign shows
TRIM_RISE = np.array([1.0, 2.0, -0.5, 4.0, 0.3, 6.0, -7.0]) * 1e-12
TRIM_FALL = np.array([-3.0, 0.5, 2.0, -1.0, 8.0, 3.0, 12.0]) * 1e-12


def test_lane_trims_recover_known_delays():
    codes = lanefit_codes()
    steps = mb.lane_steps(known_params())
    late = slot_charges(codes, steps, TRIM_RISE, TRIM_FALL, offset=0.3e-12)
    ideal = slot_charges(codes, steps, np.zeros(7), np.zeros(7))
    rise, fall, left = mb.lane_trims(late, ideal, codes, steps)
    assert rise == pytest.approx(TRIM_RISE, abs=1e-16)
    assert fall == pytest.approx(TRIM_FALL, abs=1e-16)
    assert left < 1e-6
    # in the other order every trim changes sign
    rise, fall, _ = mb.lane_trims(ideal, late, codes, steps)
    assert rise == pytest.approx(-TRIM_RISE, abs=1e-16)
    assert fall == pytest.approx(-TRIM_FALL, abs=1e-16)


def test_lane_trims_scale_with_the_lane_steps():
    # the same charges read against steps twice as large are half the delays
    codes = lanefit_codes()
    steps = mb.lane_steps(known_params())
    late = slot_charges(codes, steps, TRIM_RISE, TRIM_FALL)
    ideal = slot_charges(codes, steps, np.zeros(7), np.zeros(7))
    rise, fall, _ = mb.lane_trims(late, ideal, codes, 2 * steps)
    assert rise == pytest.approx(TRIM_RISE / 2, abs=1e-16)
    assert fall == pytest.approx(TRIM_FALL / 2, abs=1e-16)


def test_lane_trims_fail_on_words_that_leave_a_lane_still():
    codes = [c & ~1 for c in lanefit_codes()]                      # b0 never moves
    steps = mb.lane_steps(known_params())
    q = slot_charges(codes, steps, np.zeros(7), np.zeros(7))
    with pytest.raises(mb.BenchError, match="apart"):
        mb.lane_trims(q, q, codes, steps)


def test_lane_trims_fail_on_unequal_records_or_a_trim_past_the_bound():
    codes = lanefit_codes()
    steps = mb.lane_steps(known_params())
    q = slot_charges(codes, steps, np.zeros(7), np.zeros(7))
    with pytest.raises(mb.BenchError, match="slot charges"):
        mb.lane_trims(q[:-1], q, codes, steps)
    with pytest.raises(mb.BenchError, match="slot charges"):
        mb.lane_trims(q[:-1], q[:-1], codes, steps)
    far = slot_charges(codes, steps, np.array([0, 0, 0, 60e-12, 0, 0, 0]), np.zeros(7))
    with pytest.raises(mb.BenchError, match="lane 3"):
        mb.lane_trims(far, q, codes, steps)


def test_word_charges_of_a_known_record():
    t = np.linspace(0, 20e-9, 20001)
    v = 0.1 + 0.05 * t / 1e-9                                     # 0.1 V, rising 50 mV a ns
    q = mb.word_charges(t, v, 10.5e-9, 1e-9, 2, 3)
    expected = [0.1 * 1e-9 + 0.05 * (10.5 + j + 0.5) * 1e-9 for j in (2, 3, 4)]
    assert q == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("damage, match", [
    (lambda t, v: (t[t < 14e-9], v[t < 14e-9]), "its slots"),
    (lambda t, v: (t, np.where(t > 12e-9, np.nan, v)), "not a number"),
    (lambda t, v: (t[::-1], v), "rising time axis"),
])
def test_word_charges_fail_on_a_damaged_record(damage, match):
    t = np.linspace(0, 20e-9, 2001)
    t, v = damage(t, 0.1 + 0 * t)
    with pytest.raises(mb.BenchError, match=match):
        mb.word_charges(t, v, 10.5e-9, 1e-9, 2, 3)


def test_model_delays_are_read_back_from_the_lanefit_record(model, tmp_path):
    """The model's own lanefit record with its delays moved by known, unequal amounts: the trims
    read the moves back through the output network (1 ps network step and points, as the bench
    reads its model records at 1 ps)."""
    params = known_params()
    words = patterns.lanefit_words()
    records = []
    for name, rise, fall in (("base", np.zeros(7), np.zeros(7)), ("late", TRIM_RISE, TRIM_FALL)):
        folder = tmp_path / name
        folder.mkdir()
        moved = mb.trim_params(params, rise, fall)
        p, out = play(model, folder, words, params_text(moved), extra=["+model_step_ps=1"],
                      t_sample=1e-12)
        assert p.returncode == 0, p.stdout + p.stderr
        t, v = np.loadtxt(out, unpack=True)
        records.append(mb.word_charges(t, v, 10.5e-9, 1e-9, patterns.LEAD_IN, 128))
    codes = [int(c) for c in words[patterns.LEAD_IN - 1:patterns.LEAD_IN + 128]]
    rise, fall, left = mb.lane_trims(records[1], records[0], codes, mb.lane_steps(params))
    print("rise", np.round(rise * 1e12, 3), "fall", np.round(fall * 1e12, 3), "left", left)
    assert rise == pytest.approx(TRIM_RISE, abs=0.05e-12)
    assert fall == pytest.approx(TRIM_FALL, abs=0.05e-12)


@pytest.mark.parametrize("name", ["tone", "tone_rz", "switching", "step"])
def test_model_plays_the_rz_pin_as_the_bench_drives_it(tmp_path, name):
    _, play_args, _ = mb.model_commands("p.txt", str(tmp_path), name)
    rz = {a.split("=")[0]: float(a.split("=")[1]) for a in play_args if a.startswith("+rz_")}
    mode = patterns.BENCHES[name][3]
    if mode == "low":
        assert rz == {}
    elif mode == "high":
        assert rz == {"+rz_rise": 0.0}
    else:
        rise, fall = patterns.rz_edges(name)
        assert rz["+rz_rise"] == pytest.approx(rise + patterns.DATA_EDGE / 2)
        if fall is None:
            assert "+rz_fall" not in rz
        else:
            assert rz["+rz_fall"] == pytest.approx(fall + patterns.DATA_EDGE / 2)


def test_rz_fall_without_an_earlier_rise_fails(model, tmp_path):
    p, _ = play(model, tmp_path, [0, 0], extra=["+rz_fall=20e-9"])
    assert p.returncode != 0 and "rz_fall" in p.stdout + p.stderr
    p, _ = play(model, tmp_path, [0, 0], extra=["+rz_rise=30e-9", "+rz_fall=20e-9"])
    assert p.returncode != 0 and "rz_fall" in p.stdout + p.stderr


def test_a_delay_over_half_a_period_stops_the_model(model, tmp_path):
    params = known_params()
    params.update(t_enter_p0=620e-12)
    p, _ = play(model, tmp_path, [63] * 8, params_text(params), extra=["+rz_rise=0"])
    assert p.returncode != 0 and "still switching" in p.stdout + p.stderr
    params = known_params()
    p, _ = play(model, tmp_path, [63] * 8, params_text(params), extra=["+rz_rise=0"])
    assert p.returncode == 0, p.stdout + p.stderr


# --- the static bench: the dc run alone ---

FAKE_DC_NGSPICE = """#!/bin/sh
if [ -n "$FAKE_DC" ]; then cp "$FAKE_DC" dc.dat; fi
echo "fake ngspice: dc run"
"""


@pytest.mark.parametrize("case, dnl", [("inl_gain5.dat", 0.0), ("inl_missing_unit.dat", 1.0)])
def test_static_bench_reads_the_model_dnl(fake_bench, monkeypatch, capsys, case, dnl):
    # a +5 % gain leaves the cell currents linear; t0 with 15 units makes code 15 -> 16 a zero step
    run, _ = fake_bench
    ngspice = pathlib.Path(os.environ["PATH"].split(os.pathsep)[0]) / "ngspice"
    ngspice.write_text(FAKE_DC_NGSPICE)
    monkeypatch.setenv("FAKE_DC", str(ROOT / "tests" / "cases" / case))
    assert mb.main(["--static"]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    print(f"{case}: dnl_lsb {figures['dnl_lsb']}, t0 {figures['i_p0_ua']} uA")
    assert float(figures["dnl_lsb"]) == pytest.approx(dnl, abs=1e-6)
    assert (run / "dc" / "dc.sp").is_file()


def test_static_bench_without_a_record_fails(fake_bench, monkeypatch, capsys):
    run, _ = fake_bench
    ngspice = pathlib.Path(os.environ["PATH"].split(os.pathsep)[0]) / "ngspice"
    ngspice.write_text(FAKE_DC_NGSPICE)
    monkeypatch.setenv("FAKE_DC", "")
    assert mb.main(["--static"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "ngspice wrote no dc.dat" in captured.err
