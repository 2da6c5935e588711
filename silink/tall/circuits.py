"""Schematic building blocks of the tall CMOS cells, each with the columns it stands in.

A block returns (SPICE lines, columns): device-letter lines for the cell's hand-written
schematic, and the (nmos, pmos) columns of its devices, left to right, for the tall row.
Devices are named by prefix so that blocks compose without clashes.
"""
from __future__ import annotations

from dataclasses import dataclass

L = 0.13


@dataclass(frozen=True)
class Size:
    wn: float = 0.5
    wp: float = 0.74


def _m(name, d, g, s, kind, w, l=L, ng=1) -> str:
    b = "VSS" if kind == "n" else "VDD"
    return f"M{name} {d} {g} {s} {b} sg13_lv_{kind}mos w={w:g}u l={l:g}u ng={ng}"


def inv(p: str, a: str, y: str, sz: Size = Size(), l: float = L) -> tuple[list[str], list]:
    return ([_m(f"N{p}", y, a, "VSS", "n", sz.wn, l), _m(f"P{p}", y, a, "VDD", "p", sz.wp, l)],
            [(f"MN{p}", f"MP{p}")])


def cinv(p: str, a: str, y: str, en: str, enb: str, sz: Size = Size()) -> tuple[list[str], list]:
    """Clocked inverter: drives y = !a while en = 1 (enb = 0), else floats."""
    return ([_m(f"N{p}a", f"{p}_sn", a, "VSS", "n", sz.wn), _m(f"N{p}e", y, en, f"{p}_sn", "n", sz.wn),
             _m(f"P{p}a", f"{p}_sp", a, "VDD", "p", sz.wp), _m(f"P{p}e", y, enb, f"{p}_sp", "p", sz.wp)],
            # crossed: the data nmos stands under the clocked pmos, so that the two clock gates
            # (complementary nets) rise at different x and the track order is enb > a > y
            [(f"MN{p}a", f"MP{p}e"), (f"MN{p}e", f"MP{p}a")])


def nand2(p: str, a: str, b: str, y: str, sz: Size = Size()) -> tuple[list[str], list]:
    return ([_m(f"N{p}a", f"{p}_sn", a, "VSS", "n", sz.wn), _m(f"N{p}b", y, b, f"{p}_sn", "n", sz.wn),
             _m(f"P{p}a", y, a, "VDD", "p", sz.wp), _m(f"P{p}b", y, b, "VDD", "p", sz.wp)],
            [(f"MN{p}a", f"MP{p}a"), (f"MN{p}b", f"MP{p}b")])


def join(*blocks) -> tuple[list[str], list]:
    lines, cols = [], []
    for bl, bc in blocks:
        lines += bl
        cols += bc
    return lines, cols


def dff(p: str, d: str, ck: str, q: str, qb: str | None = None, sz: Size = Size()) -> tuple[list[str], list]:
    """Positive-edge master-slave flip-flop of clocked inverters (C2MOS), local clock buffers.

    Master transparent while ck = 0, slave while ck = 1. Nets: {p}cb = !ck, {p}ci = ck buffered,
    {p}m master (= !d), {p}mb, {p}s slave (= d), q = !({p}sb) and {p}sb = !s (or qb if given)."""
    cb, ci, m, mb, s = f"{p}cb", f"{p}ci", f"{p}m", f"{p}mb", f"{p}s"
    sb = qb or f"{p}sb"
    return join(
        inv(f"{p}c1", ck, cb, sz), inv(f"{p}c2", cb, ci, sz),
        cinv(f"{p}m1", d, m, cb, ci, sz), inv(f"{p}m2", m, mb, sz), cinv(f"{p}m3", mb, m, ci, cb, sz),
        cinv(f"{p}s1", m, s, ci, cb, sz), inv(f"{p}s2", s, sb, sz), cinv(f"{p}s3", sb, s, cb, ci, sz),
        inv(f"{p}o", sb, q, sz))


def saff(p: str, d: str, ck: str, q: str, qb: str, sz: Size = Size()) -> tuple[list[str], list]:
    """Sense-amplifier flip-flop: a StrongARM latch fired by ck's rising edge compares d with its
    complement; a NAND set-reset latch holds the decision while ck is low (both sides precharged).

    Nets: {p}db = !d, {p}t tail, {p}x/{p}y the pair's drains, {p}s/{p}r the precharged outputs
    (s falls when d = 1 at the edge), q = !(s & qb), qb = !(r & q). The tail is two devices in
    parallel so that each sits beside one side of the pair."""
    db_, t, x, y, sn, rn = f"{p}db", f"{p}t", f"{p}x", f"{p}y", f"{p}s", f"{p}r"
    n, w = sz.wn, sz.wp
    lines = [
        _m(f"N{p}i", db_, d, "VSS", "n", n), _m(f"P{p}i", db_, d, "VDD", "p", w),
        _m(f"N{p}t1", t, ck, "VSS", "n", n), _m(f"N{p}t2", t, ck, "VSS", "n", n),
        _m(f"N{p}1", x, d, t, "n", n), _m(f"N{p}2", y, db_, t, "n", n),
        _m(f"N{p}3", sn, rn, x, "n", n), _m(f"N{p}4", rn, sn, y, "n", n),
        _m(f"P{p}3", sn, rn, "VDD", "p", w), _m(f"P{p}4", rn, sn, "VDD", "p", w),
        _m(f"P{p}5", sn, ck, "VDD", "p", w), _m(f"P{p}6", rn, ck, "VDD", "p", w),
        _m(f"P{p}7", x, ck, "VDD", "p", w), _m(f"P{p}8", y, ck, "VDD", "p", w),
    ]
    la, ca = nand2(f"{p}q", sn, qb, q, sz)
    lb, cb = nand2(f"{p}r", rn, q, qb, sz)
    # the StrongARM part staggered: nmos and pmos in columns of their own, so that no nmos
    # terminal is in line with a pmos one (the cross-coupling would tie the track order in knots)
    ns = [f"MN{p}i", f"MN{p}3", f"MN{p}1", f"MN{p}t1", f"MN{p}t2", f"MN{p}2", f"MN{p}4"]
    ps = [f"MP{p}i", f"MP{p}5", f"MP{p}7", f"MP{p}3", f"MP{p}4", f"MP{p}8", f"MP{p}6"]
    cols = [c for a, b in zip(ns, ps) for c in ((a, None), (None, b))]
    # the two NANDs mirrored about the latch's middle: every column's n and p terminals in line
    # are the same net (no track order imposed by the cross-coupling)
    return lines + la + lb, cols + ca + cb[::-1]


def subckt(name: str, ports: list[str], lines: list[str], comment: str = "") -> str:
    head = f"* {comment}\n" if comment else ""
    return head + f".SUBCKT {name} {' '.join(ports)}\n" + "\n".join(lines) + f"\n.ENDS {name}\n"
