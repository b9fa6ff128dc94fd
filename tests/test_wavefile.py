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
