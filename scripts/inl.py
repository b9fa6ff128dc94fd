#!/usr/bin/env python3
"""Static linearity of the DAC from the dc bench's record."""
import argparse
import math
import sys

import numpy as np

CODES = 64
COLUMNS = ("kk", "t", "ivss", "ilp", "iln", "vp", "vn")
TOL_SUM = 1e-4   # |I_p + I_n - T| / mean(T): what the two-resistor fit must explain
TOL_FIT = 1e-4   # |G_p V_p + G_n V_n - ivss| / max(ivss)


class RecordError(Exception):
    pass


def progress(message):
    print(f"inl.py: {message}", file=sys.stderr)


def read_record(path):
    """Read ngspice's `print ... > file` table: a header line 'Index name ...', then rows of
    index and values. Returns a dict of numpy arrays, one per column in COLUMNS."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise RecordError(f"cannot read {path}: {e.strerror}")
    names = None
    rows = []
    for n, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or set(line.strip()) <= {"-"}:
            continue
        if fields[0] == "Index":
            if names is not None:
                raise RecordError(f"{path}:{n}: a second header line")
            names = fields[1:]
            continue
        if names is None:
            continue  # the table's title lines
        if len(fields) != len(names) + 1:
            raise RecordError(f"{path}:{n}: {len(fields)} fields, expected {len(names) + 1}")
        try:
            values = [float(x) for x in fields]
        except ValueError:
            raise RecordError(f"{path}:{n}: not a number in {line.strip()!r}")
        if not all(math.isfinite(v) for v in values):
            raise RecordError(f"{path}:{n}: a value is not finite")
        rows.append(values)
    if names is None:
        raise RecordError(f"{path}: no header line 'Index ...'")
    missing = [c for c in COLUMNS if c not in names]
    if missing:
        raise RecordError(f"{path}: missing column(s) {', '.join(missing)}")
    if len(rows) != CODES:
        raise RecordError(f"{path}: {len(rows)} codes, expected {CODES}")
    a = np.array(rows)
    rec = {c: a[:, 1 + names.index(c)] for c in COLUMNS}
    if not np.array_equal(a[:, 0], np.arange(CODES)) or not np.array_equal(rec["kk"], np.arange(CODES)):
        raise RecordError(f"{path}: codes are not 0..{CODES - 1} in order")
    return rec


def side_currents(rec):
    """Solve the matching resistors' conductances and return I_p, I_n, G_p, G_n."""
    t, ivss, vp, vn = rec["t"], rec["ivss"], rec["vp"], rec["vn"]
    if np.any(t <= 0):
        raise RecordError("the avdd current is not positive at every code: sign reversed")
    a = np.column_stack([vp, vn])
    g, *_ = np.linalg.lstsq(a, ivss, rcond=None)
    gp, gn = g
    if not (np.isfinite(gp) and np.isfinite(gn)) or gp <= 0 or gn <= 0:
        raise RecordError(f"matching-resistor conductances {gp:g}, {gn:g} S are not positive")
    fit = np.max(np.abs(a @ g - ivss)) / np.max(np.abs(ivss))
    if fit > TOL_FIT:
        raise RecordError(f"the vss current does not fit two resistors (residual {fit:.2e})")
    ip = gp * vp + rec["ilp"]
    i_n = gn * vn + rec["iln"]
    err = np.max(np.abs(ip + i_n - t)) / np.mean(t)
    if err > TOL_SUM:
        raise RecordError(f"I_p + I_n differs from the avdd current by {err:.2e} of it")
    return ip, i_n, gp, gn


def linearity(i):
    """End-point INL and DNL (in LSB of the record) of a current that rises with the code."""
    lsb = (i[-1] - i[0]) / (len(i) - 1)
    if not lsb > 0:
        raise RecordError("a side's current does not rise with the code: sides swapped or sign reversed")
    k = np.arange(len(i))
    inl = (i - i[0]) / lsb - k
    dnl = np.diff(i) / lsb - 1.0
    return inl, dnl, lsb


def worst(*values):
    """The largest magnitude among arrays or numbers, whatever their order."""
    return max(float(np.max(np.abs(v))) for v in values)


def measure(rec, i_fs=4e-3):
    ip, i_n, gp, gn = side_currents(rec)
    inl_p, dnl_p, lsb_p = linearity(ip)
    inl_n, dnl_n, _ = linearity(-i_n)
    return {
        "inl_lsb": worst(inl_p, inl_n),
        "dnl_lsb": worst(dnl_p, dnl_n),
        "fs_error_pct": abs(ip[-1] - i_fs) / i_fs * 100.0,
        "inl_p_lsb": worst(inl_p),
        "inl_n_lsb": worst(inl_n),
        "dnl_p_lsb": worst(dnl_p),
        "dnl_n_lsb": worst(dnl_n),
        "lsb_ua": lsb_p * 1e6,
        "i_fs_ma": ip[-1] * 1e3,
        "r_mp_ohm": 1.0 / gp,
        "r_mn_ohm": 1.0 / gn,
    }


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("record", help="dc.dat written by benches/dc.sp")
    p.add_argument("--ifs", type=float, default=4e-3, help="nominal full-scale current, A")
    args = p.parse_args(argv)
    try:
        record = read_record(args.record)
        progress(f"read {CODES} codes from {args.record}")

        figures = measure(record, args.ifs)
        progress("solved both matching resistors and both sides' currents")
    except RecordError as e:
        print(f"inl.py: error: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
