#!/usr/bin/env python3
"""Model bench: block benches, model parameters, model tone against transistor tone"""
import argparse
import ctypes
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import inl  # noqa: E402
import patterns  # noqa: E402
import sfdr  # noqa: E402
import wavefile  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LANES = 7
UNITS = (16, 16, 16, 8, 4, 2, 1)
X_LANES = (1, 2)
I_U = 4e-3 / 63
RX_OFFSET = 0.01            # switching.sp holds xp and xn this far above outp and outn
SKEW = 0.1                  # switching.sp runs at v(outp) - v(outn) = -2 SKEW and 2 SKEW
SWITCHING_COLUMNS = ("time", "clk", "g0", "g1", "g2", "g3", "g4", "g5", "g6",
                     "ixp", "iop", "ixn", "ion", "clk_div") + tuple(
                     f"s{k}{side}" for k in range(7) for side in "pn")
MODEL_SOURCES = ("model/dac_model.sv", "rtl/dac_logic.sv", "model/tone_tb.sv")
TONE = {"samples": 128, "bin": 31}
SWITCHING_RUNS = (("switching_low", -SKEW), ("switching_high", SKEW))
PARAMETER_RUNS = ("dc", "cx") + tuple(name for name, _ in SWITCHING_RUNS)
# The lane delays are trimmed on a pseudo-random record played by benches/tone.sp with its words
# swapped: the tone itself is never used for the model's parameters.
LANEFIT = {"name": "lanefit", "samples": 128,
           "includes": {"benches/tone_words.inc": "benches/lanefit_words.inc"}}
RZ_KEYS = ("t_leave_p", "t_leave_n", "t_enter_p", "t_enter_n", "z_share_p", "z_share_n",
           "dz_share_p", "dz_share_n", "dt_leave_p", "dt_leave_n", "dt_enter_p", "dt_enter_n",
           "t_ab")
# RZ levels, in periods after the pin edge: the zero state before the leave transfer begins (after
# the edge's own kick), and the data phase before the enter transfer begins
RZ_ZERO = (0.12, 0.2)
RZ_DATA = (0.6, 0.75)
R_BENCH = 100.0             # benches/tone.sp's load a side, as in dac_model.sv
TRIM_MAX = 50e-12           # a lane trim beyond this means the records do not match
STOP_GRACE_S = 5.0


class BenchError(Exception):
    """A simulation, parse or measurement of the model bench failed."""


def say(text):
    sys.stderr.write(f"model_bench: {text}\n")
    sys.stderr.flush()


# --- lanes and static transfer ---

def lane_bits(code):
    """Lane bits of a 6-bit code: t0 = d5|d4, t1 = d5, t2 = d5&d4, b3..b0 = d3..d0."""
    if not 0 <= code <= 63:
        raise BenchError(f"code {code} is outside 0..63")
    d = [(code >> b) & 1 for b in range(6)]
    return (d[5] | d[4], d[5], d[5] & d[4], d[3], d[2], d[1], d[0])


def code_matrix():
    return np.array([lane_bits(k) for k in range(64)], dtype=float)


def lane_currents(i_p, i_n):
    """Per-lane currents into p (bit 1) and n (bit 0) fitted to the side currents of 64 codes,
    and the largest residual of either fit, in amperes."""
    i_p, i_n = np.asarray(i_p, float), np.asarray(i_n, float)
    if i_p.shape != (64,) or i_n.shape != (64,):
        raise BenchError("the side currents must hold 64 codes")
    bits = code_matrix()
    cells_p, *_ = np.linalg.lstsq(bits, i_p, rcond=None)
    cells_n, *_ = np.linalg.lstsq(1.0 - bits, i_n, rcond=None)
    if np.any(cells_p <= 0) or np.any(cells_n <= 0):
        raise BenchError("a lane current fitted to the dc record is not positive")
    residual = max(np.max(np.abs(bits @ cells_p - i_p)), np.max(np.abs((1 - bits) @ cells_n - i_n)))
    return cells_p, cells_n, float(residual)


def static_transfer(cells_p, cells_n):
    """The model's side currents I_p(k), I_n(k) for k = 0..63."""
    bits = code_matrix()
    return bits @ np.asarray(cells_p, float), (1.0 - bits) @ np.asarray(cells_n, float)


def worst_dnl(cells_p, cells_n):
    """Worst |DNL| in LSB of either side of the model's static transfer (n side as -I_n)."""
    i_p, i_n = static_transfer(cells_p, cells_n)
    try:
        _, dnl_p, _ = inl.linearity(i_p)
        _, dnl_n, _ = inl.linearity(-i_n)
    except inl.RecordError as e:
        raise BenchError(str(e))
    return inl.worst(dnl_p, dnl_n)


def gap(model, transistor):
    """|model - transistor| of one figure."""
    if not (math.isfinite(model) and math.isfinite(transistor)):
        raise BenchError("a figure of the gap is not a finite number")
    return abs(model - transistor)


# --- switching record: crossings, delays, glitches ---

def crossing(t, x, t0, t1, falling):
    """First time in [t0, t1] at which x passes 0 (falling or rising), linear between points."""
    i = np.nonzero((t >= t0) & (t <= t1))[0]
    if i.size < 2:
        raise BenchError(f"no points between {t0:.4g} and {t1:.4g} s")
    xs, ts = x[i], t[i]
    hits = np.nonzero((xs[:-1] > 0) & (xs[1:] <= 0) if falling else (xs[:-1] < 0) & (xs[1:] >= 0))[0]
    if hits.size == 0:
        raise BenchError(f"no {'falling' if falling else 'rising'} crossing between "
                         f"{t0:.4g} and {t1:.4g} s")
    j = hits[0]
    return ts[j] + (0 - xs[j]) * (ts[j + 1] - ts[j]) / (xs[j + 1] - xs[j])


