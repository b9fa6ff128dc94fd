#!/usr/bin/env python3
"""Model spectra and INL histograms"""
import argparse
import glob
import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import inl  # noqa: E402
import model_bench as mb  # noqa: E402
import patterns  # noqa: E402
import sfdr  # noqa: E402

LONG = {"samples": 1024, "cycles": 251}


class FigureError(Exception):
    """A figure cannot be made."""


def say(text):
    sys.stderr.write(f"model_figures: {text}\n")
    sys.stderr.flush()


def read_params(path):
    """The model parameter file written by scripts/model_bench.py, as a dict."""
    params = {}
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise FigureError(f"cannot read {path}: {e.strerror}")
    for n, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            name, value = fields[0], float(fields[1])
        except (IndexError, ValueError):
            raise FigureError(f"{path}:{n}: garbled line {line!r}")
        if len(fields) != 2 or not math.isfinite(value):
            raise FigureError(f"{path}:{n}: garbled line {line!r}")
        params[name] = value
    missing = [n for n in mb.parameter_names() if n not in params]
    if missing:
        raise FigureError(f"{path}: missing {', '.join(missing)}")
    return params


# --- 1024-sample spectra ---

def long_words(folder, rz=False):
    """A words file of the 1024-sample tone, played as the tone bench plays its record (in RZ
    mode from reset where RZ); its timing (period, t_data, t_stop)."""
    record = patterns.tone_record(LONG["samples"], LONG["cycles"])
    lead = patterns.LEAD_IN
    words = [record[(i - lead) % len(record)] for i in range(lead + len(record) + 4)]
    period = 1e-9
    first_edge = patterns.edge(patterns.FIRST_CAPTURE_EDGE + 2, period)
    t_data = patterns.edge(patterns.FIRST_CAPTURE_EDGE - 2, period) + 0.5 * period
    t_stop = first_edge + (lead + len(record)) * period + 0.5 * period
    path = os.path.join(folder, "long_rz_words.txt" if rz else "long_words.txt")
    mark = " rz" if rz else ""
    with open(path, "w") as f:
        f.write(f"# 1024-sample tone, {LONG['cycles']} cycles\n# period {period:.6e}\n"
                f"# first_edge {first_edge:.6e}\n")
        f.write("\n".join(f"{w}{mark}" for w in words) + "\n")
    return path, period, t_data, t_stop


def long_play(vvp, params_path, folder, corner, rz):
    """Start the model's 1024-sample tone at one corner; the run and its record."""
    words, period, t_data, t_stop = long_words(folder, rz)
    name = f"long_{'rz_' if rz else ''}{corner}"
    out = os.path.join(folder, f"{name}.dat")
    say(f"{corner}: model, {LONG['samples']} samples, {'RZ' if rz else 'NRZ'}")
    command = ["vvp", "-n", vvp, f"+model_params={params_path}", f"+words={words}", f"+out={out}",
               f"+period={period:.6e}",
               f"+t_reset={patterns.RST_RISE_T * period + patterns.DATA_EDGE / 2:.6e}",
               f"+t_data={t_data + patterns.DATA_EDGE / 2:.6e}", f"+t_stop={t_stop:.6e}"]
    if rz:
        command.append("+rz_rise=0")
    log = open(os.path.join(folder, f"{name}.log"), "w")
    return subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT), out


def long_figures(out, folder, corner, rz):
    """(sfdr_db, error_spur_dbc, spectrum in dBc) of a finished 1024-sample record."""
    words, period, _, _ = long_words(folder, rz)
    n, tone_bin = LONG["samples"], LONG["cycles"]
    try:
        t, v = sfdr.read_wave(out)
        y = sfdr.resample(t, v, period, n)
        mag = sfdr.spectrum(y, n)
        db, _ = sfdr.sfdr(mag, tone_bin)
        err, _ = sfdr.error_spur(y, sfdr.record_codes(words, n), n, tone_bin, rz=rz)
    except sfdr.RecordError as e:
        raise FigureError(f"{corner}, {'RZ' if rz else 'NRZ'}: {e}")
    return db, err, 20 * np.log10(np.maximum(mag, 1e-30) / mag[tone_bin])


