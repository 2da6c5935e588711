"""Measurement benches on extracted netlists: what each table column means is defined here.

CML buffer bench: an ideal differential sine drives a driver buffer (DRV), which drives the
device under test (DUT), which drives one identical buffer (fan-out 1) plus a stated wire
capacitance on each output. All three are the extracted cml_buf; one extracted cml_bias
biases them. The DUT has its own supply source, so its supply current is its tail current.
"""
from __future__ import annotations

import csv
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cml, sim
from .gates import Check
from .pdk import SilinkError


@dataclass
class Context:
    """What a cell's measurement needs: extracted netlists, a work folder, the corners."""
    pex: dict[str, Path]
    workdir: Path
    corners: tuple[str, ...] = ("tt", "ss", "ff")
    schematics: dict[str, Path] = field(default_factory=dict)   # ngspice form of the hand schematic

    def schematic(self, cell: str) -> Path:
        try:
            return self.schematics[cell]
        except KeyError:
            raise SilinkError(f"bench needs the schematic netlist of {cell}, which was not built") from None

    def netlist(self, cell: str) -> Path:
        try:
            return self.pex[cell]
        except KeyError:
            raise SilinkError(f"bench needs the extracted netlist of {cell}, which was not built") from None


@dataclass
class Measured:
    rows: list[dict] = field(default_factory=list)      # reports/cml.csv rows
    dc: list[dict] = field(default_factory=list)        # reports/cml_dc.csv rows
    checks: list[Check] = field(default_factory=list)


def over_corners(ctx: Context, one_corner) -> Measured:
    """Run `one_corner(corner) -> Measured` for every corner in parallel (each is independent
    ngspice work); merge the results in corner order."""
    with ThreadPoolExecutor(max_workers=len(ctx.corners)) as pool:
        parts = list(pool.map(one_corner, ctx.corners))
    m = Measured()
    for part in parts:
        m.rows += part.rows
        m.dc += part.dc
        m.checks += part.checks
    return m


def _includes(ctx: Context, cells: list[str]) -> str:
    return "".join(f".include {ctx.netlist(c)}\n" for c in cells)


# --------------------------------------------------------------------------- bias
def bias_point(ctx: Context, corner: str) -> dict[str, float]:
    """Extracted cml_bias alone: VBN and its reference current."""
    pex = ctx.netlist("cml_bias")
    deck = (sim.header(corner) + _includes(ctx, ["cml_bias"]) +
            f"Vdd vdd 0 {sim.VDD}\n" + sim.instance("b", pex, "cml_bias", {"VBN": "vbn", "VDD": "vdd", "VSS": "0"})
            + "\n.op\n")
    o = sim.run(deck, ctx.workdir / corner, "bias_op", ["v(vbn)", "i(vdd)"])
    return {"vbn": float(o["v(vbn)"][0]), "iref_ua": float(-o["i(vdd)"][0] * 1e6)}


# --------------------------------------------------------------------------- buffer
def _buffer_deck(ctx: Context, cell, corner: str, source: str, analysis: str) -> str:
    pex = ctx.netlist(cell.name)
    bias = ctx.netlist("cml_bias")

    def buf(inst, i, o, vdd):
        return sim.instance(inst, pex, cell.name, {"INP": f"{i}p", "INN": f"{i}n", "OUTP": f"{o}p",
                                                    "OUTN": f"{o}n", "VBN": "vbn", "VDD": vdd, "VSS": "0"})
    return "\n".join([
        sim.header(corner) + _includes(ctx, [cell.name, "cml_bias"]).rstrip(),
        f"Vdd vdd 0 {sim.VDD}", f"Vdut vdut 0 {sim.VDD}",
        sim.instance("bias", bias, "cml_bias", {"VBN": "vbn", "VDD": "vdd", "VSS": "0"}),
        source,
        buf("drv", "in", "a", "vdd"), buf("dut", "a", "b", "vdut"), buf("load", "b", "c", "vdd"),
        f"Cwp bp 0 {cell.wire_cap_ff}f", f"Cwn bn 0 {cell.wire_cap_ff}f",
        analysis, ""])


def _diff_source(swing: float, kind: str, f: float = 0.0) -> str:
    """Differential CML-level input: high = VDD, low = VDD - swing."""
    hi, lo = sim.VDD, sim.VDD - swing
    cm, amp = (hi + lo) / 2, swing / 2
    if kind == "high":
        return f"Vip inp 0 {hi}\nVin inn 0 {lo}"
    if kind == "low":
        return f"Vip inp 0 {lo}\nVin inn 0 {hi}"
    if kind == "sine":
        return f"Vip inp 0 SIN({cm} {amp} {f})\nVin inn 0 SIN({cm} {-amp} {f})"
    if kind == "pulse":
        per, tr = 1 / f, 20e-12
        pw = per / 2 - tr
        return (f"Vip inp 0 PULSE({lo} {hi} 0 {tr} {tr} {pw} {per})\n"
                f"Vin inn 0 PULSE({hi} {lo} 0 {tr} {tr} {pw} {per})")
    raise ValueError(kind)


