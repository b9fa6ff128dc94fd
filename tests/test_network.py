"""Tests of scripts/network_png.py"""
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "network_png.py"
sys.path.insert(0, str(ROOT / "scripts"))
import network_png as network  # noqa: E402


def test_single_stage_is_one_pole():
    b1, b2 = network.coefficients(50.0, 0.0, 100e-15, 500e-15)
    assert b1 == pytest.approx(30e-12) and b2 == 0
    assert network.time_constants(b1, b2) == (pytest.approx(30e-12),)


def test_two_stage_coefficients():
    # b1 = R_L (C_x + C_o) + R_x C_x, b2 = R_L R_x C_x C_o
    b1, b2 = network.coefficients(50.0, 10.0, 100e-15, 500e-15)
    assert b1 == pytest.approx(31e-12)
    assert b2 == pytest.approx(50 * 10 * 100e-15 * 500e-15)
    tau1, tau2 = network.time_constants(b1, b2)
    assert tau1 > tau2
    assert tau1 + tau2 == pytest.approx(b1) and tau1 * tau2 == pytest.approx(b2)


def test_swapped_capacitances_differ():
    assert network.coefficients(50, 10, 100e-15, 500e-15)[0] != pytest.approx(
        network.coefficients(50, 10, 500e-15, 100e-15)[0])


def test_one_pole_settles_at_tau_ln_126():
    t = np.linspace(0, 1e-9, 200001)
    y = network.step_response(t, (40e-12,))
    assert y[0] == pytest.approx(0) and y[-1] == pytest.approx(1)
    assert network.settling(t, y) == pytest.approx(40e-12 * math.log(126), rel=1e-4)
    assert network.crossing(t, y, 0.5) == pytest.approx(40e-12 * math.log(2), rel=1e-4)


def test_output_cells_lead_x_cells_by_rx_cx():
    c_x, c_o = 100e-15, 600e-15
    t = np.linspace(0, 500e-12, 500001)
    rows = {name.split(",")[0]: (taus, zero) for name, _, _, taus, zero in
            network.cases(c_x, c_o, 10.0)}
    x = network.step_response(t, *rows["X cells"])
    out = network.step_response(t, *rows["output-node cells"])
    assert x[0] == pytest.approx(0) and out[0] == pytest.approx(0)
    lead = network.crossing(t, x, 0.5) - network.crossing(t, out, 0.5)
    assert lead == pytest.approx(10.0 * c_x, rel=0.1)


def write_log(path, text):
    path.write_text(text)
    return path


def run(log, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(log), "--out", str(out)],
                          capture_output=True, text=True)


def test_log_gives_table_and_png(tmp_path):
    log = write_log(tmp_path / "run.log", "cx_on_ff = 85.8551\nco_cells_on_ff = 89.275\n")
    r = run(log, tmp_path / "n.png")
    assert r.returncode == 0, r.stderr
    figures = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert float(figures["single_tau1_ps"]) == pytest.approx(50 * (85.8551 + 589.275) * 1e-3, rel=1e-3)
    assert float(figures["x_b1_ps"]) == pytest.approx(
        float(figures["single_b1_ps"]) + 10 * 85.8551e-3, rel=1e-3)
    assert (tmp_path / "n.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("text", ["", "cx_on_ff = 85.9\n", "cx_on_ff = x\nco_cells_on_ff = 89\n",
                                  "cx_on_ff = -85\nco_cells_on_ff = 89\n"])
def test_bad_log_fails(tmp_path, text):
    r = run(write_log(tmp_path / "run.log", text), tmp_path / "n.png")
    assert r.returncode != 0 and r.stdout == ""
    assert not (tmp_path / "n.png").exists()


def test_missing_log_fails(tmp_path):
    r = run(tmp_path / "none.log", tmp_path / "n.png")
    assert r.returncode != 0 and "cannot read" in r.stderr
