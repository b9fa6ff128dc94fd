"""Tests of the logic bench."""
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import logic_bench  # noqa: E402

SCRIPT = ROOT / "scripts/logic_bench.py"
RTL = ROOT / "rtl/dac_logic.sv"
T0_FAULT = ROOT / "tests/faults/logic_t0_and.patch"


def run_bench(work, rtl=RTL, model=None, random_pairs=0):
    command = [sys.executable, str(SCRIPT), "--rtl", str(rtl), "--work", str(work),
               "--random-pairs", str(random_pairs)]
    if model is not None:
        command += ["--model", str(model)]
    print(f"running the logic bench on {rtl} with {random_pairs} random pairs")
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def figures_of(run):
    assert run.returncode == 0, run.stderr[-3000:]
    return logic_bench.read_figures(run.stdout)


# Run the bench on the RTL, short: the sweep, 10 random pairs and both resets
def test_real_rtl_passes(tmp_path):
    run = run_bench(tmp_path, random_pairs=10)
    assert figures_of(run) == {"bench_failures": 0, "reset_unknowns": 0}
    assert run.stdout.splitlines() == ["bench_failures = 0", "reset_unknowns = 0"]
    checked = re.search(r"^words checked (\d+)", run.stderr, re.M)
    assert checked and int(checked.group(1)) >= 2 * (64 + 10)


# Plant a decode slip (t0 = d5&d4): every word of codes 16 to 31 reads 16 units low
def test_t0_decode_slip_fails(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(RTL, copy / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i", str(T0_FAULT)], check=True)
    assert "d[5] & d[4];  // t0" in (copy / "rtl/dac_logic.sv").read_text()
    figures = figures_of(run_bench(tmp_path / "run", rtl=copy / "rtl/dac_logic.sv"))
    assert figures["bench_failures"] >= 32
    assert figures["reset_unknowns"] == 0


# Leave lane register b uncleared in reset
def test_uncleared_register_fails(tmp_path):
    text = RTL.read_text()
    cleared = "      b <= '0;\n"
    assert text.count(cleared) == 1
    copy = tmp_path / "dac_logic.sv"
    copy.write_text(text.replace(cleared, ""))
    figures = figures_of(run_bench(tmp_path / "run", rtl=copy))
    assert figures["reset_unknowns"] > 0


# Fail when a source is missing or does not compile
def test_missing_model_fails(tmp_path):
    run = run_bench(tmp_path, model=tmp_path / "no_model.sv")
    assert run.returncode != 0
    assert run.stdout == ""


def test_broken_rtl_fails(tmp_path):
    copy = tmp_path / "dac_logic.sv"
    copy.write_text(RTL.read_text().replace("endmodule", ""))
    run = run_bench(tmp_path / "run", rtl=copy)
    assert run.returncode != 0
    assert run.stdout == ""


# Read the figures from the simulation's output
def test_figures_read():
    text = "words checked 10\nbench_failures = 3\nreset_unknowns = 0\n$finish called\n"
    assert logic_bench.read_figures(text) == {"bench_failures": 3, "reset_unknowns": 0}


@pytest.mark.parametrize("text", [
    "bench_failures = 0\n",
    "reset_unknowns = 0\n",
    "bench_failures = x\nreset_unknowns = 0\n",
    "bench_failures = -1\nreset_unknowns = 0\n",
    "bench_failures = \nreset_unknowns = 0\n",
    "bench_failures = 0\nbench_failures = 0\nreset_unknowns = 0\n",
    "",
])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figures(text)