def buffer_swing(ctx: Context, cell, corner: str) -> dict[str, float]:
    """DC, input held high then low: DUT single-ended swing (OUTP high level minus its low level),
    differential peak-to-peak swing, tail current (DUT supply current) and polarity."""
    st = {}
    for state in ("high", "low"):
        deck = _buffer_deck(ctx, cell, corner, _diff_source(cell.stated_swing_mv / 1000, state), ".op")
        o = sim.run(deck, ctx.workdir / corner, f"buf_dc_{state}", ["v(bp)", "v(bn)", "i(vdut)"])
        st[state] = {k: float(v[0]) for k, v in o.items()}
    hi, lo = st["high"], st["low"]
    return {"swing_mv": (hi["v(bp)"] - lo["v(bp)"]) * 1000,
            "diff_pp_mv": ((hi["v(bp)"] - hi["v(bn)"]) - (lo["v(bp)"] - lo["v(bn)"])) * 1000,
            "tail_ua": -(hi["i(vdut)"] + lo["i(vdut)"]) / 2 * 1e6,
            "polarity_ok": hi["v(bp)"] > hi["v(bn)"] and lo["v(bp)"] < lo["v(bn)"]}


def buffer_delay(ctx: Context, cell, corner: str, f: float = 1e9) -> float:
    """Mean of rising and falling delay, DUT differential input to differential output zero crossing."""
    per = 1 / f
    deck = _buffer_deck(ctx, cell, corner, _diff_source(cell.stated_swing_mv / 1000, "pulse", f),
                        f".tran {per / 1000:.4g} {3 * per:.4g}")
    o = sim.run(deck, ctx.workdir / corner, "buf_delay", ["v(ap)", "v(an)", "v(bp)", "v(bn)"])
    t = o["time"]
    keep = t > per            # skip the first period (start-up)
    t = t[keep]
    ri, fi = sim.crossings(t, (o["v(ap)"] - o["v(an)"])[keep])
    ro, fo = sim.crossings(t, (o["v(bp)"] - o["v(bn)"])[keep])
    d = [ro[np.searchsorted(ro, x)] - x for x in ri if np.searchsorted(ro, x) < len(ro)]
    d += [fo[np.searchsorted(fo, x)] - x for x in fi if np.searchsorted(fo, x) < len(fo)]
    if not d:
        raise SilinkError(f"{cell.name} {corner}: no output transitions in the delay bench")
    return float(np.mean(d)) * 1e12


def buffer_pp_at(ctx: Context, cell, corner: str, f: float, periods: int = 10, measure: int = 4) -> float:
    """Single-ended peak-to-peak of the DUT output (mV) in steady state under a sine at f."""
    per = 1 / f
    deck = _buffer_deck(ctx, cell, corner, _diff_source(cell.stated_swing_mv / 1000, "sine", f),
                        f".tran {per / 200:.4g} {periods * per:.4g}")
    o = sim.run(deck, ctx.workdir / corner, "buf_ac", ["v(bp)"])
    t, v = o["time"], o["v(bp)"]
    v = v[t >= (periods - measure) * per]
    return float(v.max() - v.min()) * 1000


def max_rate_ghz(ok_at, lo: float = 0.5e9, hi: float = 200e9, rel: float = 0.005) -> float:
    """Highest frequency (GHz) at which ok_at(f) holds, by bisection on a log scale: the low end of
    the final bracket; 0 when even `lo` fails. ok_at must be monotonic (true below, false above)."""
    if not ok_at(lo):
        return 0.0
    if ok_at(hi):
        return hi / 1e9
    while hi / lo > 1 + rel:
        mid = float(np.sqrt(lo * hi))
        if ok_at(mid):
            lo = mid
        else:
            hi = mid
    return lo / 1e9


def swing_check(cell, corner: str, dc: dict) -> Check:
    """The stated swing: at least stated_swing_mv and at most swing_max_mv single-ended."""
    lo, hi = cell.stated_swing_mv, cell.swing_max_mv
    return Check(f"swing {corner}", lo <= dc["swing_mv"] <= hi,
                 f"{dc['swing_mv']:.1f} mV single-ended; stated {lo:.0f} mV minimum, {hi:.0f} mV maximum")


def cml_buffer(ctx: Context, cell) -> Measured:
    stated = cell.stated_swing_mv

    def one(corner: str) -> Measured:
        m = Measured()
        dc = buffer_swing(ctx, cell, corner)
        delay = buffer_delay(ctx, cell, corner)
        fmax = max_rate_ghz(lambda f: buffer_pp_at(ctx, cell, corner, f) >= cml.SETTLE_FRACTION * stated)
        m.rows.append({"corner": corner, "swing_mv": dc["swing_mv"], "stated_swing_mv": stated,
                       "tail_ua": dc["tail_ua"], "delay_ps": delay, "fmax_ghz": fmax})
        lo, hi = 2 * stated, 2 * cell.swing_max_mv
        m.dc.append({"corner": corner, "quantity": "diff_swing_pp_mv", "value": dc["diff_pp_mv"],
                     "low": lo, "high": hi, "pass": lo <= dc["diff_pp_mv"] <= hi})
        m.checks.append(swing_check(cell, corner, dc))
        m.checks.append(Check(f"polarity {corner}", dc["polarity_ok"], "INP high gives OUTP high"))
        return m
    return over_corners(ctx, one)


