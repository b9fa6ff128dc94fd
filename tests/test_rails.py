"""Tests of scripts/rails.py"""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "rails.py")


def write_raw(path, vectors, flags="real", points=None, body=None):
    """An ngspice binary raw file of VECTORS ({name: values}, time first)."""
    names = list(vectors)
    data = np.column_stack([vectors[n] for n in names]).astype("<f8")
    lines = ["Title: * test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points or len(data)}", "Variables:"]
    lines += [f"\t{k}\t{n}\t{'time' if k == 0 else 'voltage'}" for k, n in enumerate(names)]
    with open(path, "wb") as f:
        f.write(("\n".join(lines) + "\nBinary:\n").encode())
        f.write(data.tobytes() if body is None else body)
    return str(path)


def record(order=("v(xdut.xl0.pz)", "v(xdut.q)")):
    t = np.linspace(0, 10e-9, 1001)
    bump = 1.8 + 0.2 * np.exp(-((t - 6e-9) / 0.1e-9) ** 2)            # 2.0 V at 6 ns
    dip = -0.4 * np.exp(-((t - 7e-9) / 0.1e-9) ** 2)                   # -0.4 V at 7 ns
    vectors = {"time": t, "v(dvdd)": np.full_like(t, 1.8)}
    vectors[order[0]] = bump
    vectors[order[1]] = dip
    vectors["v(other)"] = np.full_like(t, 3.0)                          # not the block's
    vectors["v(g0p)"] = np.where(t < 1e-9, 2.5, 1.0)                    # early spike
    return vectors


def run(path, *extra):
    p = subprocess.run([sys.executable, SCRIPT, path, "--prefix", "xdut.", "--supply", "dvdd",
                        *extra], capture_output=True, text=True)
    figures = {}
    for line in p.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            figures[name] = float(value)
    return p.returncode, figures, p.stdout, p.stderr


@pytest.mark.parametrize("order", [("v(xdut.xl0.pz)", "v(xdut.q)"), ("v(xdut.q)", "v(xdut.xl0.pz)")])
def test_highest_and_lowest_node_either_order(tmp_path, order):
    vectors = record(order)
    rc, f, out, err = run(write_raw(tmp_path / "r.raw", vectors))
    assert rc == 0, err
    high = order[0]
    print(out)
    assert f["node_max_v"] == pytest.approx(2.0, abs=1e-3)
    assert f["node_over_supply_mv"] == pytest.approx(200.0, abs=1.0)
    assert f["node_min_v"] == pytest.approx(-0.4, abs=1e-3)
    assert f"highest node: {high}" in out and f"lowest node: {order[1]}" in out


def test_other_blocks_left_out_and_more_prefixes_taken(tmp_path):
    path = write_raw(tmp_path / "r.raw", record())
    rc, f, out, _ = run(path, "--prefix", "g")
    assert rc == 0 and f["node_max_v"] == pytest.approx(2.5) and "v(g0p)" in out
    rc, f, out, _ = run(path, "--prefix", "g", "--from", "2e-9")
    assert rc == 0 and f["node_max_v"] == pytest.approx(2.0, abs=1e-3)


def test_missing_file_fails(tmp_path):
    rc, f, _, err = run(str(tmp_path / "none.raw"))
    assert rc != 0 and not f and "cannot read" in err


def test_truncated_values_fail(tmp_path):
    vectors = record()
    body = np.column_stack(list(vectors.values())).astype("<f8").tobytes()[:-8]
    rc, f, _, err = run(write_raw(tmp_path / "r.raw", vectors, body=body))
    assert rc != 0 and not f and "bytes of values" in err


def test_nan_fails(tmp_path):
    vectors = record()
    vectors["v(xdut.q)"][500] = np.nan
    rc, f, _, err = run(write_raw(tmp_path / "r.raw", vectors))
    assert rc != 0 and not f and "finite" in err


def test_ascii_or_complex_file_fails(tmp_path):
    rc, f, _, err = run(write_raw(tmp_path / "r.raw", record(), flags="complex"))
    assert rc != 0 and not f and "flags" in err
    text = tmp_path / "a.raw"
    text.write_text("Title: x\nValues:\n0 0 1\n")
    rc, f, _, err = run(str(text))
    assert rc != 0 and not f and "Binary" in err


def test_no_node_of_the_block_or_no_supply_fails(tmp_path):
    vectors = record()
    rc, f, _, err = run(write_raw(tmp_path / "r.raw", vectors), "--prefix", "zz")
    assert rc == 0          # xdut. still matches
    del vectors["v(dvdd)"]
    rc, f, _, err = run(write_raw(tmp_path / "s.raw", vectors))
    assert rc != 0 and not f and "v(dvdd)" in err
    p = subprocess.run([sys.executable, SCRIPT, write_raw(tmp_path / "t.raw", record()), "--prefix",
                        "zz", "--supply", "dvdd"], capture_output=True, text=True)
    assert p.returncode != 0 and "no node" in p.stderr
