"""Tests of the layout script's own checks"""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("dac_core_layout", ROOT / "layout" / "dac_core.py")
core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core)


def fake_cells(thermometer_mv, binary_mv):
    return {name: [thermometer_mv if name.startswith("t") else binary_mv] * n
            for name, n in core.UNITS.items()}


def test_single_stripe_drop():
    print("a 2 um x 40 um met3 stripe carrying 1 mA drops 0.047 x 20 squares x 1 mA")
    res = core.stripe("m3", [0.0, 40.0], 2.0)
    drop = core.solve(res, {("m3", 0.0): 1e-3}, [("m3", 40.0)])
    assert drop[("m3", 0.0)] == pytest.approx(0.94e-3, rel=1e-9)


def test_stripe_split_in_segments():
    res = core.stripe("m4", [0.0, 10.0, 25.0, 40.0], 2.0)
    drop = core.solve(res, {("m4", 0.0): 1e-3}, [("m4", 40.0)])
    assert drop[("m4", 0.0)] == pytest.approx(0.047 * 20 * 1e-3)
    assert drop[("m4", 25.0)] == pytest.approx(0.047 * 7.5 * 1e-3)


def test_two_sinks_share_the_stripe():
    # 1 mA at the far end and 1 mA halfway: 2 mA over the first half, 1 mA over the second
    res = core.stripe("m3", [0.0, 20.0, 40.0], 1.0)
    drop = core.solve(res, {("m3", 20.0): 1e-3, ("m3", 40.0): 1e-3}, [("m3", 0.0)])
    assert drop[("m3", 20.0)] == pytest.approx(0.047 * 20 * 2e-3)
    assert drop[("m3", 40.0)] == pytest.approx(0.047 * 20 * 3e-3)


@pytest.mark.parametrize("bias_mv", [0.65, -0.25])
def test_bias_tap_off_the_mean_fails(bias_mv):
    checks = core.rules(fake_cells(0.2, 0.2), bias_mv)
    assert not checks[0][4]
    assert all(c[4] for c in checks[1:])


@pytest.mark.parametrize("levels", [(0.9, 0.2), (0.2, 0.9)])
def test_carry_mismatch_fails(levels):
    checks = core.rules(fake_cells(*levels), 0.55)
    assert not any(c[4] for c in checks[1:])
    assert checks[1][1] == pytest.approx(0.7 * 0.097)


def test_carry_within_share_passes():
    checks = core.rules(fake_cells(0.5, 0.2), 0.3)
    assert all(c[4] for c in checks)


def test_drawn_core_passes(tmp_path):
    d = core.Drawing("dac_core")
    ports = core.draw_core(d)
    cells, bias = core.unit_drops(ports["network"])
    assert sum(len(v) for v in cells.values()) == 63
    assert all(c[4] for c in core.rules(cells, bias))
    assert core.check_resistors(d, ports["resistors"], ROOT / "ip" / "dac_resnet.sp")


def test_resistor_head_mismatch_fails(tmp_path):
    text = (ROOT / "ip" / "dac_resnet.sp").read_text().replace("r=27.64", "r=20.0")
    schematic = tmp_path / "resnet.sp"
    schematic.write_text(text)
    d = core.Drawing("dac_core")
    ports = core.draw_core(d)
    assert not core.check_resistors(d, ports["resistors"], schematic)