def cml_bias(ctx: Context, cell) -> Measured:
    """DC test of the extracted reference alone: I_ref and VBN per corner against the stated I_ref."""
    m = Measured()
    lo, hi = (1 - cell.iref_tol) * cell.stated_iref_ua, (1 + cell.iref_tol) * cell.stated_iref_ua
    for corner in ctx.corners:
        op = bias_point(ctx, corner)
        ok = lo <= op["iref_ua"] <= hi
        m.rows.append({"corner": corner, "tail_ua": op["iref_ua"]})
        m.dc.append({"corner": corner, "quantity": "iref_ua", "value": op["iref_ua"], "low": lo, "high": hi,
                     "pass": ok})
        m.dc.append({"corner": corner, "quantity": "vbn_v", "value": op["vbn"], "low": None, "high": None,
                     "pass": None})
        m.checks.append(Check(f"iref {corner}", ok, f"{op['iref_ua']:.1f} uA, stated "
                              f"{cell.stated_iref_ua:.0f} uA +/-{cell.iref_tol:.0%}"))
    return m


def _term_ohms(ctx: Context, cell, netlist: Path, corner: str, tag: str) -> dict[str, float]:
    """The cell's stated resistances, each by forcing 0.1 V across it (DC operating points):
    differential P-N with CM open, each leg to CM with the other leg open."""
    probes = {"r_diff_ohm": {"P": "a", "N": "0", "CM": "cm"},
              "r_leg_p_ohm": {"P": "a", "N": "n", "CM": "0"},
              "r_leg_n_ohm": {"P": "p", "N": "a", "CM": "0"}}
    out = {}
    for q in cell.stated_ohm:
        conns = {k: v for k, v in probes[q].items() if k in cell.pins}
        deck = (sim.header(corner) + f".include {netlist}\nVa a 0 0.1\n"
                + sim.instance("t", netlist, cell.name, {**conns, "VSS": "0"}) + "\n.op\n")
        o = sim.run(deck, ctx.workdir / corner, f"{tag}_{q}", ["i(va)"])
        out[q] = 0.1 / -float(o["i(va)"][0])
    return out


def termination(ctx: Context, cell) -> Measured:
    """DC test. The kit's corner spread of each resistance is taken from the hand-written schematic
    simulated at res_bcs (ff) and res_wcs (ss). Checks: at every corner the extracted value equals
    the schematic's within 1 % (the layout draws the stated resistor); at tt it lies inside the kit
    spread and within 5 % of the stated value."""
    m = Measured()
    sch_nl = ctx.schematic(cell.name)
    sch = {c: _term_ohms(ctx, cell, sch_nl, c, "sch") for c in sorted(set(ctx.corners) | {"ff", "ss"})}
    for corner in ctx.corners:
        ext = _term_ohms(ctx, cell, ctx.netlist(cell.name), corner, "pex")
        m.rows.append({"corner": corner})
        for q, v in ext.items():
            lo, hi = sch["ff"][q], sch["ss"][q]
            ok = abs(v / sch[corner][q] - 1) <= 0.01
            detail = f"{v:.2f} ohm, schematic {sch[corner][q]:.2f} ohm (1 %)"
            if corner == "tt":
                ok = ok and lo <= v <= hi and abs(v / cell.stated_ohm[q] - 1) <= 0.05
                detail += f"; kit spread {lo:.2f}..{hi:.2f}; stated {cell.stated_ohm[q]:.0f} ohm +/-5 %"
            m.dc.append({"corner": corner, "quantity": q, "value": v, "low": lo, "high": hi, "pass": ok})
            m.checks.append(Check(f"{q} {corner}", ok, detail))
    return m


def table_delay(table_csv: str, cell: str, corner: str) -> float | None:
    """delay_ps of (cell, corner) in the text of a reports/cml.csv; None when the cell has none."""
    for r in csv.DictReader(table_csv.splitlines()):
        if r["cell"] == cell and r["corner"] == corner:
            return float(r["delay_ps"]) if r["delay_ps"] else None
    raise SilinkError(f"no row for {cell} at {corner} in the table")


def resim_check(table_csv: str, ctx: Context, cell, corner: str = "tt") -> Check:
    """The table's delay of `cell` against a fresh simulation off its measuring point
    (cell.resim_delay_ps): within logic.RESIM_TOL."""
    from .logic import RESIM_TOL
    table = table_delay(table_csv, cell.name, corner)
    got = cell.resim_delay_ps(ctx, corner)
    ok = table is not None and got is not None and abs(got / table - 1) <= RESIM_TOL
    return Check(f"delay re-simulated {corner}", ok,
                 f"table {table} ps, re-simulated {got if got is None else round(got, 2)} ps "
                 f"(within {RESIM_TOL:.0%})")
