#!/usr/bin/env python3
"""Synthetic dc-bench records for tests/test_inl.py."""
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
IU = 4e-3 / 63          # nominal unit current
# matching resistors mismatched on purpose, beside the bench's 100 ohm loads
R_MP, R_MN, R_LOAD = 101.0, 99.0, 100.0
K = range(64)


def rows(ip, i_n):
    out = []
    for k in K:
        vp = ip[k] / (1 / R_MP + 1 / R_LOAD)
        vn = i_n[k] / (1 / R_MN + 1 / R_LOAD)
        out.append([k, ip[k] + i_n[k], vp / R_MP + vn / R_MN, vp / R_LOAD, vn / R_LOAD, vp, vn])
    return out


def write(name, table, names=("kk", "t", "ivss", "ilp", "iln", "vp", "vn"), edit=None):
    lines = ["                                Constant values",
             "                                constants  Thu Jan  1 00:00:01 UTC 1970",
             "-" * 120,
             "Index   " + "".join(f"{n:<16}" for n in names),
             "-" * 120]
    for r in table:
        lines.append(f"{int(r[0])}\t" + "\t".join(f"{v:.12e}" for v in r) + "\t")
    if edit:
        lines = edit(lines)
    with open(os.path.join(HERE, name), "w") as f:
        f.write("\n".join(lines) + "\n")
    print(f"inl_make.py: wrote {name}", file=sys.stderr)


def sides(dp=lambda k: 0.0, dn=lambda k: 0.0, iu=IU, units=lambda k: k):
    """I_p = (units(k) + dp(k)) iu, I_n = (units(63) - units(k) + dn(k)) iu."""
    ip = [(units(k) + dp(k)) * iu for k in K]
    i_n = [(units(63) - units(k) + dn(k)) * iu for k in K]
    return ip, i_n


def bow(a):
    return lambda k: a * math.sin(math.pi * k / 63)


def main():
    # known answer: a 0.3 LSB bow and a +0.1 LSB spike at code 10, on both sides
    known = lambda k: 0.3 * math.sin(math.pi * k / 63) + (0.1 if k == 10 else 0.0)
    write("inl_known.dat", rows(*sides(dp=known, dn=lambda k: -known(k))))
    # +5 % gain, otherwise ideal: linear, full scale 5 % high
    write("inl_gain5.dat", rows(*sides(iu=1.05 * IU)))
    # one unit of t0 missing: 15 units switch at code 16
    write("inl_missing_unit.dat", rows(*sides(units=lambda k: k - (1 if k >= 16 else 0))))
    # worst side first p, then n (the avdd current T = I_p + I_n then bows)
    write("inl_worst_p.dat", rows(*sides(dp=bow(0.25), dn=bow(0.10))))
    write("inl_worst_n.dat", rows(*sides(dp=bow(0.10), dn=bow(0.25))))
    ideal = rows(*sides())
    # p and n exchanged: the p side falls with the code
    write("inl_swapped.dat", [[r[0], r[1], r[2], r[4], r[3], r[6], r[5]] for r in ideal])
    # every current of the wrong sign (an ammeter turned round)
    write("inl_reversed.dat", [[r[0], -r[1], -r[2], -r[3], -r[4], r[5], r[6]] for r in ideal])
    # a short record: 40 codes
    write("inl_short.dat", ideal[:40])
    # a NaN at code 20
    write("inl_nan.dat", ideal, edit=lambda ls: [l.replace(f"{ideal[20][5]:.12e}", "nan") for l in ls])
    # a garbled line at code 30
    write("inl_garbled.dat", ideal, edit=lambda ls: ls[:35] + ["30\t3.0e+01\t4.0e-03\t1.9.9e-03"] + ls[36:])
    # the avdd current column is missing
    write("inl_nocolumn.dat", [r[:1] + r[2:] for r in ideal], names=("kk", "ivss", "ilp", "iln", "vp", "vn"))
    # the avdd current disagrees with the sides (5 % high): the record is not self-consistent
    write("inl_badsum.dat", [[r[0], 1.05 * r[1]] + r[2:] for r in ideal])


if __name__ == "__main__":
    main()
