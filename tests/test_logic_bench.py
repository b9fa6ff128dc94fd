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
MODEL = ROOT / "model/dac_model.sv"
T0_FAULT = ROOT / "tests/faults/logic_t0_and.patch"


def run_bench(work, rtl=RTL, model=None, random_pairs=0):
    command = [sys.executable, str(SCRIPT), "--rtl", str(rtl), "--work", str(work),
               "--random-pairs", str(random_pairs)]
    if model is not None:
        command += ["--model", str(model)]
    print(f"running the logic bench on {rtl} and {model or MODEL} with {random_pairs} random pairs")
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def figures_of(run):
    assert run.returncode == 0, run.stderr[-3000:]
    return logic_bench.read_figures(run.stdout)


# Copy the model with each text replaced once, failing if the source no longer holds it
def patched_model(folder, replacements):
    text = MODEL.read_text()
    for old, new in replacements:
        assert text.count(old) == 1, f"model/dac_model.sv no longer holds {old!r}"
        text = text.replace(old, new)
    copy = folder / "dac_model.sv"
    copy.write_text(text)
    return copy


# Run the bench on the RTL, short: both sweeps, 10 random pairs, the rz toggles and the resets
def test_real_rtl_passes(tmp_path):
    run = run_bench(tmp_path, random_pairs=10)
    assert figures_of(run) == {"bench_failures": 0, "reset_unknowns": 0}
    assert run.stdout.splitlines() == ["bench_failures = 0", "reset_unknowns = 0"]
    checked = re.search(r"^words checked (\d+), RZ words checked (\d+) \((\d+) entering RZ\)",
                        run.stderr, re.M)
    assert checked and int(checked.group(1)) >= 2 * (64 + 10 + 64)
    assert int(checked.group(2)) >= 2 * 64
    assert int(checked.group(3)) >= 3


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


# Disable the zero phase: every RZ word stays at its level through the second half
def test_rz_without_zero_phase_fails(tmp_path):
    model = patched_model(tmp_path, [
        ("    if (rst_n && rz_sync[1]) -> zeroed;\n", "    if (1'b0) -> zeroed;\n")])
    figures = figures_of(run_bench(tmp_path / "run", model=model))
    assert figures["bench_failures"] >= 2 * 64


# Add a third flip-flop to the rz synchroniser: RZ starts and stops a word late
def test_rz_synchroniser_one_word_late_fails(tmp_path):
    model = patched_model(tmp_path, [
        ("  logic [1:0] rz_sync;\n", "  logic [2:0] rz_sync;\n"),
        ("    if (!rst_n) rz_sync <= 2'b00;\n", "    if (!rst_n) rz_sync <= 3'b000;\n"),
        ("rz_sync <= {rz_sync[0], rz};", "rz_sync <= {rz_sync[1:0], rz};"),
        ("if (rst_n && rz_sync[1]) -> zeroed;", "if (rst_n && rz_sync[2]) -> zeroed;")])
    figures = figures_of(run_bench(tmp_path / "run", model=model))
    assert figures["bench_failures"] > 0


# Swap the halves: zero from the pin clock's rise, the word from its fall
# The zero phase is set 1 ps after the rise so that it follows the retiming, and a second
# retiming event at the fall leaves it. The model's own check of a pending transfer is taken
# out of the copy, because the zero phase now starts before the retiming's transfer is done.
def test_rz_swapped_halves_fail(tmp_path):
    model = patched_model(tmp_path, [
        ("  always @(negedge clk)\n    if (rst_n && rz_sync[1]) -> zeroed;\n",
         "  always @(posedge clk)\n    if (rst_n && rz_sync[1]) #1 -> zeroed;\n"
         "  always @(negedge clk)\n    -> retimed;\n"),
        ("    if (rst_n && t_switch[k] > $realtime * 1e-12)\n", "    if (1'b0)\n")])
    figures = figures_of(run_bench(tmp_path / "run", model=model))
    assert figures["bench_failures"] >= 2 * 64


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
