"""Measurement benches on extracted netlists: what each table column means is defined here.

CML buffer bench: an ideal differential sine drives a driver buffer (DRV), which drives the
device under test (DUT), which drives one identical buffer (fan-out 1) plus a stated wire
capacitance on each output. All three are the extracted cml_buf; one extracted cml_bias
biases them. The DUT has its own supply source, so its supply current is its tail current.
"""
from __future__ import annotations

import csv
from pathlib import Path

import numpy as np

from silink.characterize import sim, stimuli
from silink.characterize.bench import RATE_CORNERS, Context, Measured, max_rate_ghz, over_corners
from silink.cml import levels
from silink.errors import SilinkError
from silink.kit import corners
from silink.limits import gate, gates
from silink.limits.gate import Check


def _includes(ctx: Context, cells: list[str]) -> str:
    return "".join(f".include {ctx.netlist(c)}\n" for c in cells)


# --------------------------------------------------------------------------- bias
def bias_point(ctx: Context, corner: str) -> dict[str, float]:
    """Extracted cml_bias alone: VBN and its reference current."""
    pex = ctx.netlist("cml_bias")
    deck = (sim.header(corner) + _includes(ctx, ["cml_bias"]) +
            f"Vdd vdd 0 {sim.vdd(corner)}\n" + sim.instance("b", pex, "cml_bias", {"VBN": "vbn", "VDD": "vdd", "VSS": "0"})
            + "\n.op\n")
    o = sim.run(deck, ctx.workdir / corner, "bias_op", ["v(vbn)", "i(vdd)"])
    return {"vbn": float(o["v(vbn)"][0]), "iref_ua": float(-o["i(vdd)"][0] * 1e6)}


# --------------------------------------------------------------------------- buffer
def _buffer_deck(ctx: Context, cell, corner: str, source: str, analysis: str, driver: bool = True) -> str:
    """The buffer under test (DUT, input nets ap/an) on its own supply, loaded by one buffer and the
    wire capacitance. `driver`: a driver buffer from nets inp/inn drives the DUT; else `source` drives
    the DUT's input nets itself, like every other cell's ideal sources (`_diff_source`'s `net`)."""
    pex = ctx.netlist(cell.name)
    bias = ctx.netlist("cml_bias")

    def buf(inst, i, o, vdd):
        return sim.instance(inst, pex, cell.name, {"INP": f"{i}p", "INN": f"{i}n", "OUTP": f"{o}p",
                                                    "OUTN": f"{o}n", "VBN": "vbn", "VDD": vdd, "VSS": "0"})
    return "\n".join([
        sim.header(corner) + _includes(ctx, [cell.name, "cml_bias"]).rstrip(),
        f"Vdd vdd 0 {sim.vdd(corner)}", f"Vdut vdut 0 {sim.vdd(corner)}",
        sim.instance("bias", bias, "cml_bias", {"VBN": "vbn", "VDD": "vdd", "VSS": "0"}),
        source,
        buf("drv", "in", "a", "vdd") if driver else "", buf("dut", "a", "b", "vdut"), buf("load", "b", "c", "vdd"),
        f"Cwp bp 0 {cell.wire_cap_ff}f", f"Cwn bn 0 {cell.wire_cap_ff}f",
        analysis, ""])


def _diff_source(vdd: float, swing: float, kind: str, f: float = 0.0, net: str = "in") -> str:
    """Differential CML-level input on nets <net>p / <net>n: high = VDD, low = VDD - swing."""
    hi, lo = levels.levels(1, vdd, swing)
    p, n = f"{net}p", f"{net}n"
    if kind == "high":
        return f"Vip {p} 0 {hi}\nVin {n} 0 {lo}"
    if kind == "low":
        return f"Vip {p} 0 {lo}\nVin {n} 0 {hi}"
    if kind == "pulse":
        per, tr = 1 / f, 20e-12
        pw = per / 2 - tr
        return (f"Vip {p} 0 PULSE({lo} {hi} 0 {tr} {tr} {pw} {per})\n"
                f"Vin {n} 0 PULSE({hi} {lo} 0 {tr} {tr} {pw} {per})")
    raise ValueError(kind)


