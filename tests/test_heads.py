"""Tests of scripts/heads.py: heads added by w and l, and every mismatch fails."""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "heads.py"

SCHEMATIC = """* network
.subckt net xp xn outp outn vss
XRXP xp outp sky130_fd_pr__res_generic_po w=10 l=0.98 r=5.24
XRXN xn outn sky130_fd_pr__res_generic_po w=10 l=0.98 r=5.24
XRMP outp vss sky130_fd_pr__res_generic_po w=4 l=5.92 r=27.64
XRMN outn vss sky130_fd_pr__res_generic_po w=4 l=5.92 r=27.64
.ends net
"""
EXTRACTED = """* dac_core, extracted by Magic
.subckt dac_core xp xn outp outn vss
X0 outp vss sky130_fd_pr__res_generic_po w=4 l=5.92
X1 xp outp sky130_fd_pr__res_generic_po w=10 l=0.98
X2 xn outn sky130_fd_pr__res_generic_po w=10 l=0.98
X3 vss outn sky130_fd_pr__res_generic_po w=4 l=5.92
Cw0 xp vss 1.2e-15
.ends dac_core
"""


def run(tmp_path, extracted=EXTRACTED, schematic=SCHEMATIC):
    (tmp_path / "x.spice").write_text(extracted)
    (tmp_path / "s.sp").write_text(schematic)
    out = tmp_path / "o.spice"
    r = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "x.spice"),
                        str(tmp_path / "s.sp"), str(out)], capture_output=True, text=True)
    return r, out


def test_heads_added_by_size(tmp_path):
    r, out = run(tmp_path)
    assert r.returncode == 0, r.stderr
    lines = {l.split()[0]: l for l in out.read_text().splitlines() if l.startswith("X")}
    assert lines["X0"].endswith("w=4 l=5.92 r=27.64")
    assert lines["X1"].endswith("w=10 l=0.98 r=5.24")
    assert lines["X3"].endswith("r=27.64")
    assert "Cw0 xp vss 1.2e-15" in out.read_text()


def test_body_with_no_match_fails(tmp_path):
    r, out = run(tmp_path, extracted=EXTRACTED.replace("l=5.92\nX1", "l=6.5\nX1"))
    assert r.returncode != 0 and "no schematic resistor" in r.stderr
    assert not out.exists()


def test_schematic_without_heads_fails(tmp_path):
    r, _ = run(tmp_path, schematic=SCHEMATIC.replace(" r=27.64", "", 1))
    assert r.returncode != 0 and "has no r=" in r.stderr


def test_missing_resistor_fails(tmp_path):
    r, _ = run(tmp_path, extracted=EXTRACTED.replace(
        "X3 vss outn sky130_fd_pr__res_generic_po w=4 l=5.92\n", ""))
    assert r.returncode != 0 and "3 sky130_fd_pr__res_generic_po extracted, 4" in r.stderr


def test_missing_file_fails(tmp_path):
    r = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"),
                        str(tmp_path / "s.sp"), str(tmp_path / "o.spice")],
                       capture_output=True, text=True)
    assert r.returncode != 0
