#!/usr/bin/env python3
"""SFDR of a coherent DAC tone record from an ngspice wrdata file.

    python3 scripts/sfdr.py WAVE --period SECONDS --samples 128 --bin 31

WAVE holds two columns, time and v(outp)-v(outn) (ngspice `wrdata FILE v(outp)-v(outn)`).
The record is the last SAMPLES periods, [t_end - SAMPLES*PERIOD, t_end]. It is resampled to 32
points a period by linear interpolation (at the middle of each 1/32 of a period, so a held step
between periods is never sampled on its edge), and transformed with no window. The tone is bin
BIN of the record; the spurs are bins 1..SAMPLES/2 except BIN (DC and everything above fs/2,
where the held waveform's images lie, are left out).

    sfdr_db  = 20 log10(|X[BIN]| / max |X[spur]|)
    spur_bin = the bin of that largest spur

A missing, short, non-monotonic, garbled or non-finite file exits non-zero with one line on stderr.
"""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wavefile  # noqa: E402

POINTS_PER_PERIOD = 32


class RecordError(Exception):
    """The input cannot give an SFDR."""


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
        db, worst, _ = measure(a.wave, a.period, a.samples, a.bin)
    except RecordError as e:
        sys.stderr.write(f"sfdr.py: {e}\n")
        return 1
    print(f"sfdr_db = {db:.3f}")
    print(f"spur_bin = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