def buffer_swing(ctx: Context, cell, corner: str) -> dict[str, float]:
    """DC, input held high then low at the library's level (ideal sources on the DUT): single-ended
    swing (OUTP high level minus its low level), differential peak-to-peak swing, tail current (DUT
    supply current) and polarity."""
    st = {}
    for state in ("high", "low"):
        deck = _buffer_deck(ctx, cell, corner, _diff_source(sim.vdd(corner), cell.stated_swing(corner) / 1000, state, net="a"), ".op",
                            driver=False)
        o = sim.run(deck, ctx.workdir / corner, f"buf_dc_{state}", ["v(bp)", "v(bn)", "i(vdut)"])
        st[state] = {k: float(v[0]) for k, v in o.items()}
    hi, lo = st["high"], st["low"]
    return {"swing_mv": (hi["v(bp)"] - lo["v(bp)"]) * 1000,
            "diff_pp_mv": ((hi["v(bp)"] - hi["v(bn)"]) - (lo["v(bp)"] - lo["v(bn)"])) * 1000,
            "tail_ua": -(hi["i(vdut)"] + lo["i(vdut)"]) / 2 * 1e6,
            # the differential output in the input's direction, the smaller of the two states
            "polarity_mv": min(hi["v(bp)"] - hi["v(bn)"], lo["v(bn)"] - lo["v(bp)"]) * 1000}


def buffer_delay(ctx: Context, cell, corner: str, f: float = 1e9) -> dict[str, float]:
    """Rising and falling delay (ps), DUT differential input to differential output zero crossing,
    each the mean over the run after its first period; "rise" is the output's upward crossing."""
    per = 1 / f
    deck = _buffer_deck(ctx, cell, corner, _diff_source(sim.vdd(corner), cell.stated_swing(corner) / 1000, "pulse", f),
                        f".tran {per / 1000:.4g} {3 * per:.4g}")
    o = sim.run(deck, ctx.workdir / corner, "buf_delay", ["v(ap)", "v(an)", "v(bp)", "v(bn)"])
    t = o["time"]
    keep = t > per            # skip the first period (start-up)
    t = t[keep]
    ins = sim.crossings(t, (o["v(ap)"] - o["v(an)"])[keep])
    outs = sim.crossings(t, (o["v(bp)"] - o["v(bn)"])[keep])
    out = {}
    for name, i, q in zip(("rise", "fall"), ins, outs):
        d = [q[np.searchsorted(q, x)] - x for x in i if np.searchsorted(q, x) < len(q)]
        if not d:
            raise SilinkError(f"{cell.name} {corner}: no output {name} in the delay bench")
        out[name] = float(np.mean(d)) * 1e12
    return out


def buffer_eye_ok(ctx: Context, cell, corner: str, f: float, bits: int = 10) -> bool:
    """PRBS7 data at a bit rate f from ideal sources into the DUT: its differential output at the end
    of every bit after the first two has the sign of that bit and at least SETTLE_FRACTION of the
    stated swing."""
    per, edge = 1 / f, levels.EDGE_PS * 1e-12
    seq = stimuli.prbs7(bits)
    ev = stimuli.bits(per, 0.0, seq)
    hi, lo = levels.levels(1, sim.vdd(corner), cell.stated_swing(corner) / 1000)
    src = (f"Vip ap 0 {stimuli.pwl(ev, hi, lo, edge, False)}\n"
           f"Vin an 0 {stimuli.pwl(ev, hi, lo, edge, True)}")
    deck = _buffer_deck(ctx, cell, corner, src, f".tran {per / 100:.4g} {bits * per:.6g}", driver=False)
    o = sim.run(deck, ctx.workdir / corner, "buf_rate", ["v(bp)", "v(bn)"])
    at = [(k + 1) * per for k in range(2, bits)]
    v = np.interp(at, o["time"], o["v(bp)"] - o["v(bn)"]) * 1000
    signed = np.array([x if b else -x for x, b in zip(v, seq[2:])])
    return bool(np.all(signed >= levels.SETTLE_FRACTION * cell.stated_swing(corner)))