def spectra(args):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    work = os.path.abspath(args.work)
    os.makedirs(work, exist_ok=True)
    vvp = os.path.join(work, "model.vvp")
    mb.run(["iverilog", "-g2012", "-o", vvp] + [os.path.join(mb.ROOT, s) for s in mb.MODEL_SOURCES],
           work, "iverilog.log")
    corners = []
    for item in args.params:
        corner, _, path = item.partition("=")
        if not path:
            raise FigureError(f"--params takes CORNER=FILE, not {item!r}")
        read_params(path)
        corners.append((corner, os.path.abspath(path)))

    # Play every corner in both modes side by side, one thread each
    runs = {(corner, rz): long_play(vvp, path, work, corner, rz)
            for corner, path in corners for rz in (False, True)}
    failed = []
    for (corner, rz), (p, _) in runs.items():
        if p.wait() != 0:
            failed.append(f"{corner} {'RZ' if rz else 'NRZ'} (exit {p.returncode})")
    if failed:
        raise FigureError(f"model runs failed: {', '.join(failed)}; see the logs in {work}")

    fig, axes = plt.subplots(len(corners), 2, figsize=(7.6, 1.6 + 1.3 * len(corners)),
                             sharex=True, squeeze=False)
    for row, (corner, _) in enumerate(corners):
        for column, rz in enumerate((False, True)):
            db, err, spectrum = long_figures(runs[(corner, rz)][1], work, corner, rz)
            mode = "rz_" if rz else ""
            print(f"{corner}_{mode}sfdr_db = {db:.3f}")
            print(f"{corner}_{mode}error_spur_dbc = {err:.3f}")
            ax = axes[row, column]
            bins = np.arange(1, len(spectrum))
            ax.vlines(bins, -120, spectrum[1:], linewidth=0.5)
            ax.set_ylim(-100, 5)
            ax.set_ylabel("dBc")
            ax.set_title(f"{corner}, {'RZ' if rz else 'NRZ'}: SFDR {db:.1f} dB, "
                         f"error spur {err:.1f} dBc", fontsize=8)
    for column in (0, 1):
        axes[-1, column].set_xlabel(f"bin of {LONG['samples']} (tone at {LONG['cycles']})")
    fig.tight_layout()
    fig.savefig(args.png, dpi=80)
    say(f"wrote {args.png}")


# --- INL and DNL over mismatch ---

def draw_linearity(cells_p, cells_n, sigma, draws, seed):
    """Worst |INL| and |DNL| in LSB of DRAWS mismatch draws of the model's static transfer:
    each unit's current gets its own normal draw of relative SIGMA, so a cell of n units moves
    by SIGMA / sqrt(n), on whichever side it is steered."""
    rng = np.random.default_rng(seed)
    cells_p, cells_n = np.asarray(cells_p, float), np.asarray(cells_n, float)
    spread = sigma / np.sqrt(np.array(mb.UNITS, float))
    worst_inl, worst_dnl = np.empty(draws), np.empty(draws)
    for d in range(draws):
        scale = 1.0 + spread * rng.standard_normal(mb.LANES)
        i_p, i_n = mb.static_transfer(cells_p * scale, cells_n * scale)
        inl_p, dnl_p, _ = inl.linearity(i_p)
        inl_n, dnl_n, _ = inl.linearity(-i_n)
        worst_inl[d] = inl.worst(inl_p, inl_n)
        worst_dnl[d] = inl.worst(dnl_p, dnl_n)
    return worst_inl, worst_dnl


