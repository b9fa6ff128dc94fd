#!/usr/bin/env python3
"""Spectrum PNG of a coherent DAC tone record."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sfdr  # noqa: E402


def main(argv=None):
    p = argparse.ArgumentParser(description="Spectrum PNG of a coherent tone record.")
    p.add_argument("wave")
    p.add_argument("--period", type=float, required=True)
    p.add_argument("--samples", type=int, required=True)
    p.add_argument("--bin", type=int, required=True)
    p.add_argument("--out", required=True, help="PNG file to write")
    p.add_argument("--title", default="")
    a = p.parse_args(argv)
    sfdr.arguments([a.wave, "--period", repr(a.period), "--samples", str(a.samples),
                    "--bin", str(a.bin)])
    try:
        db, worst, mag = sfdr.measure(a.wave, a.period, a.samples, a.bin)
    except sfdr.RecordError as e:
        sys.stderr.write(f"spectrum_png.py: error: {e}\n")
        return 1
    sys.stderr.write(f"spectrum_png.py: measured {a.wave}\n")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    k = np.arange(1, a.samples // 2 + 1)
    dbc = 20 * np.log10(np.maximum(mag[k], 1e-15 * mag[a.bin]) / mag[a.bin])
    fs = 1.0 / a.period
    f_mhz = k * fs / a.samples / 1e6
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    floor = min(-80.0, float(np.floor(dbc.min() / 10) * 10))
    ax.vlines(f_mhz, floor, dbc, color="tab:blue", lw=1.2)
    ax.plot(f_mhz[a.bin - 1], 0, "o", color="tab:green", label=f"tone, bin {a.bin}")
    ax.plot(f_mhz[worst - 1], dbc[worst - 1], "v", color="tab:red",
            label=f"largest spur, bin {worst}: SFDR {db:.1f} dB")
    ax.set_ylim(floor, 5)
    ax.set_xlim(0, fs / 2 / 1e6)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("dBc")
    ax.set_title(a.title or f"{a.samples}-sample record, fs = {fs / 1e9:g} GS/s")
    ax.grid(alpha=0.3)
    ax.legend(loc="upper right", fontsize=8)
    fig.tight_layout()
    fig.savefig(a.out)
    sys.stderr.write(f"spectrum_png.py: wrote {a.out}\n")
    print(f"sfdr_db = {db:.3f}")
    print(f"spur_bin = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