def swing_check(cell, corner: str, smallest: float, largest: float | None = None, measured: str = "") -> Check:
    """The stated swing (gates.swing): every swing from `smallest` to `largest` (default: the one
    value `smallest`) at least the stated swing at `corner` and at most swing_max_mv single-ended.
    `measured` says what was measured (default: the value, single-ended)."""
    g = gates.swing(cell, corner)
    largest = smallest if largest is None else largest
    measured = measured or f"{smallest:.1f} mV single-ended"
    return Check(f"swing {corner}", g.span(smallest, largest),
                 f"{measured} at {corners.cml(corner).opcond}; stated {g.low:.0f} mV minimum, {g.high:.0f} mV maximum"
                 + _outside(g, smallest, largest, "mV"), (g.name,))


def _outside(g: gate.Limit, smallest: float, largest: float, unit: str) -> str:
    """How far the values lie outside the limit (nothing when inside)."""
    out = ""
    if g.low is not None and smallest < g.low:
        out += f"; {g.low - smallest:.1f} {unit} below the minimum"
    if g.high is not None and largest > g.high:
        out += f"; {largest - g.high:.1f} {unit} above the maximum"
    return out


def polarity_check(corner: str, polarity_mv: float) -> Check:
    """INP high gives OUTP high and INP low OUTP low (gates.POLARITY on the smaller margin)."""
    return gates.POLARITY.check(f"polarity {corner}", "INP high gives OUTP high", polarity_mv)


def cml_buffer(ctx: Context, cell) -> Measured:
    def one(corner: str) -> Measured:
        m = Measured()
        dc = buffer_swing(ctx, cell, corner)
        delay = buffer_delay(ctx, cell, corner)
        fmax = max_rate_ghz(lambda f: buffer_eye_ok(ctx, cell, corner, f)) if corner in RATE_CORNERS else None
        m.rows.append({"corner": corner, "swing_mv": dc["swing_mv"], "stated_swing_mv": cell.stated_swing(corner),
                       "tail_ua": dc["tail_ua"], "delay_ps": max(delay.values()), "fmax_ghz": fmax})
        m.dc += [{"corner": corner, "quantity": f"delay_IN_{d}_ps", "value": v, "low": None, "high": None,
                  "pass": None} for d, v in delay.items()]
        # differential peak to peak: twice the single-ended swing, held to the same gate
        g = gates.swing(cell, corner)
        m.dc.append({"corner": corner, "quantity": "diff_swing_pp_mv", "value": dc["diff_pp_mv"],
                     "low": 2 * g.low, "high": 2 * g.high, "pass": g.passes(dc["diff_pp_mv"] / 2)})
        m.checks.append(swing_check(cell, corner, dc["swing_mv"]))
        m.checks.append(polarity_check(corner, dc["polarity_mv"]))
        return m
    return over_corners(ctx, one)


def iref_check(cell, corner: str, iref_ua: float) -> Check:
    """The reference current against the stated I_ref (gates.iref)."""
    g = gates.iref(cell)
    return g.check(f"iref {corner}", f"{iref_ua:.1f} uA at {corners.cml(corner).opcond}, stated "
                   f"{cell.stated_iref_ua:.0f} uA +/-{cell.iref_tol:.0%}" + _outside(g, iref_ua, iref_ua, "uA"), iref_ua)


