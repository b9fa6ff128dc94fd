#!/usr/bin/env python3
"""SFDR and error spur of a coherent DAC tone record."""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wavefile  # noqa: E402

POINTS_PER_PERIOD = 32
TAPS = range(-2, 6)      # the error fit's linear response, in points around the alignment
SEARCH = range(POINTS_PER_PERIOD)   # the output's delays tried after the retiming edges, in points


class RecordError(Exception):
    """The input cannot give an SFDR."""


def progress(message):
    sys.stderr.write(f"sfdr.py: {message}\n")


def read_wave(path):
    """(time, value) arrays from a two-column wrdata file; RecordError on anything else."""
    try:
        a = wavefile.read_wrdata(path, ("time", "value"), 2)
    except wavefile.WaveError as e:
        raise RecordError(str(e))
    return a[:, 0], a[:, 1]


class Record(np.ndarray):
    """A resampled output that keeps its time axis: point i lies at t_start + (i + 0.5) step."""

    def __array_finalize__(self, source):
        self.t_start = getattr(source, "t_start", None)
        self.step = getattr(source, "step", None)

    def times(self):
        return self.t_start + (np.arange(len(self)) + 0.5) * self.step


def resample(t, v, period, samples):
    """The last SAMPLES periods at 32 points a period (mid-interval), linear interpolation."""
    t_end = t[-1]
    t_start = t_end - samples * period
    # Allow a rounding error of 1e-6 of a period at the start of the record.
    if t[0] > t_start + 1e-6 * period:
        have = (t_end - t[0]) / period
        raise RecordError(f"record too short: {have:.3f} periods, need {samples}")
    n = POINTS_PER_PERIOD * samples
    ts = t_start + (np.arange(n) + 0.5) * (period / POINTS_PER_PERIOD)
    y = np.interp(ts, t, v).view(Record)
    y.t_start, y.step = t_start, period / POINTS_PER_PERIOD
    return y


