"""Readers of wrdata and words files."""
import math

import numpy as np


class WaveError(Exception):
    """The file cannot give a waveform."""


def read_wrdata(path, names, min_points):
    """An array of (rows, len(NAMES)) from PATH, time first. WaveError for a file that can't be
    read, a line with another number of fields or with a non-number, a NaN or infinite value,
    fewer than MIN_POINTS rows, or time going backwards (equal times, as at a breakpoint, pass)."""
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as e:
        raise WaveError(f"cannot read {path}: {e.strerror}")
    rows = []
    for no, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise WaveError(f"{path}:{no}: expected {len(names)} columns ({', '.join(names)}), "
                            f"got {len(fields)}")
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise WaveError(f"{path}:{no}: not a number in {line.strip()!r}")
        if not all(math.isfinite(x) for x in row):
            raise WaveError(f"{path}:{no}: NaN or infinite value in {line.strip()!r}")
        rows.append(row)
    if len(rows) < min_points:
        raise WaveError(f"{path}: {len(rows)} data lines, need at least {min_points}")
    a = np.array(rows)
    back = np.nonzero(np.diff(a[:, 0]) < 0)[0]
    if back.size:
        raise WaveError(f"{path}: time is not increasing: it goes backwards after "
                        f"t = {a[back[0], 0]:.6g} s")
    return a


MARKED_MODES = ("rz", "enter_rz")     # the second field of a words line


def read_words(path):
    """(header, codes) of a words file from scripts/patterns.py: '# period S' and '# first_edge S'
    header lines, then one code 0..63 a line, optionally followed by the word's mode (rz or
    enter_rz; a bare code is an NRZ word). header["modes"] lists 'nrz', 'rz' or 'enter_rz' for
    every code. WaveError for anything else."""
    meta, codes, modes = {}, [], []
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise WaveError(f"cannot read words file {path}: {e.strerror}")
    for n, line in enumerate(lines, 1):
        s = line.strip()
        if not s:
            continue
        if s.startswith("#"):
            parts = s[1:].split()
            if len(parts) == 2 and parts[0] in ("period", "first_edge", "t_stop"):
                try:
                    meta[parts[0]] = float(parts[1])
                except ValueError:
                    raise WaveError(f"{path}:{n}: bad number in '{s}'")
            continue
        fields = s.split()
        if len(fields) > 2:
            raise WaveError(f"{path}:{n}: expected a code and at most a mode: '{s}'")
        try:
            c = int(fields[0])
        except ValueError:
            raise WaveError(f"{path}:{n}: not a code: '{s}'")
        if not 0 <= c <= 63:
            raise WaveError(f"{path}:{n}: code {c} outside 0..63")
        if len(fields) == 1:
            mode = "nrz"
        elif fields[1] in MARKED_MODES:
            mode = fields[1]
        else:
            raise WaveError(f"{path}:{n}: unknown mode '{fields[1]}' (rz or enter_rz)")

        # Reject an order that rz's synchroniser cannot make
        before = modes[-1] if modes else None
        if mode == "rz" and before == "nrz":
            raise WaveError(f"{path}:{n}: an rz word after an NRZ word, with no enter_rz word")
        if mode == "enter_rz" and before in ("rz", "enter_rz"):
            raise WaveError(f"{path}:{n}: an enter_rz word while rz mode is already on")
        codes.append(c)
        modes.append(mode)
    for key in ("period", "first_edge"):
        if key not in meta:
            raise WaveError(f"{path}: header line '# {key} SECONDS' missing")
    if meta["period"] <= 0:
        raise WaveError(f"{path}: period must be positive")
    if not codes:
        raise WaveError(f"{path}: no codes")
    meta["modes"] = modes
    return meta, codes