def cml_bias(ctx: Context, cell) -> Measured:
    """DC test of the extracted reference alone: I_ref and VBN per corner against the stated I_ref."""
    m = Measured()
    g = gates.iref(cell)
    for corner in ctx.corners:
        op = bias_point(ctx, corner)
        check = iref_check(cell, corner, op["iref_ua"])
        m.rows.append({"corner": corner, "tail_ua": op["iref_ua"]})
        m.dc.append({"corner": corner, "quantity": "iref_ua", "value": op["iref_ua"], "low": g.low, "high": g.high,
                     "pass": check.passed})
        m.dc.append({"corner": corner, "quantity": "vbn_v", "value": op["vbn"], "low": None, "high": None,
                     "pass": None})
        m.checks.append(check)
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


def termination_check(cell, corner: str, q: str, v: float, schematic: float, spread: tuple[float, float]) -> Check:
    """One resistance `q` of a termination: at every corner the extracted value `v` equals the
    schematic's within gates.TERM_SCHEMATIC (the layout draws the stated resistor); at tt it lies
    inside the kit spread (gates.TERM_SPREAD) and within the stated tolerance (gates.ohms)."""
    lo, hi = spread
    asked = [(gates.TERM_SCHEMATIC, (v, schematic))]
    detail = f"{v:.2f} ohm, schematic {schematic:.2f} ohm ({gates.TERM_SCHEMATIC.tol * 100:g} %)"
    if corner == "tt":
        asked += [(gates.TERM_SPREAD, (v, lo, hi)), (gates.ohms(cell, q), (v,))]
        detail += f"; kit spread {lo:.2f}..{hi:.2f}; stated {cell.stated_ohm[q]:.0f} ohm +/-{cell.ohm_tol * 100:g} %"
    return gate.check_all(f"{q} {corner}", detail, *asked)


def termination(ctx: Context, cell) -> Measured:
    """DC test. The kit's corner spread of each resistance is taken from the hand-written schematic
    simulated at res_bcs (ff) and res_wcs (ss); termination_check decides."""
    m = Measured()
    sch_nl = ctx.schematic(cell.name)
    sch = {c: _term_ohms(ctx, cell, sch_nl, c, "sch") for c in sorted(set(ctx.corners) | {"ff", "ss"})}
    for corner in ctx.corners:
        ext = _term_ohms(ctx, cell, ctx.netlist(cell.name), corner, "pex")
        m.rows.append({"corner": corner})
        for q, v in ext.items():
            lo, hi = sch["ff"][q], sch["ss"][q]
            check = termination_check(cell, corner, q, v, sch[corner][q], (lo, hi))
            m.dc.append({"corner": corner, "quantity": q, "value": v, "low": lo, "high": hi, "pass": check.passed})
            m.checks.append(check)
    return m


def table_delay(table_csv: str, cell: str, corner: str) -> float | None:
    """delay_ps of (cell, corner) in the text of a reports/cml.csv; None when the cell has none."""
    for r in csv.DictReader(table_csv.splitlines()):
        if r["cell"] == cell and r["corner"] == corner:
            return float(r["delay_ps"]) if r["delay_ps"] else None
    raise SilinkError(f"no row for {cell} at {corner} in the table")


def resim_verdict(table: float | None, got: float | None, corner: str = "tt") -> Check:
    """A table delay against its re-simulated value (gates.CML_RESIM: within 10 % of the table)."""
    g = gates.CML_RESIM
    return g.check(f"delay re-simulated {corner}", f"table {table} ps, re-simulated "
                   f"{got if got is None else round(got, 2)} ps (within {g.tol:.0%})", got, table)


def resim_check(table_csv: str, ctx: Context, cell, corner: str = "tt") -> Check:
    """The table's delay of `cell` against a fresh simulation off its measuring point
    (cell.resim_delay_ps): resim_verdict."""
    return resim_verdict(table_delay(table_csv, cell.name, corner), cell.resim_delay_ps(ctx, corner), corner)