def window(t, x, t0, t1):
    """The points of x in [t0, t1], with both ends interpolated onto the window's edges."""
    m = (t > t0) & (t < t1)
    if np.count_nonzero(m) < 1 or t0 < t[0] or t1 > t[-1]:
        raise BenchError(f"no points between {t0:.4g} and {t1:.4g} s")
    ts = np.concatenate(([t0], t[m], [t1]))
    return ts, np.interp(ts, t, x)


def window_mean(t, x, t0, t1):
    ts, xs = window(t, x, t0, t1)
    return float(np.trapezoid(xs, ts) / (t1 - t0))


def window_integral(t, x, t0, t1):
    ts, xs = window(t, x, t0, t1)
    return float(np.trapezoid(xs, ts))


def single_lane_events(words, modes=None):
    """(word index, lane, rising) for every NRZ word, after an NRZ word, whose lanes differ from
    the word before in exactly one lane."""
    events = []
    modes = modes or ["nrz"] * len(words)
    for n in range(1, len(words)):
        if modes[n] != "nrz" or modes[n - 1] != "nrz":
            continue
        before, after = lane_bits(words[n - 1]), lane_bits(words[n])
        changed = [k for k in range(LANES) if before[k] != after[k]]
        if len(changed) == 1:
            k = changed[0]
            events.append((n, k, after[k] == 1))
    return events


def transfer(t, side, t_edge, t_cross, period):
    """Charge of a side current against an ideal step at the crossing, from the pin edge to the
    end of the slot, the step's size, and the error current."""
    before = window_mean(t, side, t_edge - 0.25 * period, t_edge)
    after = window_mean(t, side, t_edge + 0.75 * period, t_edge + 0.98 * period)
    error = side - np.where(t < t_cross, before, after)
    charge = window_integral(t, error, t_edge, t_edge + 0.98 * period)
    return charge, after - before, error


def glitch_time(t, error, t_edge, t_cross, period):
    """Decay time of a glitch: mean time of |error| after the crossing."""
    m = (t >= t_cross) & (t <= t_edge + 0.98 * period)
    weight = np.trapezoid(np.abs(error[m]), t[m])
    if not weight > 0:
        return 1e-12
    return float(np.trapezoid((t[m] - t_cross) * np.abs(error[m]), t[m]) / weight)


def measure_switching(record, words, period, first_edge, modes=None):
    """Per-lane delays, glitch charges and decay times, R_x and the clk_div delay from the
    switching bench's NRZ words (RECORD: an array with the columns of SWITCHING_COLUMNS)."""
    col = {name: record[:, i] for i, name in enumerate(SWITCHING_COLUMNS)}
    t = col["time"]
    side_p = col["ixp"] + col["iop"]
    side_n = col["ixn"] + col["ion"]

    # R_x at time 0: every cell on n, so xp's source carries R_x's current alone
    if not col["ixp"][0] < 0:
        raise BenchError("no current from xp into R_x at time 0: is xp held above outp?")
    r_x = RX_OFFSET / -col["ixp"][0]

    # clk_div: first rise after the pin edge E8, the first pair's capture edge
    edge8 = patterns.edge(patterns.FIRST_CAPTURE_EDGE, period)
    t_e8 = crossing(t, col["clk"], edge8 - 0.3 * period, edge8 + 0.3 * period, False)
    half = 0.5 * np.max(col["clk_div"])
    clk_div_delay = crossing(t, col["clk_div"] - half, t_e8, t_e8 + period, False) - t_e8

    found = {}
    for n, k, rising in single_lane_events(words, modes):
        nominal = first_edge + n * period
        t_edge = crossing(t, col["clk"], nominal - 0.3 * period, nominal + 0.3 * period, False)
        # a lane bit 1 pulls gp low: its gate difference falls
        t_cross = crossing(t, col[f"g{k}"], t_edge, t_edge + 0.9 * period, rising)
        q_p, step_p, error_p = transfer(t, side_p, t_edge, t_cross, period)
        q_n, step_n, error_n = transfer(t, side_n, t_edge, t_cross, period)
        expected = UNITS[k] * I_U * (1 if rising else -1)
        if not (0.5 < step_p / expected < 1.5 and 0.5 < -step_n / expected < 1.5):
            raise BenchError(f"word {n}: lane {k} moved {step_p * 1e6:.1f} uA on p and "
                             f"{step_n * 1e6:.1f} uA on n, expected about {expected * 1e6:.1f}")
        tau = glitch_time(t, error_p - error_n, t_edge, t_cross, period)
        found.setdefault((k, rising, n % 2), []).append((t_cross - t_edge, q_p, q_n, tau))

    # Average the words A and B alike, so that a difference between them is not taken for one
    # between rise and fall.
    params = {}
    for k in range(LANES):
        taus = []
        for rising, name in ((True, "rise"), (False, "fall")):
            slots = []
            for slot in (0, 1):
                if (k, rising, slot) not in found:
                    raise BenchError(f"the words step lane {k} {'up' if rising else 'down'} alone "
                                     f"on no word {'AB'[slot]}")
                slots.append(np.mean(np.array(found[(k, rising, slot)]), axis=0))
            mean = np.mean(slots, axis=0)
            params[f"t_{name}{k}"] = mean[0]
            params[f"q_{name}_p{k}"] = mean[1]
            params[f"q_{name}_n{k}"] = mean[2]
            taus.append(mean[3])
        params[f"t_glitch{k}"] = max(float(np.mean(taus)), 1e-12)
    params["r_x"] = r_x
    params["clk_div_delay"] = clk_div_delay
    return params


