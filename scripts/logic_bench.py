#!/usr/bin/env python3
"""Logic bench in Icarus."""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURES = ("bench_failures", "reset_unknowns")
# The bench reads settled NRZ codes 0.9 ns after each edge, so the model's output network takes
# 25 ps steps in place of its 0.5 ps (backward Euler: a 34 ps pole leaves under 1e-8 of a step by
# then). The bench's RZ part reads half a period sooner and sets 10 ps steps itself.
MODEL_STEP_PS = 25


class BenchError(Exception):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


def read_figures(text):
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S*)\s*$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"{name}: {len(found)} lines in the simulation's output, expected one")
        if not re.fullmatch(r"\d+", found[0]):
            raise BenchError(f"{name}: '{found[0]}' is not a count")
        figures[name] = int(found[0])
    return figures


def simulate(rtl, model, bench, work, random_pairs=None):
    for source in (rtl, model, bench):
        if not source.is_file():
            raise BenchError(f"missing source {source}")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "logic_bench.vvp"

    # Compile
    log(f"logic_bench: compiling {bench.name}, {rtl.name}, {model.name} in {work}")
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(bench), str(rtl), str(model)],
        capture_output=True, text=True)
    if compiled.stdout or compiled.stderr:
        log(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog exited with {compiled.returncode}")

    # Simulate, passing the bench's progress on as it comes
    log("logic_bench: simulating")
    plusargs = [f"+model_step_ps={MODEL_STEP_PS}"]
    if random_pairs is not None:
        plusargs.append(f"+random_pairs={random_pairs}")
    lines = []
    with subprocess.Popen(["vvp", "-n", str(image)] + plusargs, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, cwd=work) as run:
        for line in run.stdout:
            lines.append(line)
            log(line.rstrip())
        returncode = run.wait()
    output = "".join(lines)
    (work / "logic_bench.log").write_text(output)
    if returncode != 0:
        raise BenchError(f"vvp exited with {returncode}")
    return read_figures(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=pathlib.Path, default=ROOT / "rtl/dac_logic.sv")
    parser.add_argument("--model", type=pathlib.Path, default=ROOT / "model/dac_model.sv")
    parser.add_argument("--bench", type=pathlib.Path, default=ROOT / "benches/logic_bench.sv")
    parser.add_argument("--random-pairs", type=int,
                        help="random word pairs after the sweep (default: the bench's 10,000)")
    parser.add_argument("--work", type=pathlib.Path,
                        help="run folder (default: $SIGNOFF_DIR, else a temporary folder)")
    args = parser.parse_args(argv)

    work = args.work or (pathlib.Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR")
                         else pathlib.Path(tempfile.mkdtemp(prefix="logic_bench_")))
    try:
        figures = simulate(args.rtl.resolve(), args.model.resolve(), args.bench.resolve(),
                           work.resolve(), args.random_pairs)
    except BenchError as error:
        log(f"logic_bench: {error}")
        return 1

    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
