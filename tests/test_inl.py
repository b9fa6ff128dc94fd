"""Tests of scripts/inl.py"""
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import inl  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def figures(name):
    return inl.measure(inl.read_record(case(name)))


def errors(stderr):
    return [line for line in stderr.splitlines() if ": error: " in line]


def run(path):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "inl.py"), path],
                          capture_output=True, text=True)


def test_known_answer():
    # 0.3 LSB bow plus a +0.1 LSB spike at code 10 on both sides
    f = figures("inl_known.dat")
    assert f["inl_lsb"] == pytest.approx(0.3 * math.cos(math.pi / 126), abs=1e-6)
    dnl = 0.3 * (math.sin(10 * math.pi / 63) - math.sin(9 * math.pi / 63)) + 0.1
    assert f["dnl_lsb"] == pytest.approx(dnl, abs=1e-6)
    assert f["fs_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert f["lsb_ua"] == pytest.approx(4e3 / 63, rel=1e-9)


def test_resistors_recovered():
    f = figures("inl_known.dat")
    assert f["r_mp_ohm"] == pytest.approx(101.0, rel=1e-6)
    assert f["r_mn_ohm"] == pytest.approx(99.0, rel=1e-6)


def test_gain_error_is_not_nonlinearity():
    # +5 % gain: linear in the run's own LSB, full scale 5 % high
    f = figures("inl_gain5.dat")
    assert f["inl_lsb"] < 1e-6 and f["dnl_lsb"] < 1e-6
    assert f["fs_error_pct"] == pytest.approx(5.0, abs=1e-6)
    assert f["lsb_ua"] == pytest.approx(1.05 * 4e3 / 63, rel=1e-9)


def test_missing_unit_fails_dnl():
    # t0 with 15 units: the 15 -> 16 step is zero, DNL = -1 there
    rec = inl.read_record(case("inl_missing_unit.dat"))
    ip, _, _, _ = inl.side_currents(rec)
    _, dnl, _ = inl.linearity(ip)
    assert dnl[15] == pytest.approx(-1.0, abs=1e-9)   # step from code 15 to code 16
    f = inl.measure(rec)
    assert f["dnl_lsb"] == pytest.approx(1.0, abs=1e-9)
    assert f["dnl_lsb"] > 0.3 and f["inl_lsb"] > 0.5
    assert f["fs_error_pct"] == pytest.approx(100 / 63, abs=1e-6)


@pytest.mark.parametrize("name, p, n", [("inl_worst_p.dat", 0.25, 0.10), ("inl_worst_n.dat", 0.10, 0.25)])
def test_worst_side_either_order(name, p, n):
    f = figures(name)
    scale = math.cos(math.pi / 126)   # the bow's largest sample, at codes 31 and 32
    assert f["inl_p_lsb"] == pytest.approx(p * scale, abs=1e-6)
    assert f["inl_n_lsb"] == pytest.approx(n * scale, abs=1e-6)
    assert f["inl_lsb"] == pytest.approx(0.25 * scale, abs=1e-6)


def test_worst_of_either_order():
    assert inl.worst([0.1, -0.05], [-0.3]) == pytest.approx(0.3)
    assert inl.worst([-0.3], [0.1, -0.05]) == pytest.approx(0.3)


@pytest.mark.parametrize("name, says", [
    ("inl_swapped.dat", "does not rise"),
    ("inl_reversed.dat", "sign reversed"),
    ("inl_short.dat", "40 codes"),
    ("inl_nan.dat", "not finite"),
    ("inl_garbled.dat", "fields"),
    ("inl_nocolumn.dat", "missing column"),
    ("inl_badsum.dat", "differs from the avdd current"),
    ("no_such_record.dat", "cannot read"),
])
def test_bad_record_exits_nonzero(name, says):
    r = run(case(name))
    assert r.returncode != 0
    assert says in r.stderr
    assert len(errors(r.stderr)) == 1
    assert "inl_lsb" not in r.stdout


def test_good_record_prints_figures():
    r = run(case("inl_known.dat"))
    assert r.returncode == 0
    names = [line.split(" = ")[0] for line in r.stdout.splitlines()]
    assert names[:3] == ["inl_lsb", "dnl_lsb", "fs_error_pct"]


def test_bench_record():
    # dc.dat as benches/dc.sp writes it: tt, 27 C, no mismatch
    # (signoff sim with a configuration whose dc rows have no samples)
    f = figures("inl_bench_tt.dat")
    assert f["inl_lsb"] < 0.01 and f["dnl_lsb"] < 0.01
    assert f["fs_error_pct"] < 0.1
    assert f["r_mp_ohm"] == pytest.approx(f["r_mn_ohm"], rel=1e-6)