# --- return-to-zero transfers ---

def step_time(t, x, t0, t1, before, after):
    """Time of the ideal step from BEFORE to AFTER that carries the charge of x over [t0, t1]."""
    if not abs(after - before) > 0:
        raise BenchError(f"no step between {t0:.4g} and {t1:.4g} s")
    area = window_integral(t, x, t0, t1)
    return (after * t1 - before * t0 - area) / (after - before)


def measure_rz(record, words, modes, period, first_edge):
    """Each lane's leave-zero and enter-zero delays into and out of each bit (the ideal steps that
    carry its switches' differential charge, from the pin clock's rise and fall), and the zero
    state's share of each switch's on current, from the RZ words of the switching record, and
    each lane's data phase on a word B less that on a word A, the mean of its two bits. The
    zero level is read early in the slot, before the leave transfer, and the data level late in
    the data phase, before the enter transfer; the two transfers' windows meet at the zero level's
    start, so that the steps carry the whole period's charge."""
    col = {name: record[:, i] for i, name in enumerate(SWITCHING_COLUMNS)}
    t = col["time"]
    found = {}
    for n in range(1, len(words)):
        if modes[n] != "rz" or modes[n - 1] not in ("rz", "enter_rz"):
            continue
        nominal = first_edge + n * period
        if nominal + (1 + RZ_ZERO[1]) * period > t[-1]:
            raise BenchError(f"the switching record ends before RZ word {n}'s zero phase")
        rise = crossing(t, col["clk"], nominal - 0.3 * period, nominal + 0.3 * period, False)
        fall = crossing(t, col["clk"], rise + 0.2 * period, rise + 0.8 * period, True)
        rise_next = crossing(t, col["clk"], fall + 0.2 * period, fall + 0.8 * period, False)
        bits = lane_bits(words[n])
        for k in range(LANES):
            i_p, i_n = np.abs(col[f"s{k}p"]), np.abs(col[f"s{k}n"])
            d = i_p - i_n
            zero = window_mean(t, d, *(rise + x * period for x in RZ_ZERO))
            data = window_mean(t, d, *(rise + x * period for x in RZ_DATA))
            zero_next = window_mean(t, d, *(rise_next + x * period for x in RZ_ZERO))
            expected = UNITS[k] * I_U
            if not 0.5 < (data if bits[k] else -data) / expected < 1.5:
                raise BenchError(f"RZ word {n}: lane {k}'s switches differ by {data * 1e6:.1f} uA "
                                 f"in its data phase, expected about "
                                 f"{(1 if bits[k] else -1) * expected * 1e6:.1f}")
            start, turn = rise + RZ_ZERO[0] * period, rise + RZ_DATA[1] * period
            leave = step_time(t, d, start, turn, zero, data) - rise
            enter = step_time(t, d, turn, rise_next + RZ_ZERO[0] * period, data, zero_next) - fall
            on = window_mean(t, i_p if bits[k] else i_n, *(rise + x * period for x in RZ_DATA))
            share_p = window_mean(t, i_p, *(rise_next + x * period for x in RZ_ZERO))
            share_n = window_mean(t, i_n, *(rise_next + x * period for x in RZ_ZERO))
            found.setdefault((k, bits[k], n % 2), []).append((leave, enter, on, share_p, share_n))

    # Average words A and B alike, then each switch's zero current against its on current
    # The A/B difference's part that changes sign with the bit would alternate every lane's offset
    # with the word slot; the tone does not show it (doc/model.md), so only the mean is kept.
    params = {}
    for k in range(LANES):
        on, zero_p, zero_n, ab = {}, [], [], []
        for bit, side in ((1, "p"), (0, "n")):
            slots = []
            for slot in (0, 1):
                if (k, bit, slot) not in found:
                    raise BenchError(f"the RZ words hold lane {k} at {bit} on no word {'AB'[slot]}")
                slots.append(np.mean(np.array(found[(k, bit, slot)]), axis=0))
            mean = np.mean(slots, axis=0)
            params[f"t_leave_{side}{k}"] = mean[0]
            params[f"t_enter_{side}{k}"] = mean[1]
            ab.append((slots[1][1] - slots[1][0]) - (slots[0][1] - slots[0][0]))
            on[side] = mean[2]
            zero_p.append(mean[3])
            zero_n.append(mean[4])
        params[f"t_ab{k}"] = float(np.mean(ab))
        params[f"z_share_p{k}"] = float(np.mean(zero_p)) / on["p"]
        params[f"z_share_n{k}"] = float(np.mean(zero_n)) / on["n"]
    return params


def combine_switching(low, high, span):
    """One set of switching parameters from runs at two drain differences SPAN volts apart:
    means, and each glitch charge's slope against the difference."""
    params = {name: (low[name] + high[name]) / 2 for name in low}
    for k in range(LANES):
        for key in ("rise_p", "rise_n", "fall_p", "fall_n"):
            params[f"dq_{key}{k}"] = (high[f"q_{key}{k}"] - low[f"q_{key}{k}"]) / span
        for side in "pn":
            params[f"dz_share_{side}{k}"] = (high[f"z_share_{side}{k}"]
                                             - low[f"z_share_{side}{k}"]) / span
            for key in ("leave", "enter"):
                params[f"dt_{key}_{side}{k}"] = (high[f"t_{key}_{side}{k}"]
                                                 - low[f"t_{key}_{side}{k}"]) / span
    return params


# --- lane trims on a pseudo-random record ---

