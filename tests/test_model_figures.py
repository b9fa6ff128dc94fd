"""Tests of scripts/model_figures.py: parameter files, mismatch draws, the long tone's words"""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))
import model_bench as mb  # noqa: E402
import model_figures as mf  # noqa: E402
import patterns  # noqa: E402
import sfdr  # noqa: E402
from test_model import I_U, known_params  # noqa: E402


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "p.txt"
    mb.write_params(path, known_params())
    got = mf.read_params(path)
    for name, value in known_params().items():
        assert got[name] == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("damage", ["drop", "garble", "extra field"])
def test_damaged_parameter_file_fails(tmp_path, damage):
    path = tmp_path / "p.txt"
    mb.write_params(path, known_params())
    lines = path.read_text().splitlines()
    if damage == "drop":
        lines = lines[1:]
    elif damage == "garble":
        lines[3] = lines[3].split()[0] + " 1.0x"
    else:
        lines[3] += " ohm"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(mf.FigureError):
        mf.read_params(path)
    with pytest.raises(mf.FigureError):
        mf.read_params(tmp_path / "none.txt")


def test_draws_without_mismatch_are_ideal():
    cells = [u * I_U for u in mb.UNITS]
    worst_inl, worst_dnl = mf.draw_linearity(cells, cells, 0.0, 1000, 1)
    assert np.max(worst_inl) < 1e-9 and np.max(worst_dnl) < 1e-9


def test_draws_scale_with_the_unit_sigma_and_repeat_with_the_seed():
    cells = [u * I_U for u in mb.UNITS]
    inl_1, dnl_1 = mf.draw_linearity(cells, cells, 0.01, 1000, 7)
    inl_2, dnl_2 = mf.draw_linearity(cells, cells, 0.02, 1000, 7)
    assert np.allclose(inl_2, 2 * inl_1, rtol=0.05) and np.allclose(dnl_2, 2 * dnl_1, rtol=0.05)
    again, _ = mf.draw_linearity(cells, cells, 0.01, 1000, 7)
    assert np.array_equal(again, inl_1)
    # DNL at the major carries: 3 sigma_u sqrt(31) bounds nearly every draw
    assert np.percentile(dnl_1, 99) < 3 * 0.01 * np.sqrt(31)


def test_a_drawn_cell_carries_its_mismatch_to_both_sides():
    cells = [u * I_U for u in mb.UNITS]
    wide = list(cells)
    wide[0] *= 1.03
    # the same cell error on both sides reads the same worst DNL as one side alone
    one = mb.worst_dnl(wide, cells)
    both = mb.worst_dnl(wide, wide)
    assert both == pytest.approx(one, rel=1e-9)


def test_long_words_play_like_the_tone_bench(tmp_path):
    path, period, t_data, t_stop = mf.long_words(str(tmp_path))
    _, _, first_edge, tone_data, tone_stop = patterns.timing("tone")
    assert t_data == pytest.approx(tone_data)
    codes = [int(x) for x in pathlib.Path(path).read_text().splitlines() if not x.startswith("#")]
    record = patterns.tone_record(1024, 251)
    assert len(codes) == patterns.LEAD_IN + 1024 + 4
    assert codes[patterns.LEAD_IN:patterns.LEAD_IN + 1024] == record
    assert t_stop == pytest.approx(first_edge + (patterns.LEAD_IN + 1024 + 0.5) * period)


def test_transistor_records_must_be_readable(tmp_path):
    bad = tmp_path / "dc.dat"
    bad.write_text("garbage\n")
    with pytest.raises(mf.FigureError):
        mf.transistor_samples([str(bad)])
    good = mf.transistor_samples([str(ROOT / "tests/cases/inl_bench_tt.dat")])
    assert good.shape == (1, 2) and np.all(good >= 0)


def test_long_rz_words_are_rz_words(tmp_path):
    path, _, _, _ = mf.long_words(str(tmp_path), rz=True)
    words = sfdr.record_codes(path, 1024)
    assert set(words.modes) == {"rz"}
    nrz, _, _, _ = mf.long_words(str(tmp_path))
    assert list(sfdr.record_codes(nrz, 1024).codes) == list(words.codes)
    assert set(sfdr.record_codes(nrz, 1024).modes) == {"nrz"}
