#!/usr/bin/env python3
"""NRZ and RZ spectra to 2 fs with their sinc envelopes."""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sfdr  # noqa: E402

FLOOR_DBC = -90.0      # bins below this are drawn at the floor
TOP_FS = 2             # the spectra run to 2 fs, RZ's first null


def progress(message):
    print(f"rz_spectra_png.py: {message}", file=sys.stderr)


def spectrum_to(y, samples, top_bin):
    """|X[k]| for record bins k = 0..TOP_BIN of Y, SAMPLES periods at 32 points a period."""
    if len(y) != sfdr.POINTS_PER_PERIOD * samples:
        raise sfdr.RecordError(f"{len(y)} points, need {sfdr.POINTS_PER_PERIOD * samples} "
                               f"({sfdr.POINTS_PER_PERIOD} a period for {samples} periods)")
    if top_bin > len(y) // 2:
        raise sfdr.RecordError(f"bin {top_bin} lies above the resampled record's Nyquist bin "
                               f"{len(y) // 2}")
    return np.abs(np.fft.rfft(np.asarray(y)))[: top_bin + 1]


def envelope_db(f, period, rz, f0):
    """The mode's hold envelope at F in dB, 0 dB at the NRZ tone F0: |sinc(f T)| for NRZ,
    0.5 |sinc(f T / 2)| for RZ (-inf at a null)."""
    f = np.asarray(f, dtype=float)
    shape = 0.5 * np.abs(np.sinc(f * period / 2)) if rz else np.abs(np.sinc(f * period))
    with np.errstate(divide="ignore"):
        return 20 * np.log10(shape / abs(np.sinc(f0 * period)))


def check_tone(mag, samples, tone_bin, name):
    """RecordError unless TONE_BIN is the largest of bins 1..SAMPLES/2 of MAG."""
    band = mag[1: samples // 2 + 1]
    largest = 1 + int(np.argmax(band))
    if not mag[tone_bin] > 0 or largest != tone_bin:
        above = (20 * math.log10(mag[largest] / mag[tone_bin]) if mag[tone_bin] > 0
                 else math.inf)
        raise sfdr.RecordError(f"no tone at bin {tone_bin} in the {name} record: bin {largest} "
                               f"is {above:.1f} dB above it")


def figures(nrz_mag, rz_mag, samples, tone_bin):
    """The printed levels in dBc against the NRZ tone: both tones, and both images at
    fs - f0 and fs + f0."""
    for mag, name in ((nrz_mag, "NRZ"), (rz_mag, "RZ")):
        check_tone(mag, samples, tone_bin, name)
    reference = nrz_mag[tone_bin]

    def dbc(mag, k):
        return 20 * math.log10(mag[k] / reference) if mag[k] > 0 else -math.inf

    bins = {"tone": tone_bin, "image": samples - tone_bin, "image2": samples + tone_bin}
    out = {}
    for label, k in bins.items():
        out[f"nrz_{label}_dbc"] = dbc(nrz_mag, k)
        out[f"rz_{label}_dbc"] = dbc(rz_mag, k)
    return out


def read_spectrum(path, period, samples, top_bin, name):
    t, v = sfdr.read_wave(path)
    progress(f"read {len(t)} points to {t[-1] * 1e9:.1f} ns from {path} ({name})")
    try:
        return spectrum_to(sfdr.resample(t, v, period, samples), samples, top_bin)
    except sfdr.RecordError as e:
        raise sfdr.RecordError(f"{path}: {e}")


def arguments(argv):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("nrz", help="wrdata record of the NRZ tone")
    p.add_argument("rz", help="wrdata record of the RZ tone")
    p.add_argument("--period", type=float, required=True, help="sample period, seconds")
    p.add_argument("--samples", type=int, required=True, help="record length, periods (even)")
    p.add_argument("--bin", type=int, required=True, help="tone bin of the record")
    p.add_argument("--out", required=True, help="PNG file to write")
    p.add_argument("--title", default="")
    a = p.parse_args(argv)
    if not (a.period > 0 and math.isfinite(a.period)):
        p.error("--period must be a positive number of seconds")
    if a.samples < 4 or a.samples % 2:
        p.error("--samples must be even and at least 4")
    if not 1 <= a.bin < a.samples // 2:
        p.error("--bin must lie in 1..samples/2 - 1")
    return a


def main(argv=None):
    a = arguments(argv)
    top = TOP_FS * a.samples
    try:
        nrz = read_spectrum(a.nrz, a.period, a.samples, top, "NRZ")
        rz = read_spectrum(a.rz, a.period, a.samples, top, "RZ")
        result = figures(nrz, rz, a.samples, a.bin)
    except sfdr.RecordError as e:
        print(f"rz_spectra_png.py: error: {e}", file=sys.stderr)
        return 1
    progress(f"spectra of the last {a.samples} periods to bin {top}, tone in bin {a.bin}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Scale both spectra to the NRZ tone
    fs = 1.0 / a.period
    k = np.arange(1, top + 1)
    f_ghz = k * fs / a.samples / 1e9
    f0 = a.bin * fs / a.samples
    reference = nrz[a.bin]
    with np.errstate(divide="ignore"):
        levels = {name: np.maximum(20 * np.log10(mag[k] / reference), FLOOR_DBC)
                  for name, mag in (("NRZ", nrz), ("RZ", rz))}

    # Draw the bins and the envelopes
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    colours = {"NRZ": "tab:blue", "RZ": "tab:orange"}
    ax.vlines(f_ghz, FLOOR_DBC, levels["NRZ"], color=colours["NRZ"], lw=1.0, label="NRZ bins")
    ax.plot(f_ghz, levels["RZ"], "o", ms=2.5, color=colours["RZ"], label="RZ bins")
    f_fine = np.linspace(0, TOP_FS * fs, 2001)
    for name, rz_mode, text in (("NRZ", False, "|sinc(fT)|"), ("RZ", True, "0.5 |sinc(fT/2)|")):
        envelope = np.maximum(envelope_db(f_fine, a.period, rz_mode, f0), FLOOR_DBC)
        ax.plot(f_fine / 1e9, envelope, "--", lw=1.0, color=colours[name],
                label=f"{name} envelope {text}")

    # Mark half fs and the nulls
    marks = {fs / 2: "fs/2", fs: "fs, NRZ null", 2 * fs: "2 fs, RZ null"}
    for f in marks:
        ax.axvline(f / 1e9, color="gray", lw=0.8, ls=":")
    top_axis = ax.secondary_xaxis("top")
    top_axis.set_xticks([f / 1e9 for f in marks], list(marks.values()), fontsize=7)
    ax.set_xlim(0, TOP_FS * fs / 1e9)
    ax.set_ylim(FLOOR_DBC, 20)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dBc (NRZ tone)")
    ax.set_title(a.title or f"NRZ and RZ, {a.bin}/{a.samples} fs at {fs / 1e9:g} GS/s",
                 fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(loc="upper center", ncol=2, fontsize=7, framealpha=0.9)
    fig.tight_layout()
    try:
        fig.savefig(a.out)
    except OSError as e:
        print(f"rz_spectra_png.py: error: cannot write {a.out}: {e.strerror}", file=sys.stderr)
        return 1
    progress(f"wrote {a.out}")

    for name, value in result.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