def word_charges(t, v, first_edge, period, first, count):
    """The record's integral over each word slot [first_edge + j period, first_edge + (j + 1)
    period), j = FIRST .. FIRST + COUNT - 1, in volt seconds."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or np.any(np.diff(t) < 0):
        raise BenchError("a record for the lane trims is not one rising time axis with its values")
    if not np.all(np.isfinite(v)):
        raise BenchError("a record for the lane trims holds a value that is not a number")
    start, stop = first_edge + first * period, first_edge + (first + count) * period
    if t[0] > start or t[-1] < stop - 1e-6 * period:
        raise BenchError(f"a record for the lane trims runs {t[0]:.4g} to {t[-1]:.4g} s, "
                         f"its slots {start:.4g} to {stop:.4g} s")
    points = 400                                    # 2.5 ps apart at 1 GS/s
    charges = []
    for j in range(first, first + count):
        ts = first_edge + j * period + (np.arange(points + 1) / points) * period
        charges.append(float(np.trapezoid(np.interp(ts, t, v), ts)))
    return np.array(charges)


def lane_trims(transistor, model, codes, steps):
    """Each lane's rise and fall delay of the transistors less the model's, from both records'
    word charges over the same slots. CODES holds the word before the first slot, then the word
    of each slot; STEPS each lane's step in vout (volts). The difference of the charges is fitted
    by least squares on an offset, each lane's bit (its static level), its change (a delay alike
    both ways) and the change's size (rise and fall apart): a rise late by d takes STEP d from its
    slot, a late fall gives it back. (rise, fall, left): seconds, and the share of the
    difference's RMS that the fit leaves."""
    transistor, model = np.asarray(transistor, float), np.asarray(model, float)
    steps = np.asarray(steps, float)
    if transistor.shape != model.shape or len(codes) != transistor.size + 1:
        raise BenchError(f"lane trims: {transistor.size} and {model.size} slot charges for "
                         f"{len(codes) - 1} words")
    if steps.shape != (LANES,) or not np.all(steps > 0):
        raise BenchError("lane trims: every lane's step must be positive")
    bits = np.array([lane_bits(int(c)) for c in codes], dtype=float)
    change, level = bits[1:] - bits[:-1], bits[1:]
    basis = np.column_stack([np.ones(len(level))] + [level[:, k] for k in range(LANES)]
                            + [change[:, k] for k in range(LANES)]
                            + [np.abs(change[:, k]) for k in range(LANES)])
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise BenchError("lane trims: the words do not tell every lane's rise, fall and level "
                         "apart")
    difference = transistor - model
    coef, *_ = np.linalg.lstsq(basis, difference, rcond=None)
    alike, size = coef[1 + LANES:1 + 2 * LANES], coef[1 + 2 * LANES:]
    rise, fall = -(alike + size) / steps, (size - alike) / steps
    spread = np.std(difference)
    left = float(np.std(difference - basis @ coef) / spread) if spread > 0 else 0.0
    worst = int(np.argmax(np.maximum(np.abs(rise), np.abs(fall))))
    if max(abs(rise[worst]), abs(fall[worst])) > TRIM_MAX:
        raise BenchError(f"lane trims: lane {worst} would move {rise[worst] * 1e12:.1f} ps on its "
                         f"rise and {fall[worst] * 1e12:.1f} ps on its fall: the records do not "
                         "match")
    return rise, fall, left


def lane_steps(params):
    """Each lane's step in vout: its current into each side through that side's R_m || the
    bench's load."""
    load_p = 1.0 / (1.0 / params["r_mp"] + 1.0 / R_BENCH)
    load_n = 1.0 / (1.0 / params["r_mn"] + 1.0 / R_BENCH)
    return np.array([params[f"i_p{k}"] * load_p + params[f"i_n{k}"] * load_n
                     for k in range(LANES)])


def lanefit_charges(record):
    """Word charges and codes of a record of the lanefit words (transistors or model)."""
    words_path = os.path.join(ROOT, "benches", f"{LANEFIT['name']}_words.txt")
    try:
        t, v = sfdr.read_wave(record)
        words = sfdr.record_codes(words_path, LANEFIT["samples"])
    except sfdr.RecordError as e:
        raise BenchError(f"{os.path.basename(record)}: {e}")
    first = patterns.LEAD_IN
    codes = [int(c) for c in words.codes[first - 1:first + LANEFIT["samples"]]]
    charges = word_charges(t, v, words.first_edge, words.period, first, LANEFIT["samples"])
    return charges, codes


def trim_params(params, rise, fall):
    """The parameters with each lane's trims added to its delays."""
    trimmed = dict(params)
    for k in range(LANES):
        trimmed[f"t_rise{k}"] = params[f"t_rise{k}"] + rise[k]
        trimmed[f"t_fall{k}"] = params[f"t_fall{k}"] + fall[k]
    return trimmed


# --- parameter file ---

def parameter_names():
    """The model's parameter names, in the order dac_model.sv declares them."""
    names = []
    for key in ("i_p", "i_n", "t_rise", "t_fall", "q_rise_p", "q_rise_n", "q_fall_p", "q_fall_n",
                "dq_rise_p", "dq_rise_n", "dq_fall_p", "dq_fall_n", "t_glitch") + RZ_KEYS:
        names += [f"{key}{k}" for k in range(LANES)]
    return names + ["clk_div_delay", "r_x", "r_mp", "r_mn", "c_x_on", "c_x_off", "c_o_on", "c_o_off"]


