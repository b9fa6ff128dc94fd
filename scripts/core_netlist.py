#!/usr/bin/env python3
"""Netlist of the drawn core for simulation, from Magic's extraction."""
import re
import sys

MODEL = "sky130_fd_pr__res_generic_po"
KEEP_GATE = "vbp"        # the unit sources: one device a finger
SWITCH_GATE = re.compile(r"g[0-6][pn]")
CASCODE_GATE = "vbc"
CELL_NET = re.compile(r"(xa\d_x[tb]\d)_[sc]")     # a cell's source or common node: xa1_xt1_s


def progress(message):
    print(f"core_netlist: {message}", file=sys.stderr)


class NetlistError(Exception):
    pass


def params(line):
    return {k.lower(): v for k, v in re.findall(r"(\w+)\s*=\s*([^\s]+)", line)}


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}


def number(text, where):
    """A SPICE number, with its scale suffix (3.9k, 1.2meg, 45f)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise NetlistError(f"{where}: not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def schematic_heads(path):
    """[(w, l, r text, instance)] of every res_generic_po in the schematic."""
    found = []
    with open(path) as f:
        for no, line in enumerate(f, 1):
            if line.lstrip().startswith("*") or MODEL not in line:
                continue
            p = params(line)
            where = f"{path}:{no}"
            if "r" not in p:
                raise NetlistError(f"{where}: {line.split()[0]} has no r= (its heads)")
            found.append((number(p["w"], where), number(p["l"], where), p["r"], line.split()[0]))
    if not found:
        raise NetlistError(f"{path}: no {MODEL} in the schematic")
    return found


# Magic extracts res_generic_po without its contact heads, so the schematic's r= is added back.
def add_heads(lines, heads, where="extracted"):
    """LINES with r= added to each res_generic_po; NetlistError unless every one matches."""
    out, count = [], 0
    for no, line in enumerate(lines, 1):
        if MODEL in line and not line.lstrip().startswith("*"):
            p = params(line)
            if "r" in p:
                raise NetlistError(f"{where}:{no}: already has r=")
            w, l = number(p.get("w", "nan"), where), number(p.get("l", "nan"), where)
            match = [h for h in heads if abs(h[0] - w) < 1e-3 and abs(h[1] - l) < 1e-3]
            if not match:
                raise NetlistError(f"{where}:{no}: no schematic resistor with w={w:g} l={l:g}")
            r = match[0][2]
            progress(f"{line.split()[0]} w={w:g} l={l:g} r={r} (as {match[0][3]})")
            line = line.rstrip("\n") + f" r={r}\n"
            count += 1
        out.append(line)
    if count != len(heads):
        raise NetlistError(f"{where}: {count} {MODEL} extracted, {len(heads)} in the schematic")
    return out


def cell_of(*nets):
    """The cell (xa1_xt1) whose source or common node is one of NETS, or None."""
    for net in nets:
        match = CELL_NET.fullmatch(net)
        if match:
            return match.group(1)
    return None


def merge_fingers(lines, where="extracted"):
    """LINES with parallel MOS fingers merged and shorted dummies dropped."""
    out, groups, names, units = [], {}, set(), {}
    dropped = merged = 0
    for no, line in enumerate(lines, 1):
        words = line.split()
        if not (words and words[0][0] in "Xx" and len(words) > 5 and "fet_" in words[5]):
            out.append(line)
            continue
        drain, gate, source, body, model = words[1:6]
        p = params(line)
        try:
            geometry = {k: number(p[k], f"{where}:{no}") for k in ("w", "l", "ad", "as", "pd", "ps")}
        except KeyError as e:
            raise NetlistError(f"{where}:{no}: {words[0]} has no {e.args[0]}=")
        if drain == gate == source == body:
            dropped += 1
            continue
        if gate == KEEP_GATE:
            # Name each unit source after its cell (Xsrc_xa1_xt1_0), so benches can read it.
            cell = cell_of(drain, source)
            if cell:
                k = units.get(cell, 0)
                units[cell] = k + 1
                line = " ".join([f"Xsrc_{cell}_{k}"] + words[1:]) + "\n"
            out.append(line)
            continue
        key = (model, geometry["l"], gate, body, tuple(sorted((drain, source))))
        if key not in groups:
            # Name each lane's switch after its gate line (Xsw_g0p), so benches can read its current.
            # Name each cell's cascode after the cell (Xcas_xa1_xt1).
            name = words[0]
            cell = cell_of(drain, source)
            if SWITCH_GATE.fullmatch(gate) and f"Xsw_{gate}" not in names:
                name = f"Xsw_{gate}"
            elif gate == CASCODE_GATE and cell and f"Xcas_{cell}" not in names:
                name = f"Xcas_{cell}"
            names.add(name)
            groups[key] = {"name": name, "drain": drain, "source": source, "fingers": []}
            out.append(key)
        group = groups[key]
        if drain != group["drain"]:
            geometry["ad"], geometry["as"] = geometry["as"], geometry["ad"]
            geometry["pd"], geometry["ps"] = geometry["ps"], geometry["pd"]
        group["fingers"].append(geometry)
    result = []
    for item in out:
        if not isinstance(item, tuple):
            result.append(item)
            continue
        model, length, gate, body, _ = item
        group = groups[item]
        total = {k: sum(f[k] for f in group["fingers"]) for k in ("w", "ad", "as", "pd", "ps")}
        merged += len(group["fingers"]) - 1
        result.append(f"{group['name']} {group['drain']} {gate} {group['source']} {body} {model} "
                      f"ad={total['ad']:.6g} pd={total['pd']:.6g} as={total['as']:.6g} "
                      f"ps={total['ps']:.6g} w={total['w']:.6g} l={length:g} "
                      f"nf={len(group['fingers'])}\n")
    progress(f"{merged} fingers merged into {len(groups)} devices, {dropped} dummies dropped")
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: core_netlist.py EXTRACTED SCHEMATIC OUT", file=sys.stderr)
        return 2
    extracted, schematic, out = argv
    try:
        heads = schematic_heads(schematic)
        with open(extracted) as f:
            lines = f.readlines()
        result = merge_fingers(add_heads(lines, heads, extracted), extracted)
    except (NetlistError, OSError) as e:
        print(f"core_netlist.py: {e}", file=sys.stderr)
        return 1
    with open(out, "w") as f:
        f.write(f"* generated by scripts/core_netlist.py from {extracted}: heads added, fingers "
                "merged, dummies dropped\n")
        f.writelines(result)
    progress(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
