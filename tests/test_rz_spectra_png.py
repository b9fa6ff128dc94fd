"""Tests of scripts/rz_spectra_png.py"""
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import rz_spectra_png  # noqa: E402
import sfdr  # noqa: E402

T = 1e-9
N = 128
TONE = 31
LEAD = 8               # periods of an unrelated burst before the coherent record
POINTS = 64            # written points a period
F0 = TONE / (N * T)
FS = 1 / T


def sinc(x):
    return math.sin(math.pi * x) / (math.pi * x)


def ideal_dbc(k, rz):
    """The hold's level at bin K against the NRZ tone, from the formula itself."""
    shape = 0.5 * abs(sinc(k / N / 2)) if rz else abs(sinc(k / N))
    return 20 * math.log10(shape / sinc(TONE / N))


def levels():
    """Lead-in burst, then the tone's codes about mid-scale, one a period."""
    n = np.arange(N)
    codes = np.floor(31.5 + 31.5 * np.sin(2 * np.pi * TONE * n / N) + 0.5) - 31.5
    lead = 20 * np.cos(2 * np.pi * 7 * np.arange(LEAD) / LEAD) + 5
    return np.concatenate([lead, codes])


def wave(rz):
    """(time, value) of the ideal output at POINTS a period: each level held over the whole
    period (NRZ) or over its first half with 0 over the second (RZ)."""
    values = levels()
    t = np.arange(len(values) * POINTS + 1) * (T / POINTS)
    period = np.minimum(np.arange(t.size) // POINTS, len(values) - 1)
    v = values[period]
    if rz:
        v = np.where(np.arange(t.size) % POINTS < POINTS // 2, v, 0.0)
        v[-1] = 0.0
    return t, v


def write(path, t, v):
    """A two-column wrdata record, `time value` a line."""
    np.savetxt(path, np.column_stack([t, v]), fmt="%.12e")
    return path


def magnitudes(rz):
    t, v = wave(rz)
    return rz_spectra_png.spectrum_to(sfdr.resample(t, v, T, N), N, 2 * N)


def run(nrz, rz, out, capsys, *extra):
    code = rz_spectra_png.main([str(nrz), str(rz), "--period", "1e-9", "--samples", "128",
                                "--bin", "31", "--out", str(out), *extra])
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    return code, {k: float(v) for k, v in printed.items()}, captured.err


def test_ideal_levels():
    result = rz_spectra_png.figures(magnitudes(False), magnitudes(True), N, TONE)
    for name, value in result.items():
        print(f"ideal records: {name} = {value:.3f}")
    assert result["nrz_tone_dbc"] == 0
    assert abs(ideal_dbc(TONE, True) - (-5.375)) < 0.01
    assert abs(result["rz_tone_dbc"] - ideal_dbc(TONE, True)) < 0.1
    for label, k in (("image", N - TONE), ("image2", N + TONE)):
        for prefix, rz in (("nrz", False), ("rz", True)):
            assert abs(result[f"{prefix}_{label}_dbc"] - ideal_dbc(k, rz)) < 0.2, (prefix, label)


def test_images_match_envelope():
    nrz, rz = magnitudes(False), magnitudes(True)
    k = np.array([N - TONE, N + TONE, 2 * N - TONE])
    for mag, mode in ((nrz, False), (rz, True)):
        measured = 20 * np.log10(mag[k] / nrz[TONE])
        envelope = rz_spectra_png.envelope_db(k / (N * T), T, mode, F0)
        assert np.all(np.abs(measured - envelope) < 0.2), (mode, measured, envelope)


@pytest.mark.parametrize("swapped", [False, True])
def test_swapped_inputs_change_sign(tmp_path, capsys, swapped):
    nrz = write(tmp_path / "nrz.dat", *wave(False))
    rz = write(tmp_path / "rz.dat", *wave(True))
    first, second = (rz, nrz) if swapped else (nrz, rz)
    code, printed, _ = run(first, second, tmp_path / "s.png", capsys)
    assert code == 0
    want = -ideal_dbc(TONE, True) if swapped else ideal_dbc(TONE, True)
    assert abs(printed["rz_tone_dbc"] - want) < 0.1
    assert (printed["rz_tone_dbc"] > 0) == swapped
    assert (tmp_path / "s.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_printed_names(tmp_path, capsys):
    nrz = write(tmp_path / "nrz.dat", *wave(False))
    rz = write(tmp_path / "rz.dat", *wave(True))
    code, printed, err = run(nrz, rz, tmp_path / "s.png", capsys)
    assert code == 0
    assert list(printed) == ["nrz_tone_dbc", "rz_tone_dbc", "nrz_image_dbc", "rz_image_dbc",
                             "nrz_image2_dbc", "rz_image2_dbc"]
    assert all(line.startswith("rz_spectra_png.py: ") for line in err.splitlines())


def test_envelope_nulls():
    envelope = rz_spectra_png.envelope_db
    assert abs(envelope(F0, T, False, F0)) < 1e-12
    assert abs(envelope(F0, T, True, F0) - ideal_dbc(TONE, True)) < 1e-9
    assert envelope(FS, T, False, F0) < -100
    assert envelope(2 * FS, T, True, F0) < -100
    assert abs(envelope(FS, T, True, F0) - 20 * math.log10(1 / math.pi / sinc(TONE / N))) < 1e-9


def bad_records(tmp_path):
    nrz = write(tmp_path / "nrz.dat", *wave(False))
    garbled = write(tmp_path / "garbled.dat", *wave(True))
    lines = garbled.read_text().splitlines()
    lines[200] = "2.5e-9 x"
    garbled.write_text("\n".join(lines) + "\n")
    t, v = wave(True)
    short = write(tmp_path / "short.dat", t[: 100 * POINTS], v[: 100 * POINTS])
    no_tone = write(tmp_path / "no_tone.dat", t, np.where(t > LEAD * T, 0.3, 0.0)
                    + 1e-3 * np.sin(2 * np.pi * 25 * t / (N * T)))
    return nrz, {"missing": tmp_path / "none.dat", "garbled": garbled, "short": short,
                 "no_tone": no_tone}


@pytest.mark.parametrize("case", ["missing", "garbled", "short", "no_tone"])
@pytest.mark.parametrize("slot", ["nrz", "rz"])
def test_bad_record_fails(tmp_path, capsys, case, slot):
    nrz, bad = bad_records(tmp_path)
    pair = (bad[case], nrz) if slot == "nrz" else (nrz, bad[case])
    code, printed, err = run(*pair, tmp_path / "s.png", capsys)
    print(f"{case} {slot} record: {err.strip().splitlines()[-1]}")
    assert code != 0 and not printed
    assert "rz_spectra_png.py: error: " in err and "Traceback" not in err
    assert not (tmp_path / "s.png").exists()


@pytest.mark.parametrize("option, value", [("--period", "0"), ("--period", "-1e-9"),
                                           ("--samples", "0"), ("--samples", "-128")])
def test_bad_arguments_fail(tmp_path, capsys, option, value):
    nrz = write(tmp_path / "nrz.dat", *wave(False))
    rz = write(tmp_path / "rz.dat", *wave(True))
    args = {"--period": "1e-9", "--samples": "128", "--bin": "31", option: value}
    with pytest.raises(SystemExit) as stop:
        rz_spectra_png.main([str(nrz), str(rz), *[x for kv in args.items() for x in kv],
                             "--out", str(tmp_path / "s.png")])
    assert stop.value.code != 0
    assert option in capsys.readouterr().err
    assert not (tmp_path / "s.png").exists()
