"""Tests of scripts/wavefile.py"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import wavefile  # noqa: E402


def write(tmp_path, text):
    p = tmp_path / "w.dat"
    p.write_text(text)
    return p


def test_values_in_order(tmp_path):
    a = wavefile.read_wrdata(write(tmp_path, " 0 1.5 -2\n1e-9 2.5 -3\n\n2e-9 -0.5 4\n"),
                             ("time", "a", "b"), 3)
    assert a.shape == (3, 3)
    assert np.array_equal(a[:, 1], [1.5, 2.5, -0.5])
    assert np.array_equal(a[:, 2], [-2, -3, 4])


def test_equal_times_pass(tmp_path):
    a = wavefile.read_wrdata(write(tmp_path, "0 0\n1e-9 1\n1e-9 1\n2e-9 0\n"), ("time", "v"), 2)
    assert len(a) == 4


@pytest.mark.parametrize("text, says", [
    ("0 0\n2e-9 1\n1e-9 0\n", "backwards"),
    ("0 0\n1e-9 1 2\n", "expected 2 columns"),
    ("0 0\n1e-9 x\n", "not a number"),
    ("0 0\n1e-9 nan\n", "NaN"),
    ("0 0\n", "need at least 2"),
])
def test_bad_files_fail(tmp_path, text, says):
    with pytest.raises(wavefile.WaveError, match=says):
        wavefile.read_wrdata(write(tmp_path, text), ("time", "v"), 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(wavefile.WaveError, match="cannot read"):
        wavefile.read_wrdata(tmp_path / "none.dat", ("time", "v"), 2)


def words(tmp_path, body):
    p = tmp_path / "words.txt"
    p.write_text("# period 1e-9\n# first_edge 1.05e-8\n" + body)
    return p


def test_words_carry_their_modes(tmp_path):
    meta, codes = wavefile.read_words(words(tmp_path, "5\n63\n63 enter_rz\n0 rz\n17 rz\n9\n"))
    assert codes == [5, 63, 63, 0, 17, 9]
    assert meta["modes"] == ["nrz", "nrz", "enter_rz", "rz", "rz", "nrz"]
    assert meta["period"] == 1e-9 and meta["first_edge"] == 1.05e-8


def test_words_without_modes_are_nrz(tmp_path):
    meta, codes = wavefile.read_words(words(tmp_path, "1\n2\n3\n"))
    assert meta["modes"] == ["nrz"] * 3


def test_rz_from_the_first_word(tmp_path):
    meta, _ = wavefile.read_words(words(tmp_path, "1 rz\n2 rz\n"))
    assert meta["modes"] == ["rz", "rz"]


@pytest.mark.parametrize("body, says", [
    ("1\n2 nrz\n", "unknown mode"),
    ("1\n2 RZ\n", "unknown mode"),
    ("1\n2 rz x\n", "at most a mode"),
    ("1\n2 enter_rz\n3 enter_rz\n", "already on"),
    ("1\n2 enter_rz\n3 rz\n4\n5 rz\n", "no enter_rz"),
    ("1\nrz 2\n", "not a code"),
    ("1\n64 rz\n", "outside"),
])
def test_bad_modes_fail(tmp_path, body, says):
    with pytest.raises(wavefile.WaveError, match=says):
        wavefile.read_words(words(tmp_path, body))
