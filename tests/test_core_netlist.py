"""Tests of scripts/core_netlist.py"""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "core_netlist.py"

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
X4 s1 vbp avdd avdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=0.8
X5 avdd vbp s1 avdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=0.8
X6 c1 vbc s1 avdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.25
X7 s1 vbc c1 avdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.25
X8 c1 vbc s1 avdd sky130_fd_pr__pfet_01v8 ad=1.0 pd=7.0 as=3.0 ps=21.0 w=10 l=0.25
X9 xp g1p c1 avdd sky130_fd_pr__pfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.35
X10 avdd avdd avdd avdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=0.8
X11 c1 vbc s1 avdd sky130_fd_pr__pfet_01v8 ad=1.0 pd=7.0 as=3.0 ps=21.0 w=10 l=0.5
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


def test_fingers_merged_and_dummies_dropped(tmp_path):
    r, out = run(tmp_path)
    assert r.returncode == 0, r.stderr
    lines = {l.split()[0]: l for l in out.read_text().splitlines() if l.startswith("X")}
    print("unit sources (gate vbp) keep a device a finger")
    assert "X4" in lines and "X5" in lines
    print("three cascode fingers of one length become one device; the swapped one's areas swap")
    assert "X7" not in lines and "X8" not in lines
    assert lines["X6"].split()[1:6] == ["c1", "vbc", "s1", "avdd", "sky130_fd_pr__pfet_01v8"]
    assert "w=30 " in lines["X6"] and "nf=3" in lines["X6"]
    assert "ad=3.9 " in lines["X6"] and "as=8.8 " in lines["X6"]
    assert "pd=27.58 " in lines["X6"] and "ps=62.16 " in lines["X6"]
    print("another length stays apart; a device with one net on every terminal goes")
    assert "X11" in lines and "X10" not in lines
    print("a lane's switch is named after its gate line")
    assert "X9" not in lines and lines["Xsw_g1p"].split()[1:4] == ["xp", "g1p", "c1"]
    assert "Cw0 xp vss 1.2e-15" in out.read_text()


def test_device_without_geometry_fails(tmp_path):
    r, _ = run(tmp_path, extracted=EXTRACTED.replace(" ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.25\nX7", " w=10 l=0.25\nX7"))
    assert r.returncode != 0 and "has no ad=" in r.stderr


def test_scale_suffixes_read():
    import importlib.util
    spec = importlib.util.spec_from_file_location("core_netlist", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert module.number("3.87972k", "t") == 3879.72
    assert module.number("1.5meg", "t") == 1.5e6
    assert abs(module.number("45f", "t") - 45e-15) < 1e-27
    assert module.number("2.32", "t") == 2.32
    with pytest.raises(module.NetlistError):
        module.number("3.9x", "t")


def test_switch_named_by_gate_once(tmp_path):
    extracted = EXTRACTED.replace(
        "X11 c1 vbc s1",
        "X12 c1 g1p xp avdd sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.58 as=0.435 ps=3.29 w=3 l=0.35\n"
        "X13 c1 g1p open avdd sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.58 as=0.435 ps=3.29 w=3 l=0.35\n"
        "X11 c1 vbc s1")
    r, out = run(tmp_path, extracted=extracted)
    assert r.returncode == 0, r.stderr
    lines = {l.split()[0]: l for l in out.read_text().splitlines() if l.startswith("X")}
    print("two fingers of g1p onto xp merge into Xsw_g1p; a finger off xp keeps its own name")
    assert "nf=2" in lines["Xsw_g1p"] and "w=6 " in lines["Xsw_g1p"]
    assert "X13" in lines and "X12" not in lines


def test_cell_devices_named_after_their_cell(tmp_path):
    extracted = EXTRACTED.replace(" s1", " xa1_xt1_s").replace(" c1", " xa1_xt1_c")
    extracted = extracted.replace("X11 xa1_xt1_c vbc xa1_xt1_s",
                                  "X12 xa2_xb0_s vbp avdd avdd sky130_fd_pr__pfet_01v8 ad=1.16 "
                                  "pd=8.29 as=2.32 ps=16.58 w=8 l=0.8\nX11 xa1_xt1_c vbc xa1_xt1_s")
    r, out = run(tmp_path, extracted=extracted)
    assert r.returncode == 0, r.stderr
    lines = {l.split()[0]: l for l in out.read_text().splitlines() if l.startswith("X")}
    print("unit sources counted by cell in netlist order, their nets and sizes kept")
    assert lines["Xsrc_xa1_xt1_0"].split()[1:4] == ["xa1_xt1_s", "vbp", "avdd"]
    assert lines["Xsrc_xa1_xt1_1"].split()[1:4] == ["avdd", "vbp", "xa1_xt1_s"]
    assert lines["Xsrc_xa2_xb0_0"].endswith("w=8 l=0.8")
    print("the merged cascode takes the cell's name; another length keeps its own")
    assert "nf=3" in lines["Xcas_xa1_xt1"] and "X11" in lines
    assert not {"X4", "X5", "X6", "X12"} & set(lines)
