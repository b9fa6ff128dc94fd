"""RTL test of dac_logic in Icarus"""
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_logic_rtl(tmp_path):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog not found: the RTL test cannot run"
    vvp = tmp_path / "logic_tb.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(vvp), str(ROOT / "tests/logic_tb.sv"),
                    str(ROOT / "rtl/dac_logic.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, check=True)
    m = re.search(r"^errors = (\d+)$", run.stdout, re.M)
    assert m, f"no error count in the bench output:\n{run.stdout}"
    assert int(m.group(1)) == 0, run.stdout
    assert "PASS" in run.stdout.splitlines()
