#!/usr/bin/env python3
"""Two-stage output network against the single stage."""
import argparse
import math
import re
import sys

import numpy as np

R_LOAD = 50.0          # R_m = 100 ohm beside the bench's 100 ohm
C_BENCH = 0.5e-12      # the bench's capacitor on each output
BAND = 1.0 / 126       # 0.5 LSB of a 63 LSB step


class NetworkError(Exception):
    pass


def progress(message):
    print(f"network_png.py: {message}", file=sys.stderr)


def read_figures(path, names):
    """The named `name = number` figures of a bench log, as floats."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise NetworkError(f"cannot read {path}: {e.strerror}")
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
        if not found:
            raise NetworkError(f"{path}: no figure {name}")
        try:
            value = float(found[-1])
        except ValueError:
            raise NetworkError(f"{path}: {name} is not a number: {found[-1]}")
        if not (math.isfinite(value) and value > 0):
            raise NetworkError(f"{path}: {name} = {found[-1]} is not a positive capacitance")
        values[name] = value
    return values


def coefficients(r_load, r_x, c_x, c_o):
    """b1 and b2 of 1 + b1 s + b2 s^2, the network's denominator."""
    return r_load * (c_x + c_o) + r_x * c_x, r_load * r_x * c_x * c_o


def time_constants(b1, b2):
    """The poles as time constants, slowest first (one pole where b2 is zero)."""
    if b2 == 0:
        return (b1,)
    root = math.sqrt(b1 * b1 - 4 * b2)
    return ((b1 + root) / 2, (b1 - root) / 2)


def step_response(t, taus, tau_zero=0.0):
    """Unit step response of (1 + s tau_zero) / prod(1 + s tau), for one or two real poles."""
    t = np.asarray(t, dtype=float)
    if len(taus) == 1:
        (tau,) = taus
        return 1 - (1 - tau_zero / tau) * np.exp(-t / tau)
    tau1, tau2 = taus
    return (1 - (tau1 - tau_zero) / (tau1 - tau2) * np.exp(-t / tau1)
            + (tau2 - tau_zero) / (tau1 - tau2) * np.exp(-t / tau2))


def crossing(t, y, level):
    """First time the response reaches LEVEL, interpolated."""
    i = int(np.argmax(y >= level))
    if y[i] < level or i == 0:
        raise NetworkError(f"the response never reaches {level:g} in the window")
    return float(t[i - 1] + (level - y[i - 1]) / (y[i] - y[i - 1]) * (t[i] - t[i - 1]))


def settling(t, y, band=BAND):
    """Last time the response is outside 1 +- BAND, interpolated."""
    outside = np.nonzero(np.abs(y - 1) > band)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    if k + 1 >= len(t):
        raise NetworkError("the response does not settle in the window")
    edge = 1 + math.copysign(band, y[k] - 1)
    return float(t[k] + (y[k] - edge) / (y[k] - y[k + 1]) * (t[k + 1] - t[k]))