def spectrum(y, samples):
    """|X[k]| for record bins k = 0..SAMPLES/2 (bin k: k cycles in the record)."""
    return np.abs(np.fft.rfft(y))[: samples // 2 + 1]


def sfdr(mag, tone_bin):
    """(sfdr_db, spur_bin) from the magnitudes of bins 0..SAMPLES/2."""
    top = len(mag) - 1
    spurs = [k for k in range(1, top + 1) if k != tone_bin]
    worst = max(spurs, key=lambda k: mag[k])
    if not mag[tone_bin] > 0:
        raise RecordError("no tone in the record (bin %d is zero)" % tone_bin)
    if not mag[worst] > 1e-12 * mag[tone_bin]:
        raise RecordError("no spur above the numerical floor: SFDR is undefined")
    return 20 * math.log10(mag[tone_bin] / mag[worst]), worst


class Words:
    """Codes and modes of a words file; word j is retimed at first_edge + j period."""

    def __init__(self, path, meta, codes):
        self.path = path
        self.period = meta["period"]
        self.first_edge = meta["first_edge"]
        self.codes = np.array(codes)
        self.modes = meta["modes"]


def record_codes(path, samples):
    """Every word of a words file, as Words; RecordError unless the file holds at least SAMPLES
    codes and repeats with that period."""
    try:
        meta, codes = wavefile.read_words(path)
    except wavefile.WaveError as e:
        raise RecordError(str(e))
    if len(codes) < samples:
        raise RecordError(f"{path}: {len(codes)} codes, need at least {samples}")
    for i in range(len(codes) - samples):
        if codes[i] != codes[i + samples]:
            raise RecordError(f"{path}: the codes do not repeat every {samples} words "
                              f"(word {i} is {codes[i]}, word {i + samples} is {codes[i + samples]})")
    return Words(path, meta, codes)


class ErrorSpur(tuple):
    """(error_spur_dbc, error_spur_bin), with the alignment found beside them: the output's
    delay after the retiming edges in points (delay_points) and in seconds (delay)."""

    def __new__(cls, dbc, spur_bin, delay_points, delay):
        self = super().__new__(cls, (dbc, spur_bin))
        self.delay_points, self.delay = delay_points, delay
        return self


def ideal_record(words, times, delay, rz):
    """(values, word indices) of the ideal output at TIMES, DELAY seconds after each retiming
    edge: 2 code - 63 over the whole period (NRZ), or over its first half and 0 over its second
    (RZ)."""
    phase = (times - delay - words.first_edge) / words.period
    index = np.floor(phase).astype(int)
    if index[0] < 0 or index[-1] >= len(words.codes):
        raise RecordError(f"{words.path}: the record at a delay of {delay * 1e12:.1f} ps needs "
                          f"words {index[0]} to {index[-1]}, the file holds 0 to "
                          f"{len(words.codes) - 1}")
    value = 2.0 * words.codes[index] - 63.0
    if rz:
        value = np.where(phase - index < 0.5, value, 0.0)
    return value, index


def fit(y, words, rz):
    """(delay in points, word indices, residual) of the ideal record of WORDS fitted to the
    resampled output Y by offset, gain, the short linear response and, in RZ, the previous word."""
    times = y.times()
    output = np.asarray(y)

    def column(points):
        return ideal_record(words, times, points * y.step, rz)

    # Align within one period after the retiming edges
    # The whole record's correlation has two peaks 31 words apart that differ by about 1e-5
    # for this tone, so take the peak (either sign) among the delays the output can have.
    centred = output - output.mean()
    scores = []
    for points in SEARCH:
        x = column(points)[0]
        x = x - x.mean()
        norm = math.sqrt(float(x @ x))
        scores.append(abs(float(centred @ x)) / norm if norm > 0 else 0.0)
    shift = SEARCH[int(np.argmax(scores))]

    # Fit the columns by least squares
    columns = [np.ones(len(output))] + [column(shift + k)[0] for k in TAPS]
    if rz:
        columns.append(column(shift + POINTS_PER_PERIOD)[0])
    basis = np.column_stack(columns)
    coef, *_ = np.linalg.lstsq(basis, output, rcond=None)
    return shift, column(shift)[1], output - basis @ coef


def error_spur(y, words, samples, tone_bin, rz=False):
    """ErrorSpur of the resampled output Y (a Record from resample) against the ideal record of
    WORDS (from record_codes), NRZ or RZ."""
    if getattr(y, "t_start", None) is None:
        raise RecordError("the output has no time axis: take it from resample()")
    if abs(y.step * POINTS_PER_PERIOD - words.period) > 1e-6 * words.period:
        raise RecordError(f"{words.path}: word period {words.period:.6e} s, but the record is "
                          f"resampled at {y.step * POINTS_PER_PERIOD:.6e} s a period")
    shift, index, error = fit(y, words, rz)

    # Check the aligned words' mode
    mode = "RZ" if rz else "NRZ"
    wrong = [j for j in range(index[0], index[-1] + 1) if words.modes[j] != mode.lower()]
    if wrong:
        raise RecordError(f"{words.path}: word {wrong[0]} of the record is "
                          f"{words.modes[wrong[0]]}, but the fit is {mode}")

    tone = spectrum(y, samples)[tone_bin]
    if not tone > 0:
        raise RecordError("no tone in the record (bin %d is zero)" % tone_bin)
    mag = spectrum(error, samples)
    spurs = [k for k in range(1, samples // 2 + 1) if k != tone_bin]
    worst = max(spurs, key=lambda k: mag[k])
    if not mag[worst] > 0:
        raise RecordError("the error is zero in every bin: the record matches exactly")
    dbc = 20 * math.log10(mag[worst] / tone)

    # Refuse a record that the other mode fits better
    # The spur alone cannot tell: a wrong mode's error lands on the tone and above fs/2, and an
    # NRZ record fitted as RZ still reads about -53 dBc.
    other = fit(y, words, not rz)[2]
    if np.std(other) < np.std(error):
        raise RecordError(f"the record fits the {'NRZ' if rz else 'RZ'} ideal better than the "
                          f"{mode} one (residual {np.std(other) / np.std(y):.1%} against "
                          f"{np.std(error) / np.std(y):.1%} of the output's RMS; as {mode} it "
                          f"reads {dbc:.1f} dBc at bin {worst})")
    return ErrorSpur(dbc, worst, shift, shift * y.step)


def measure(path, period, samples, tone_bin):
    """(sfdr_db, spur_bin, magnitudes) of the file at PATH."""
    t, v = read_wave(path)
    mag = spectrum(resample(t, v, period, samples), samples)
    db, worst = sfdr(mag, tone_bin)
    return db, worst, mag


def arguments(argv):
    p = argparse.ArgumentParser(description="SFDR of a coherent tone record (ngspice wrdata).")
    p.add_argument("wave")
    p.add_argument("--period", type=float, required=True, help="sample period, seconds")
    p.add_argument("--samples", type=int, required=True, help="record length, periods (even)")
    p.add_argument("--bin", type=int, required=True, help="tone bin of the record")
    p.add_argument("--codes", help="words file of the played codes: also measure the error spur")
    p.add_argument("--rz", action="store_true",
                   help="fit the error against the RZ record (the words must be rz words)")
    a = p.parse_args(argv)
    if not (a.period > 0 and math.isfinite(a.period)):
        p.error("--period must be a positive number of seconds")
    if a.samples < 4 or a.samples % 2:
        p.error("--samples must be even and at least 4")
    if not 1 <= a.bin <= a.samples // 2:
        p.error("--bin must lie in 1..samples/2")
    if a.rz and not a.codes:
        p.error("--rz needs --codes")
    return a


def main(argv=None):
    a = arguments(argv)
    try:
        t, v = read_wave(a.wave)
        progress(f"read {len(t)} points to {t[-1] * 1e9:.1f} ns from {a.wave}")

        y = resample(t, v, a.period, a.samples)
        db, worst = sfdr(spectrum(y, a.samples), a.bin)
        progress(f"spectrum of the last {a.samples} periods, tone in bin {a.bin}")

        if a.codes:
            fit = error_spur(y, record_codes(a.codes, a.samples), a.samples, a.bin, rz=a.rz)
            progress(f"output aligned {fit.delay * 1e12:.1f} ps ({fit.delay_points} points) "
                     f"after the retiming edges")
            progress(f"error fitted against the {'RZ' if a.rz else 'held'} codes of {a.codes}")
    except RecordError as e:
        sys.stderr.write(f"sfdr.py: error: {e}\n")
        return 1
    print(f"sfdr_db = {db:.3f}")
    print(f"spur_bin = {worst}")
    if a.codes:
        print(f"error_spur_dbc = {fit[0]:.3f}")
        print(f"error_spur_bin = {fit[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
