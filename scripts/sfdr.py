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
    return np.interp(ts, t, v)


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


def record_codes(path, samples):
    """The last SAMPLES codes of a words file, as an array; RecordError unless the file holds at
    least SAMPLES codes and repeats with that period."""
    try:
        _, codes = wavefile.read_words(path)
    except wavefile.WaveError as e:
        raise RecordError(str(e))
    if len(codes) < samples:
        raise RecordError(f"{path}: {len(codes)} codes, need at least {samples}")
    for i in range(len(codes) - samples):
        if codes[i] != codes[i + samples]:
            raise RecordError(f"{path}: the codes do not repeat every {samples} words "
                              f"(word {i} is {codes[i]}, word {i + samples} is {codes[i + samples]})")
    return np.array(codes[-samples:])


def error_spur(y, codes, samples, tone_bin):
    """(error_spur_dbc, error_spur_bin) of the resampled output Y against the held CODES."""
    ideal = np.repeat(2.0 * codes - 63.0, POINTS_PER_PERIOD)

    # Align by the circular cross-correlation's peak (either sign).
    yc, xc = y - y.mean(), ideal - ideal.mean()
    corr = np.fft.irfft(np.fft.rfft(yc) * np.conj(np.fft.rfft(xc)), n=len(y))
    shift = int(np.argmax(np.abs(corr)))

    # Fit offset, gain and the short linear response.
    columns = [np.ones_like(y)] + [np.roll(ideal, shift + k) for k in TAPS]
    basis = np.column_stack(columns)
    coef, *_ = np.linalg.lstsq(basis, y, rcond=None)
    error = y - basis @ coef

    tone = spectrum(y, samples)[tone_bin]
    if not tone > 0:
        raise RecordError("no tone in the record (bin %d is zero)" % tone_bin)
    mag = spectrum(error, samples)
    spurs = [k for k in range(1, samples // 2 + 1) if k != tone_bin]
    worst = max(spurs, key=lambda k: mag[k])
    if not mag[worst] > 0:
        raise RecordError("the error is zero in every bin: the record matches exactly")
    return 20 * math.log10(mag[worst] / tone), worst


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
    a = p.parse_args(argv)
    if not (a.period > 0 and math.isfinite(a.period)):
        p.error("--period must be a positive number of seconds")
    if a.samples < 4 or a.samples % 2:
        p.error("--samples must be even and at least 4")
    if not 1 <= a.bin <= a.samples // 2:
        p.error("--bin must lie in 1..samples/2")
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
            err_db, err_bin = error_spur(y, record_codes(a.codes, a.samples), a.samples, a.bin)
            progress(f"error fitted against the held codes of {a.codes}")
    except RecordError as e:
        sys.stderr.write(f"sfdr.py: error: {e}\n")
        return 1
    print(f"sfdr_db = {db:.3f}")
    print(f"spur_bin = {worst}")
    if a.codes:
        print(f"error_spur_dbc = {err_db:.3f}")
        print(f"error_spur_bin = {err_bin}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
