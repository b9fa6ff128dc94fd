#!/usr/bin/env python3
"""dac_logic CDL from OpenROAD's write_cdl -> the SPICE netlist that dac_top instantiates.

    python3 rtl/netlist.py build/logic/dac_logic.cdl KIT.spice build/logic/dac_logic.sp

Bus bits become scalar names (da[3] -> da3), the supply nets dvdd and vss (already joined to every
cell's VPWR/VPB and VGND/VNB by global_connect) become ports, and the header takes the fixed port
order. The kit cells that the netlist uses follow it, copied from the kit's SPICE (KIT.spice,
sky130_fd_sc_hd.spice), with one change: the kit's cell SPICE gives its MOSFETs no junction
areas, so each gets ad = as = w * 0.28 um and pd = ps = 2 (w + 0.28 um) -- a junction estimate
with every diffusion counted as contacted and unshared (0.28 um: licon 0.17 um plus its poly and
diffusion spacing), an upper bound on the cells' drain capacitance.
Anything unexpected (a missing port, a name clash, a cell that is not the kit's, a supply pin
left on its own net, a cell missing from the kit's SPICE) stops the build with one line on stderr.
"""
import re
import sys

PORTS = ("dvdd vss clk rst_n da0 da1 da2 da3 da4 da5 db0 db1 db2 db3 db4 db5 "
         "a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6").split()
DIFF_UM = 0.28   # junction estimate: contacted, unshared diffusion length beside each gate
FET = re.compile(r"^(X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__\S*fet\S*)\s+w=(\S+)\s+l=(\S+)\s*$")
BUS = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\[(\d+)\]$")


def fail(msg):
    sys.stderr.write(f"netlist.py: {msg}\n")
    sys.exit(1)


def scalar(name):
    m = BUS.match(name)
    return f"{m.group(1)}{m.group(2)}" if m else name


def um(value):
    """A kit length as written in its cell SPICE ('420000u', '1e+06u': micro-units of um)."""
    if not value.endswith("u"):
        fail(f"unexpected length {value!r} in the kit's cell SPICE")
    return float(value[:-1]) * 1e-6


def kit_cells(text, names):
    """The kit's subcircuits NAMES, each MOSFET given its junction estimate."""
    out, cur, found = [], None, set()
    for line in text.splitlines():
        s = line.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            name = s.split()[1]
            cur = name if name in names else None
            if cur:
                found.add(cur)
                out.append(s)
            continue
        if cur is None:
            continue
        if low.startswith(".ends"):
            out.append(".ends")
            cur = None
            continue
        m = FET.match(s)
        if m:
            w = um(m.group(2))
            a = w * DIFF_UM
            p = 2 * (w + DIFF_UM)
            s = (f"{m.group(1)} w={m.group(2)} l={m.group(3)}"
                 f" ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}")
        elif "fet" in s and "sky130_fd_pr__" in s:
            fail(f"kit MOSFET line not understood in {cur}: {s}")
        out.append(s)
    missing = sorted(set(names) - found)
    if missing:
        fail(f"cells missing from the kit's SPICE: {' '.join(missing)}")
    return out


def convert(text, kit_text):
    # Join continuation lines; drop comments and blank lines.
    cards = []
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not cards:
                fail("continuation line before any card")
            cards[-1] += " " + s[1:].strip()
        else:
            cards.append(s)
    heads = [c for c in cards if c.lower().startswith(".subckt")]
    if len(heads) != 1 or not cards[-1].lower().startswith(".ends"):
        fail("expected exactly one .SUBCKT ... .ENDS")
    head = heads[0].split()
    if head[1] != "dac_logic":
        fail(f"subcircuit is {head[1]!r}, not dac_logic")
    old_ports = {scalar(p) for p in head[2:]}
    missing = sorted(set(PORTS) - old_ports - {"dvdd", "vss"})
    if missing:
        fail(f"ports missing from the netlist: {' '.join(missing)}")
    extra = sorted(old_ports - set(PORTS))
    if extra:
        fail(f"unexpected ports: {' '.join(extra)}")

    out, nets, seen_supply = [], {}, set()
    for c in cards:
        if not c[0] in "Xx":
            continue
        f = c.split()
        master = f[-1]
        if not master.startswith("sky130_fd_sc_hd__"):
            fail(f"instance {f[0]} is not a kit cell: {master}")
        pins = [scalar(n) for n in f[1:-1]]
        for n in pins:
            nets.setdefault(n, set()).add(f[0])
        seen_supply.update(p for p in pins if p in ("dvdd", "vss"))
        out.append(" ".join([f[0]] + pins + [master]))
    if seen_supply != {"dvdd", "vss"}:
        fail("supply nets dvdd/vss not connected to the cells (global_connect missing?)")
    # A renamed bus bit must not land on an existing net of the same name.
    raw = set()
    for c in cards:
        if c[0] in "Xx":
            raw.update(c.split()[1:-1])
    for n in raw:
        if BUS.match(n) and scalar(n) in raw:
            fail(f"renaming {n} clashes with net {scalar(n)}")
    for p in PORTS:
        if p not in nets:
            fail(f"port {p} reaches no cell")

    masters = sorted({c.split()[-1] for c in out})
    lines = ["* dac_logic: synthesised from rtl/dac_logic.sv to sky130_fd_sc_hd (make logic).",
             "* Generated by yosys (rtl/synth.tcl), OpenROAD write_cdl (rtl/cdl.tcl), rtl/netlist.py.",
             ".subckt dac_logic " + " ".join(PORTS)]
    lines += out
    lines.append(".ends dac_logic")
    lines += ["", "* The kit cells used above, from the kit's sky130_fd_sc_hd SPICE; each MOSFET's",
              f"* ad/as/pd/ps is a junction estimate (diffusion {DIFF_UM} um, contacted, unshared)."]
    lines += kit_cells(kit_text, masters)
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        fail("usage: netlist.py IN.cdl KIT.spice OUT.sp")
    texts = []
    for path in argv[1:3]:
        try:
            texts.append(open(path).read())
        except OSError as e:
            fail(f"cannot read {path}: {e.strerror}")
    result = convert(*texts)
    with open(argv[3], "w") as fh:
        fh.write(result)


if __name__ == "__main__":
    main(sys.argv)