def cases(c_x, c_o, r_x):
    """Name, b1, b2, time constants and zero of each case."""
    out = []
    b1, b2 = coefficients(R_LOAD, r_x, c_x, c_o)
    taus = time_constants(b1, b2)
    out.append((f"X cells, R_x = {r_x:g} ohm", b1, b2, taus, 0.0))
    out.append((f"output-node cells, R_x = {r_x:g} ohm", b1, b2, taus, r_x * c_x))
    b1, b2 = coefficients(R_LOAD, 0.0, c_x, c_o)
    out.append(("single stage, R_x = 0", b1, b2, time_constants(b1, b2), 0.0))
    return out


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("log", help="run.log of the cx bench (cx_on_ff, co_cells_on_ff)")
    p.add_argument("--rx", type=float, default=10.0, help="R_x, ohm")
    p.add_argument("--out", required=True, help="PNG file to write")
    p.add_argument("--title", default="")
    a = p.parse_args(argv)
    try:
        figures = read_figures(a.log, ("cx_on_ff", "co_cells_on_ff"))
        c_x = figures["cx_on_ff"] * 1e-15
        c_o = figures["co_cells_on_ff"] * 1e-15 + C_BENCH
        progress(f"C_x {c_x * 1e15:.1f} fF, C_o {c_o * 1e15:.1f} fF with the bench's 0.5 pF")

        # find each case's poles, delay and settling from its transfer function
        t = np.linspace(0, 400e-12, 40001)
        rows = []
        for name, b1, b2, taus, tau_zero in cases(c_x, c_o, a.rx):
            y = step_response(t, taus, tau_zero)
            rows.append((name, b1, b2, taus, y, crossing(t, y, 0.5), settling(t, y)))
        progress(f"solved {len(rows)} cases")
    except NetworkError as e:
        print(f"network_png.py: error: {e}", file=sys.stderr)
        return 1

    # draw the step responses beside the table
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (ax, table_ax) = plt.subplots(1, 2, figsize=(9.6, 3.6), dpi=100,
                                       gridspec_kw={"width_ratios": [1.1, 1]})
    styles = ["-", "--", ":"]
    for (name, _, _, _, y, _, _), style in zip(rows, styles):
        ax.plot(t * 1e12, y, style, lw=1.4, label=name)
    ax.axhspan(1 - BAND, 1 + BAND, color="tab:green", alpha=0.2, label="0.5 LSB of full scale")

    # zoom on the 50 % crossing, where the cell groups part by about R_x C_x
    inset = ax.inset_axes([0.45, 0.38, 0.5, 0.3])
    for (_, _, _, _, y, _, _), style in zip(rows, styles):
        inset.plot(t * 1e12, y, style, lw=1.2)
    t50 = [row[5] * 1e12 for row in rows]
    inset.set_xlim(min(t50) - 2, max(t50) + 2)
    inset.set_ylim(0.45, 0.55)
    inset.tick_params(labelsize=6)
    inset.grid(alpha=0.3)
    ax.set_xlim(0, 250)
    ax.set_ylim(0, 1.05)
    ax.set_xlabel("time after the current step (ps)")
    ax.set_ylabel("output / final value")
    ax.grid(alpha=0.3)
    ax.legend(loc="lower right", fontsize=6)
    cells = []
    for name, b1, b2, taus, _, t50, t_settle in rows:
        tau2 = f"{taus[1] * 1e12:.2f}" if len(taus) > 1 else "none"
        cells.append([name, f"{b1 * 1e12:.1f}", f"{b2 * 1e24:.1f}", f"{taus[0] * 1e12:.1f}", tau2,
                      f"{t50 * 1e12:.1f}", f"{t_settle * 1e12:.1f}"])
    table_ax.axis("off")
    table = table_ax.table(cellText=cells, loc="center",
                           colLabels=["case", "b1 ps", "b2 ps^2", "tau1 ps", "tau2 ps",
                                      "50 % ps", "0.5 LSB ps"])
    table.auto_set_font_size(False)
    table.set_fontsize(7)
    table.auto_set_column_width(list(range(7)))
    table.scale(1, 1.6)
    fig.suptitle(a.title or "two-stage network", fontsize=9)
    fig.tight_layout()
    fig.savefig(a.out)
    progress(f"wrote {a.out}")

    # print the table's figures
    keys = ("x", "out", "single")
    for key, (name, b1, b2, taus, _, t50, t_settle) in zip(keys, rows):
        print(f"{key}_b1_ps = {b1 * 1e12:.2f}")
        print(f"{key}_b2_ps2 = {b2 * 1e24:.3f}")
        print(f"{key}_tau1_ps = {taus[0] * 1e12:.2f}")
        if len(taus) > 1:
            print(f"{key}_tau2_ps = {taus[1] * 1e12:.3f}")
        print(f"{key}_t50_ps = {t50 * 1e12:.2f}")
        print(f"{key}_settle_ps = {t_settle * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
