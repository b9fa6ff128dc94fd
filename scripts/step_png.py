#!/usr/bin/env python3
"""Full-scale step PNG of the step bench."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import step  # noqa: E402
import wavefile  # noqa: E402

BEFORE = 0.2e-9        # shown before the retiming edge
AFTER = 0.8e-9         # shown after it


def progress(message):
    print(f"step_png.py: {message}", file=sys.stderr)


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("wave", help="step.dat of the step bench")
    p.add_argument("words", help="benches/step_words.txt")
    p.add_argument("--out", required=True, help="PNG file to write")
    p.add_argument("--title", default="")
    a = p.parse_args(argv)
    try:
        meta, codes = wavefile.read_words(a.words)
        t, vout, vclk = step.read_wave(a.wave)
        progress(f"read {len(t)} points from {a.wave}")

        r = step.measure(t, vout, vclk, meta["period"], meta["first_edge"], codes)
        progress("measured both full-scale steps")
    except (step.MeasureError, wavefile.WaveError) as e:
        print(f"step_png.py: error: {e}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # draw each step from its retiming edge, whole above and near its final value below
    lsb = r["lsb_run_mv"] * 1e-3
    panels = (("63 -> 0", r["fall"], r["final_fall"], r["settle_fall_ps"]),
              ("0 -> 63", r["rise"], r["final_rise"], r["settle_rise_ps"]))
    fig, axes = plt.subplots(2, 2, figsize=(7.2, 4.8), dpi=100, sharex=True)
    for column, (name, (first, _), final, settle_ps) in enumerate(panels):
        edge = r["edges"][first]
        window = (t >= edge - BEFORE) & (t <= edge + AFTER)
        x = (t[window] - edge) * 1e12
        top, bottom = axes[0, column], axes[1, column]
        top.plot(x, vout[window] * 1e3, color="tab:blue", lw=1.2)
        top.set_title(f"{name}: settled in {settle_ps:.1f} ps", fontsize=9)
        top.set_ylabel("v(outp) - v(outn) (mV)")
        bottom.plot(x, (vout[window] - final) / lsb, color="tab:blue", lw=1.2)
        bottom.axhspan(-0.5, 0.5, color="tab:green", alpha=0.25, label="0.5 LSB band")
        bottom.set_ylim(-4, 4)
        bottom.set_ylabel("error (LSB)")
        bottom.set_xlabel("time from the retiming edge (ps)")
        for ax in (top, bottom):
            ax.axvline(0, color="tab:red", lw=1, label="retiming edge")
            ax.axvline(settle_ps, color="tab:gray", lw=1, ls="--", label="enters the band")
            ax.grid(alpha=0.3)
            ax.tick_params(labelsize=7)
        bottom.legend(loc="lower right", fontsize=6)
    fig.suptitle(a.title or "full-scale step", fontsize=9)
    fig.tight_layout()
    fig.savefig(a.out)
    progress(f"wrote {a.out}")

    print(f"settle_fall_ps = {r['settle_fall_ps']:.1f}")
    print(f"settle_rise_ps = {r['settle_rise_ps']:.1f}")
    print(f"lsb_run_mv = {r['lsb_run_mv']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