def transistor_samples(paths):
    """inl_lsb and dnl_lsb of each dc bench record."""
    found = []
    for path in paths:
        try:
            figures = inl.measure(inl.read_record(path))
        except inl.RecordError as e:
            raise FigureError(f"{path}: {e}")
        found.append((figures["inl_lsb"], figures["dnl_lsb"]))
    return np.array(found)


def inl_histogram(args):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    params = read_params(args.params)
    if args.draws < 1000:
        raise FigureError("take at least 1000 draws")
    if not args.sigma_pct > 0:
        raise FigureError("--sigma-pct must be positive")
    paths = sorted(p for pattern in args.dc for p in glob.glob(pattern))
    if not paths:
        raise FigureError("no dc.dat of the transistor samples was found")
    cells_p = [params[f"i_p{k}"] for k in range(mb.LANES)]
    cells_n = [params[f"i_n{k}"] for k in range(mb.LANES)]
    say(f"{args.draws} draws, unit sigma {args.sigma_pct} %")
    worst_inl, worst_dnl = draw_linearity(cells_p, cells_n, args.sigma_pct / 100, args.draws, args.seed)
    samples = transistor_samples(paths)
    say(f"{len(samples)} transistor samples")

    for name, values, limit in (("inl", worst_inl, 0.5), ("dnl", worst_dnl, 0.3)):
        print(f"model_{name}_median_lsb = {np.median(values):.4f}")
        print(f"model_{name}_p99_lsb = {np.percentile(values, 99):.4f}")
        print(f"model_{name}_max_lsb = {np.max(values):.4f}")
        print(f"model_{name}_over_limit_pct = {100 * np.mean(values > limit):.3f}")
    print(f"transistor_inl_max_lsb = {np.max(samples[:, 0]):.4f}")
    print(f"transistor_dnl_max_lsb = {np.max(samples[:, 1]):.4f}")
    print(f"transistor_samples = {len(samples)}")

    fig, axes = plt.subplots(1, 2, figsize=(7.2, 2.8))
    for ax, values, column, name, limit in ((axes[0], worst_inl, 0, "INL", 0.5),
                                            (axes[1], worst_dnl, 1, "DNL", 0.3)):
        ax.hist(values, bins=40, density=True, color="0.6", label=f"model, {args.draws} draws")
        for i, x in enumerate(samples[:, column]):
            ax.axvline(x, color="C3", linewidth=0.8, label="transistors, dc bench" if i == 0 else None)
        ax.axvline(limit, color="k", linestyle="--", linewidth=0.8, label="limit")
        ax.set_xlabel(f"worst |{name}|, LSB")
    axes[0].set_ylabel("density")
    axes[1].legend(fontsize=7)
    fig.suptitle(f"typical corner, unit sigma {args.sigma_pct} %", fontsize=9)
    fig.tight_layout()
    fig.savefig(args.png, dpi=80)
    say(f"wrote {args.png}")


def main(argv=None):
    ap = argparse.ArgumentParser(description="Spectra and INL histograms from the model.")
    sub = ap.add_subparsers(dest="what", required=True)
    sp = sub.add_parser("spectra", help="1024-sample spectra at each corner's parameters")
    sp.add_argument("--params", nargs="+", required=True, help="CORNER=FILE, one for each corner")
    sp.add_argument("--work", required=True, help="folder for the model runs")
    sp.add_argument("--png", required=True)
    hp = sub.add_parser("inl-histogram", help="INL and DNL over mismatch draws")
    hp.add_argument("--params", required=True, help="model parameter file of the corner")
    hp.add_argument("--sigma-pct", type=float, required=True, help="unit current sigma, %%")
    hp.add_argument("--draws", type=int, default=2000)
    hp.add_argument("--seed", type=int, default=1)
    hp.add_argument("--png", required=True)
    hp.add_argument("dc", nargs="+", help="dc.dat records (or patterns) of the transistor samples")
    args = ap.parse_args(argv)
    try:
        spectra(args) if args.what == "spectra" else inl_histogram(args)
    except (FigureError, mb.BenchError) as e:
        say(f"failed: {e}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
