"""The shipped netlists (ip/*.sp) hold no ideal element but marked wire-load estimates.

The specification allows no ideal source, switch, delay or amplifier in or between the IP's
blocks, and takes resistors and capacitors from the kit. An ideal R or C may stand only for
wiring: it must sit in a run of R and C lines right under a comment that says
'wire load estimate'. Every other element letter that ngspice reads as an ideal part
(sources, controlled sources, switches, lines, inductors, behavioural and digital parts) fails.
"""
import glob
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MARK = "wire load estimate"
# element letters that ngspice reads as ideal parts (R and C are judged by their mark)
IDEAL = set("ABEFGHIKLNOPSTUVWY")


def elements(text):
    """(line number, element line, comment heading its run) for each element of TEXT."""
    out = []
    heading = None          # the comment over the current run of R and C lines
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("+"):
            continue            # a continuation belongs to the element above
        if line.startswith("*"):
            heading = line
            continue
        if line.startswith("."):
            heading = None
            continue
        out.append((n, line, heading))
        if line[0].upper() not in "RC":
            heading = None      # a device line ends the run under a comment
    return out


def ideal_parts(text):
    """Element lines of TEXT that are ideal parts not allowed in the IP, with reasons."""
    bad = []
    for n, line, heading in elements(text):
        kind = line[0].upper()
        if kind in "RC":
            if heading is None or MARK not in heading.lower():
                bad.append((n, line, "ideal R or C that is not a marked wire-load estimate"))
        elif kind in IDEAL:
            bad.append((n, line, "ideal element"))
    return bad


# --- the checker on netlists with known answers ---
MARKED = """* x
.subckt a vdd vss in out
* wire load estimate: the out line, about 60 um of metal 3
Cw1 out vss 10f
Rw1 out o2 5
cw2 o2 vss 2f
.ends a
"""


def test_marked_run_passes():
    assert ideal_parts(MARKED) == []


def test_unmarked_capacitor_fails():
    text = MARKED.replace("* wire load estimate: the out line, about 60 um of metal 3",
                          "* the load of a gate line")
    assert [n for n, _, _ in ideal_parts(text)] == [4, 5, 6]


def test_capacitor_after_a_device_fails():
    """A device line ends the marked run: the C below it is not covered by the mark."""
    text = MARKED.replace("cw2 o2 vss 2f", "XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                          "+ nf=1\nCrd out vss 100f")
    bad = ideal_parts(text)
    assert [(n, line.split()[0]) for n, line, _ in bad] == [(8, "Crd")]


def test_lowercase_and_other_ideal_parts_fail():
    text = ".subckt b a y\nc1 a 0 1p\nVb a 0 1\nE1 y 0 a 0 10\nXn a y inv\n.ends b\n"
    assert [line.split()[0] for _, line, _ in ideal_parts(text)] == ["c1", "Vb", "E1"]


def test_kit_devices_pass():
    text = (".subckt c a b vss\nXR1 a b vss sky130_fd_pr__res_generic_po w=1 l=5\n"
            "XC1 a vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5\nXM1 a b vss vss sky130_fd_pr__nfet_01v8 "
            "w=1 l=0.15\n.ends c\n")
    assert ideal_parts(text) == []


# --- the shipped netlists ---
SHIPPED = sorted(glob.glob(os.path.join(ROOT, "ip", "*.sp")))


def test_shipped_netlists_found():
    assert len(SHIPPED) >= 10


@pytest.mark.parametrize("path", SHIPPED, ids=os.path.basename)
def test_no_ideal_part_in_ip(path):
    with open(path) as f:
        bad = ideal_parts(f.read())
    assert bad == [], "\n".join(f"{os.path.basename(path)}:{n}: {why}: {line}"
                                for n, line, why in bad)