def write_params(path, params):
    missing = [n for n in parameter_names() if n not in params]
    extra = [n for n in params if n not in parameter_names()]
    if missing or extra:
        raise BenchError(f"parameters missing {missing} or unknown {extra}")
    with open(path, "w") as f:
        for name in parameter_names():
            value = float(params[name])
            if not math.isfinite(value):
                raise BenchError(f"parameter {name} is not finite")
            f.write(f"{name} {value:.9e}\n")


def readable(params):
    """The parameters in the units the datasheet uses, as (name, value) pairs."""
    scale = {"i_": ("ua", 1e6), "t_": ("ps", 1e12), "q_": ("fc", 1e15), "dq_": ("fc_per_v", 1e15),
             "c_": ("ff", 1e15), "r_": ("ohm", 1.0), "clk": ("ps", 1e12), "z_": ("", 1.0),
             "dz_": ("per_v", 1.0), "dt_": ("ps_per_v", 1e12)}
    out = []
    for name in parameter_names():
        for prefix, (unit, factor) in scale.items():
            if name.startswith(prefix):
                out.append((f"{name}_{unit}" if unit else name, params[name] * factor))
                break
    return out


# --- decks and runs ---

def subckt_names(path):
    with open(path) as f:
        return {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", f.read(), re.M | re.I)}


def build_deck(bench, out, header, netlist, values=None, includes=None):
    """The bench's text after the signoff header and netlist: includes of listed cells are
    dropped, others made absolute (an include named in INCLUDES swapped for its value), the
    .param VALUES set, and ngspice held to one thread."""
    listed = subckt_names(netlist)
    values = dict(values or {})
    includes = dict(includes or {})
    with open(os.path.join(ROOT, bench)) as f:
        lines = f.read().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        m = re.match(r"^\s*\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if m:
            path = os.path.join(ROOT, includes.pop(m.group(1), m.group(1)))
            if not os.path.isfile(path):
                raise BenchError(f"{bench}: included file {m.group(1)} is missing")
            if subckt_names(path) & listed:
                continue
            line = f".include {path}"
        if re.match(r"^\s*\.param\s", line, re.I):
            for name in list(values):
                line, hits = re.subn(rf"\b{name}\s*=\s*[^\s]+", f"{name}={values[name]:g}", line)
                if hits:
                    del values[name]
        deck.append(line)
        if line.strip().lower() == ".control":
            deck.append("set num_threads=1")
    if values:
        raise BenchError(f"{bench} has no .param {', '.join(values)}")
    if includes:
        raise BenchError(f"{bench} includes no {', '.join(includes)}")
    with open(out, "w") as f:
        f.write("\n".join(deck) + "\n")


def run(command, folder, log):
    """Run a command in FOLDER with its output in LOG; BenchError unless it exits 0."""
    start = time.time()
    with open(os.path.join(folder, log), "w") as f:
        p = subprocess.run(command, cwd=folder, stdout=f, stderr=subprocess.STDOUT)
    if p.returncode != 0:
        raise BenchError(f"{' '.join(command[:2])} failed (exit {p.returncode}): see {folder}/{log}")
    return time.time() - start


# --- runs side by side ---

STOP_SIGNALS = {signal.SIGINT, signal.SIGTERM, signal.SIGHUP}


def child_hook(mask):
    """A function for a child to call before exec: it restores the signal MASK, as the bench
    holds the stop signals while it starts a run, and has the child killed when the bench dies
    (Linux)."""
    prctl = None
    if sys.platform.startswith("linux"):
        try:
            prctl = ctypes.CDLL(None, use_errno=True).prctl
        except (OSError, AttributeError):
            prctl = None
    bench = os.getpid()

    def hook():
        signal.pthread_sigmask(signal.SIG_SETMASK, mask)
        if prctl is not None:
            prctl(1, signal.SIGKILL)            # PR_SET_PDEATHSIG
            if os.getppid() != bench:
                os._exit(1)
    return hook


def exit_text(code):
    if code < 0:
        return f"killed by {signal.Signals(-code).name}"
    return f"exit {code}"


def say_log_tail(name, path, lines=5):
    try:
        with open(path, errors="replace") as f:
            tail = f.read().splitlines()[-lines:]
    except OSError as e:
        tail = [f"(log unreadable: {e.strerror})"]
    for line in tail:
        say(f"{name} log: {line}")


class Runs:
    """Commands running side by side, each in its own folder with its own log and process group.
    Leaving the with-block ends every run still going, with its children."""

    def __init__(self, grace=STOP_GRACE_S, poll=0.2):
        self.live = {}
        self.grace = grace
        self.poll = poll

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.stop()
        return False

    def start(self, name, command, folder, log):
        if name in self.live:
            raise BenchError(f"{name} is already running")
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, log)

        # Hold the stop signals until the run is listed, so that a stop cannot miss it.
        held = signal.pthread_sigmask(signal.SIG_BLOCK, STOP_SIGNALS)
        try:
            with open(path, "w") as f:
                p = subprocess.Popen(command, cwd=folder, stdout=f, stderr=subprocess.STDOUT,
                                     stdin=subprocess.DEVNULL, start_new_session=True,
                                     preexec_fn=child_hook(held))
            self.live[name] = (p, path, time.time())
        except OSError as e:
            raise BenchError(f"{name}: {command[0]} did not start ({e.strerror}): see {path}")
        finally:
            signal.pthread_sigmask(signal.SIG_SETMASK, held)
        say(f"{name}: started ({command[0]}, pid {p.pid})")

    def next(self):
        """Wait for any run to end; its name and seconds. BenchError naming the run and its log
        if it failed."""
        if not self.live:
            raise BenchError("no run left to wait for")
        while True:
            for name, (p, path, start) in self.live.items():
                if not ended(p):
                    continue
                del self.live[name]
                seconds = time.time() - start
                finish(p)
                if p.returncode != 0:
                    # The log's end goes first, so that the last line names the run for signoff.
                    say_log_tail(name, path)
                    raise BenchError(f"{name} failed ({exit_text(p.returncode)}) after "
                                     f"{seconds:.0f} s: see {path}")
                return name, seconds
            time.sleep(self.poll)

    def stop(self):
        """End every live run: SIGTERM to its process group, SIGKILL after the grace time."""
        if not self.live:
            return
        held = signal.pthread_sigmask(signal.SIG_BLOCK, STOP_SIGNALS)
        try:
            for name, (p, _, _) in self.live.items():
                say(f"{name}: stopping (pid {p.pid})")
                signal_group(p, signal.SIGTERM)
            deadline = time.time() + self.grace
            while time.time() < deadline and not all(ended(p) for p, _, _ in self.live.values()):
                time.sleep(0.05)
            for name, (p, _, _) in self.live.items():
                if not ended(p):
                    say(f"{name}: still running after SIGTERM, killing it")
                finish(p)
            self.live.clear()
        finally:
            signal.pthread_sigmask(signal.SIG_SETMASK, held)


def ended(p):
    """Whether a run's leader has exited, without reaping it: its process group stays reserved
    for the SIGKILL that clears what is left of it."""
    try:
        return os.waitid(os.P_PID, p.pid, os.WEXITED | os.WNOHANG | os.WNOWAIT) is not None
    except ChildProcessError:
        return True


def finish(p):
    """Kill whatever is left of a run's process group, then reap its leader."""
    signal_group(p, signal.SIGKILL)
    p.wait()


def signal_group(p, signum):
    try:
        os.killpg(p.pid, signum)
    except (ProcessLookupError, PermissionError):
        pass


def stop_on_signal(signum, frame):
    raise BenchError(f"stopped by {signal.Signals(signum).name}")


# --- the block benches ---

def spice_outputs(name, base, outputs):
    """The paths of a finished deck's OUTPUTS and its log, which must hold no error line."""
    folder = os.path.join(base, name)
    with open(os.path.join(folder, f"{name}.log")) as f:
        log = f.read()
    bad = [line for line in log.splitlines() if re.match(r"^\s*(error|fatal)", line, re.I)]
    if bad:
        raise BenchError(f"{name}: ngspice reported: {bad[0].strip()}: see {folder}/{name}.log")
    paths = [os.path.join(folder, o) for o in outputs]
    for p in paths:
        if not os.path.isfile(p):
            raise BenchError(f"{name}: ngspice wrote no {os.path.basename(p)}: see "
                             f"{folder}/{name}.log")
    return paths, log


def echoed(log, names):
    """Values printed by a deck as 'name = number'."""
    values = {}
    for name in names:
        m = re.search(rf"^{name}\s*=\s*(\S+)\s*$", log, re.M)
        if not m:
            raise BenchError(f"the deck printed no {name}")
        try:
            values[name] = float(m.group(1))
        except ValueError:
            raise BenchError(f"{name} is not a number: {m.group(1)}")
    return values


def model_commands(params_path, folder, name):
    """The commands that compile the model and play the tone's words on it, and its record."""
    period, words, first_edge, t_data0, t_stop = patterns.timing(name)
    vvp = os.path.join(folder, "model.vvp")
    out = os.path.join(folder, f"model_{name}.dat")
    compile_model = ["iverilog", "-g2012", "-o", vvp] + [os.path.join(ROOT, s) for s in MODEL_SOURCES]
    play = ["vvp", "-n", vvp, f"+model_params={params_path}",
            f"+words={os.path.join(ROOT, 'benches', name + '_words.txt')}", f"+out={out}",
            f"+period={period:.6e}",
            f"+t_reset={patterns.RST_RISE_T * period + patterns.DATA_EDGE / 2:.6e}",
            f"+t_data={t_data0 + patterns.DATA_EDGE / 2:.6e}", f"+t_stop={t_stop:.6e}"]
    rz = patterns.BENCHES[name][3]
    if rz == "high":
        play.append("+rz_rise=0")
    elif rz != "low":
        rise, fall = patterns.rz_edges(name)
        play.append(f"+rz_rise={rise + patterns.DATA_EDGE / 2:.6e}")
        if fall is not None:
            play.append(f"+rz_fall={fall + patterns.DATA_EDGE / 2:.6e}")
    return compile_model, play, out


def tone_figures(record, name, rz=False):
    """sfdr_db, error_spur_dbc and the error spur's bin of a tone record, NRZ or RZ."""
    period, *_ = patterns.timing(name)
    words = os.path.join(ROOT, "benches", f"{name}_words.txt")
    try:
        t, v = sfdr.read_wave(record)
        y = sfdr.resample(t, v, period, TONE["samples"])
        db, _ = sfdr.sfdr(sfdr.spectrum(y, TONE["samples"]), TONE["bin"])
        err, spur_bin = sfdr.error_spur(y, sfdr.record_codes(words, TONE["samples"]),
                                        TONE["samples"], TONE["bin"], rz=rz)
    except sfdr.RecordError as e:
        raise BenchError(f"{os.path.basename(record)}: {e}")
    return db, err, spur_bin


# --- the whole bench ---

def dc_figures(base):
    """Lane currents, matching conductances and the fit's residual from the finished dc run."""
    (dc_dat,), _ = spice_outputs("dc", base, ["dc.dat"])
    try:
        i_p, i_n, g_p, g_n = inl.side_currents(inl.read_record(dc_dat))
    except inl.RecordError as e:
        raise BenchError(f"dc.dat: {e}")
    cells_p, cells_n, residual = lane_currents(i_p, i_n)
    say(f"lane currents fitted within {residual * 1e9:.1f} nA")
    return cells_p, cells_n, g_p, g_n, residual


def cx_figures(base):
    _, log = spice_outputs("cx", base, [])
    return echoed(log, ("cx_on_ff", "cx_off_ff", "co_cells_on_ff", "co_cells_off_ff"))


def switching_figures(name, base):
    period, _, first_edge, _, _ = patterns.timing("switching")
    (sw_dat,), _ = spice_outputs(name, base, ["switching.dat"])
    try:
        record = wavefile.read_wrdata(sw_dat, SWITCHING_COLUMNS, 100)
        meta, words = wavefile.read_words(os.path.join(ROOT, "benches", "switching_words.txt"))
    except wavefile.WaveError as e:
        raise BenchError(str(e))
    params = measure_switching(record, words, period, first_edge, meta["modes"])
    params.update(measure_rz(record, words, meta["modes"], period, first_edge))
    return params


def assemble(found):
    """Model parameters from the finished dc, cx and switching runs, and the dc fit's residual."""
    cells_p, cells_n, g_p, g_n, residual = found["dc"]
    cx = found["cx"]
    low, high = (found[name] for name, _ in SWITCHING_RUNS)
    params = combine_switching(low, high, 4 * SKEW)
    for k in range(LANES):
        params[f"i_p{k}"] = cells_p[k]
        params[f"i_n{k}"] = cells_n[k]
    params.update(r_mp=1.0 / g_p, r_mn=1.0 / g_n,
                  c_x_on=cx["cx_on_ff"] * 1e-15, c_x_off=cx["cx_off_ff"] * 1e-15,
                  c_o_on=cx["co_cells_on_ff"] * 1e-15, c_o_off=cx["co_cells_off_ff"] * 1e-15)
    return params, residual


def bench(base, header, netlist, params_only):
    """Every ngspice run of the bench side by side; the model plays the lanefit record once its
    parameters are in, and the tone once its lane delays are trimmed on that record. The
    parameters, the dc fit's residual and the runs' findings."""
    decks = [("dc", "benches/dc.sp", None, None), ("cx", "benches/cx.sp", None, None)]
    decks += [(name, "benches/switching.sp", {"vskew": skew}, None) for name, skew in SWITCHING_RUNS]
    decks.append((LANEFIT["name"], "benches/tone.sp", None, LANEFIT["includes"]))
    if not params_only:
        decks.append(("tone", "benches/tone.sp", None, None))
        decks.append(("tone_rz", "benches/tone_rz.sp", None, None))

    # write every deck before the first run starts
    for name, deck, values, includes in decks:
        folder = os.path.join(base, name)
        os.makedirs(folder, exist_ok=True)
        build_deck(deck, os.path.join(folder, f"{name}.sp"), header, netlist, values, includes)

    untrimmed_path = os.path.join(base, "untrimmed_params.txt")
    params_path = os.path.join(base, "model_params.txt")
    model_folder = os.path.join(base, "model")
    compile_model, play_lanefit, lanefit_dat = model_commands(untrimmed_path, model_folder,
                                                              LANEFIT["name"])
    _, play_tone, model_dat = model_commands(params_path, model_folder, "tone")
    _, play_tone_rz, model_rz_dat = model_commands(params_path, model_folder, "tone_rz")
    found, untrimmed, params, residual = {}, None, None, None
    with Runs() as runs:
        for name, _, _, _ in decks:
            runs.start(name, ["ngspice", "-b", f"{name}.sp"], os.path.join(base, name),
                       f"{name}.log")
        runs.start("iverilog", compile_model, model_folder, "iverilog.log")

        while runs.live:
            name, seconds = runs.next()
            say(f"{name}: done in {seconds:.0f} s")

            # read the finished run
            if name == "dc":
                found[name] = dc_figures(base)
            elif name == "cx":
                found[name] = cx_figures(base)
            elif name in dict(SWITCHING_RUNS):
                found[name] = switching_figures(name, base)
            elif name == LANEFIT["name"]:
                (record,), _ = spice_outputs(name, base, ["tone.dat"])
                found[name] = lanefit_charges(record)
            elif name == "model_lanefit":
                found[name] = lanefit_charges(lanefit_dat)
            elif name == "tone":
                (tone_dat,), _ = spice_outputs("tone", base, ["tone.dat"])
                found[name] = tone_figures(tone_dat, "tone")
            elif name == "model":
                found[name] = tone_figures(model_dat, "tone")
            elif name == "tone_rz":
                (tone_rz_dat,), _ = spice_outputs("tone_rz", base, ["tone_rz.dat"])
                found[name] = tone_figures(tone_rz_dat, "tone_rz", rz=True)
            elif name == "model_rz":
                found[name] = tone_figures(model_rz_dat, "tone_rz", rz=True)
            else:
                found[name] = None

            # the parameters of the block benches, once their runs are in
            if untrimmed is None and all(run_name in found for run_name in PARAMETER_RUNS):
                untrimmed, residual = assemble(found)
                write_params(untrimmed_path, untrimmed)
                say(f"parameters before the lane trims written to {untrimmed_path}")

            # the model plays the lanefit record once it is compiled and has those parameters
            if untrimmed is not None and "iverilog" in found and "model_lanefit" not in found \
                    and "model_lanefit" not in runs.live:
                runs.start("model_lanefit", play_lanefit, model_folder, "model_lanefit.log")

            # the lane trims, once both lanefit records are in
            if params is None and LANEFIT["name"] in found and "model_lanefit" in found:
                transistor, codes = found[LANEFIT["name"]]
                model, _ = found["model_lanefit"]
                rise, fall, left = lane_trims(transistor, model, codes, lane_steps(untrimmed))
                found["trims"] = (rise, fall, left)
                params = trim_params(untrimmed, rise, fall)
                write_params(params_path, params)
                say(f"lane trims fitted (the fit leaves {left:.1%} of the difference); "
                    f"parameters written to {params_path}")

            # the model plays both tones once its delays are trimmed
            if not params_only and params is not None and "model" not in found \
                    and "model" not in runs.live:
                runs.start("model", play_tone, model_folder, "model.log")
                runs.start("model_rz", play_tone_rz, model_folder, "model_rz.log")

    expected = PARAMETER_RUNS + (LANEFIT["name"], "iverilog", "model_lanefit", "trims")
    expected += () if params_only else ("tone", "model", "tone_rz", "model_rz")
    missing = [name for name in expected if name not in found]
    if missing or params is None:
        raise BenchError(f"the bench ended without {', '.join(missing) or 'its parameters'}")
    return params, residual, found


def static_bench(base, header, netlist):
    """The dc run alone: the model's lane currents fitted to it, and their worst DNL."""
    folder = os.path.join(base, "dc")
    os.makedirs(folder, exist_ok=True)
    build_deck("benches/dc.sp", os.path.join(folder, "dc.sp"), header, netlist)
    seconds = run(["ngspice", "-b", "dc.sp"], folder, "dc.log")
    say(f"dc: done in {seconds:.0f} s")
    cells_p, cells_n, _, _, residual = dc_figures(base)
    figures = [("dnl_lsb", worst_dnl(cells_p, cells_n)), ("lane_fit_residual_na", residual * 1e9)]
    figures += [(f"i_p{k}_ua", cells_p[k] * 1e6) for k in range(LANES)]
    figures += [(f"i_n{k}_ua", cells_n[k] * 1e6) for k in range(LANES)]
    return figures


def main(argv=None):
    ap = argparse.ArgumentParser(description="The model bench (a signoff command bench).")
    mode = ap.add_mutually_exclusive_group()
    mode.add_argument("--params-only", action="store_true",
                      help="write the parameter file and stop (no model or transistor tone)")
    mode.add_argument("--static", action="store_true",
                      help="the dc run alone: the model's cell currents and their DNL")
    args = ap.parse_args(argv)
    handlers = {}
    try:
        base, header, netlist = (os.environ.get(v) for v in
                                 ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        if not (base and header and netlist):
            raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run it "
                             "through signoff)")
        for tool in ("ngspice", "iverilog", "vvp"):
            if not shutil.which(tool):
                raise BenchError(f"{tool} is not installed")
        start = time.time()

        # A signal must leave through the runs' with-block, which ends every run still going.
        for signum in (signal.SIGTERM, signal.SIGHUP):
            handlers[signum] = signal.signal(signum, stop_on_signal)

        if args.static:
            figures = static_bench(base, header, netlist)
            figures.append(("run_s", time.time() - start))
            for name, value in figures:
                print(f"{name} = {value:.6g}")
            return 0

        params, residual, found = bench(base, header, netlist, args.params_only)
        dnl = worst_dnl([params[f"i_p{k}"] for k in range(LANES)],
                        [params[f"i_n{k}"] for k in range(LANES)])
        figures = [("dnl_lsb", dnl), ("lane_fit_residual_na", residual * 1e9)]
        rise, fall, left = found["trims"]
        trims = [(f"lane_trim_rise{k}_ps", rise[k] * 1e12) for k in range(LANES)]
        trims += [(f"lane_trim_fall{k}_ps", fall[k] * 1e12) for k in range(LANES)]
        trims.append(("lane_trim_left", left))

        if not args.params_only:
            model_sfdr, model_spur, model_bin = found["model"]
            tone_sfdr, tone_spur, tone_bin = found["tone"]
            model_rz_sfdr, model_rz_spur, model_rz_bin = found["model_rz"]
            tone_rz_sfdr, tone_rz_spur, tone_rz_bin = found["tone_rz"]
            figures = [("sfdr_gap_db", gap(model_sfdr, tone_sfdr)),
                       ("error_spur_gap_db", gap(model_spur, tone_spur)),
                       ("rz_sfdr_gap_db", gap(model_rz_sfdr, tone_rz_sfdr)),
                       ("rz_error_spur_gap_db", gap(model_rz_spur, tone_rz_spur))] + figures + [
                       ("model_sfdr_db", model_sfdr), ("model_error_spur_dbc", model_spur),
                       ("tone_sfdr_db", tone_sfdr), ("tone_error_spur_dbc", tone_spur),
                       ("model_rz_sfdr_db", model_rz_sfdr),
                       ("model_rz_error_spur_dbc", model_rz_spur),
                       ("tone_rz_sfdr_db", tone_rz_sfdr), ("tone_rz_error_spur_dbc", tone_rz_spur),
                       ("model_error_spur_bin", model_bin), ("tone_error_spur_bin", tone_bin),
                       ("model_rz_error_spur_bin", model_rz_bin),
                       ("tone_rz_error_spur_bin", tone_rz_bin)]
        figures += trims + readable(params)
        figures.append(("run_s", time.time() - start))
    except (BenchError, OSError) as e:
        say(f"failed: {e}")
        return 1
    except KeyboardInterrupt:
        say("failed: stopped by SIGINT")
        return 1
    finally:
        for signum, handler in handlers.items():
            signal.signal(signum, handler)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
