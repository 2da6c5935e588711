"""The decks of the tall library's independent bench (crosscheck.tall_figures), written here from
the README's definitions ("Tall library"), each result a `.meas`. Choices left open there: a
corner's models from its library name (typ -> tt, slow -> ss), supply and temperature from the
Liberty file of that corner; a flip-flop's (maybe metastable) DC state set by a clock pulse (WARM)
first; capacitance counted over the ramp and the CAP_HOLD_NS after it; internal energy over [ramp
start, next event], less the static power, less C_load VDD^2 per rising output, shared among the
outputs that switch (tall_arb's Q and QB), data moved DATA_AFTER after the clock falls, an arc
clocked where its output reads the flip-flop's state and its related pin is the clock (`clocked`),
every arc of a cell and corner an instance of one deck (`dynamic`); a
flip-flop's leakage per input state x captured 0/1 (the clock's edge last: a clock high captures the
state's data), from one 16 us run read at 2, 4, 8 and 16 us: the first settled with the state still
held counts; none: Unsettled.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from silink.crosscheck import liberty_text as lt
from silink.crosscheck import spice
from silink.crosscheck.inputs import Inputs
from silink.crosscheck.liberty_decks import evaluate, variables
from silink.errors import SilinkError
from silink.kit import corners

RAMP = 1 / 0.6                 # full swing per unit of 20-80 % transition
CHECK, CSV = (0.05, 0.02), (0.1, 0.01)     # (ns, pF): the Liberty tables off their grid; tall.csv's point
OTHER_PF, CAP_SLEW, CAP_HOLD_NS = 0.01, 0.1, 1.5
STATIC = (0.3, 0.02)           # static power: mean over [t - 0.3, t - 0.02] ns before a window's ends
WARM, T0, WIN = (0.2, 1.2), 3.0, 3.0       # clock pulse; first event; combinational windows (ns)
HIGH, LOW, DATA_AFTER, CLK_FALL_WIN = 2.5, 3.0, 1.5, 1.4   # clocked instances (ns)
DYN_MAXSTEP = 0.01
LEAK_RUN_NS, LEAK_DOUBLINGS, SETTLE_REL, SETTLE_ABS_NW = 2000.0, 3, 0.01, 0.001
LEAK_DATA_T = 7.0             # inputs moved to the state (ns)
DCO_VBN, DCO_EN_NS, DCO_SKIP_NS, DCO_RUN_NS, DCO_LOAD_PF, DCO_MAXSTEP = 0.7, 1.0, 5.0, 30.0, 0.01, 0.05
TDC_EDGE_NS, TDC_T1, TDC_MAXSTEP = 0.05, 0.5, 0.005


class Unsettled(SilinkError):
    """A flip-flop state whose supply power does not settle within the longest run."""


class Pvt(NamedTuple):
    models: str; vdd: float; temp: float      # noqa: E702  (model corner, V, C)


@dataclass
class Cell:
    name: str
    netlist: Path
    ports: list
    inputs: list
    outputs: list
    functions: dict            # output -> Liberty function
    ff: tuple | None           # (clocked_on, next_state)
    supplies: dict             # pg pin -> volts (0: ground)


def cell_of(inp: Inputs, text: str, g: lt.Group, nom: float) -> Cell:
    vmap = {n: float(v) for n, v in re.findall(r"voltage_map\s*\(\s*(\w+)\s*,\s*([-+\d.eE]+)\s*\)", text)}
    sup = {pg.args[0]: 0.0 if "ground" in pg.attrs.get("pg_type", "") else
           vmap.get(pg.attrs.get("voltage_name", pg.args[0]), nom) for pg in g.all("pg_pin")}
    pins = {p.args[0]: p for p in g.all("pin")}
    ins = [n for n, p in pins.items() if p.attrs.get("direction") == "input"]
    outs = [n for n, p in pins.items() if p.attrs.get("direction") == "output"]
    net = inp.netlist(g.args[0])
    ports = spice.subckt_ports(net, g.args[0])
    if not ports or set(ports) - set(ins + outs) - set(sup):
        raise SilinkError(f"tall_figures: {g.args[0]}: ports {ports} of {net} are not the Liberty's pins")
    ff = g.find("ff")
    return Cell(g.args[0], net, ports, ins, outs, {o: pins[o].attrs.get("function", "") for o in outs},
                (ff.attrs["clocked_on"], ff.attrs["next_state"]) if ff else None, sup)


def library_corner(lib: lt.Group) -> tuple:
    """(corner key typ | slow, Pvt) of a Liberty library."""
    key = next((c.key for c in corners.CORNERS.values() if c.library == lib.args[0] or f"_{c.key}_" in lib.args[0]),
               None)
    if key is None:
        raise SilinkError(f"tall_figures: library {lib.args[0]} names no corner")
    return key, Pvt(corners.corner_of(key).models, float(lib.attrs["nom_voltage"]),
                    float(lib.attrs["nom_temperature"]))


def _states(pins: list) -> list:
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def _capture_inputs(c: Cell, q: int) -> dict | None:
    """Non-clock inputs that make next_state == q whatever the state (None: a divider)."""
    return next((st for st in _states([p for p in c.inputs if p != c.ff[0]])
                 if all(evaluate(c.ff[1], {**st, "IQ": s, "IQN": 1 - s}) == q for s in (0, 1))), None)


class Deck:
    """Instances of cells, each on its own supply and input sources, and `.meas` lines."""

    def __init__(self, pvt: Pvt):
        self.pvt, self.nets, self.lines, self.meas, self.n = pvt, {}, [], [], 0

    def add(self, c: Cell, inputs: dict, loads: dict, supplies: dict | None = None) -> int:
        """inputs: pin -> (v0, [(ramp start ns, level, slew ns)]) (absent: low); loads: output -> pF."""
        k, conns, self.n = self.n, {}, self.n + 1
        self.nets[c.name] = c.netlist
        for p, v in {**c.supplies, **(supplies or {})}.items():
            conns[p] = f"{p.lower()}_{k}" if v else "0"
            if v:
                self.lines.append(f"V{p.lower()}_{k} {p.lower()}_{k} 0 {v:g}")
        for p in c.inputs:
            v0, edges = inputs.get(p, (0, []))
            pts, cur = [(0.0, v0)], v0
            for t, lvl, slew in edges:
                if lvl != cur:
                    pts, cur = pts + [(t, cur), (t + slew * RAMP, lvl)], lvl
            conns[p] = f"{p.lower()}_{k}"
            self.lines.append(f"Vi{p.lower()}_{k} {p.lower()}_{k} 0 PWL(" + " ".join(
                f"{t:.6g}n {lv * self.pvt.vdd:.6g}" for t, lv in pts) + ")")
        for p in c.outputs:
            conns[p] = f"{p.lower()}_{k}"
            self.lines.append(f"C{p.lower()}_{k} {p.lower()}_{k} 0 {loads.get(p, OTHER_PF):g}p")
        self.lines.append(f"X{k} " + " ".join(conns[p] for p in c.ports) + f" {c.name}")
        return k

    def m(self, kind: str, name: str, body: str) -> str:
        self.meas.append(f".meas {kind} {name.lower()} {body}")
        return name.lower()

    def run(self, inp: Inputs, what: str, tend: float, maxstep: float = 0.0) -> dict:
        """A transient to tend ns (gear: the trapezoidal rule rings in a static supply current), or
        with no maxstep an operating point (a one-point .dc)."""
        an = (f".option method=gear\n", f".tran {maxstep / 2:.4g}n {tend:.6g}n 0 {maxstep:.4g}n") if maxstep else \
            ("", "Vsweep sweep 0 0\n.dc Vsweep 0 0 1")
        deck = (spice.header(self.pvt.models, self.pvt.temp) + an[0] + "".join(f".include {p}\n" for p in
                self.nets.values()) + "\n".join(self.lines) + f"\n{an[1]}\n" + "\n".join(self.meas) + "\n")
        tag = f"{what}_{self.pvt.models}_{self.pvt.vdd:g}V_{self.pvt.temp:g}C".replace(".", "p")
        return spice.run(deck, inp.workdir / tag, tag)


def _window(d: Deck, c: Cell, k: int, name: str, rel: str, rel_rises: bool, out: str | None, a: float,
            e: float, loads: dict, share: bool):
    """.meas of one event window [a, e] ns of instance k; returns a reader -> (delay ps | None, fJ, out rose)."""
    h, parts = d.pvt.vdd / 2, []
    for p, v in c.supplies.items():
        if v:
            s = f"i(v{p.lower()}_{k})"
            parts.append((v, d.m("tran", f"{name}_{p}_q", f"INTEG {s} FROM={a:.6g}n TO={e:.6g}n"), *[
                d.m("tran", f"{name}_{p}_s{j}", f"AVG {s} FROM={t - STATIC[0]:.6g}n TO={t - STATIC[1]:.6g}n")
                for j, t in enumerate((a, e))]))
    lv = {o: [d.m("tran", f"{name}_{o}_{j}", f"FIND v({o.lower()}_{k}) AT={t - 0.01:.6g}n")
              for j, t in enumerate((a, e))] for o in c.outputs}
    dl = out and d.m("tran", f"{name}_d", f"TRIG v({rel.lower()}_{k}) VAL={h:g} TD={a:.6g}n "
                     f"{'RISE' if rel_rises else 'FALL'}=1 TARG v({out.lower()}_{k}) VAL={h:g} TD={a:.6g}n CROSS=1")

    def read(r):
        energy = sum(-v * (r[q] - 0.5 * (r[s0] + r[s1]) * (e - a) * 1e-9) for v, q, s0, s1 in parts)
        moved, up = 0, None
        for o, (x, y) in lv.items():
            if max(min(r[z], d.pvt.vdd - r[z]) for z in (x, y)) > 0.1 * d.pvt.vdd:
                raise SilinkError(f"tall_figures: {c.name} {o} not at a rail around window {name} ({d.pvt.models})")
            if abs(r[y] - r[x]) > h:
                moved += 1
                energy -= (r[y] > r[x]) * loads.get(o, OTHER_PF) * 1e-12 * d.pvt.vdd ** 2
                up = r[y] > r[x] if o == out else up
        if out and up is None:
            raise SilinkError(f"tall_figures: {c.name} {out} does not switch in window {name} ({d.pvt.models})")
        return (r[dl] * 1e12 if out else None), energy / (max(1, moved) if share else 1) * 1e15, up
    return read


def _warm(c: Cell, ins: dict) -> dict:
    """A clock pulse before T0 sets a flip-flop's state where its clock would stay low until then."""
    v0, edges = ins.get(c.ff[0], (0, [])) if c.ff else (1, [])
    if v0 == 0 and all(e[0] >= T0 for e in edges):
        ins = {**ins, c.ff[0]: (0, [(WARM[0], 1, CAP_SLEW), (WARM[1], 0, CAP_SLEW)] + edges)}
    return ins


def _clocked(c: Cell, slew: float) -> tuple:
    """Inputs of a clocked instance: a warm-up edge capturing 0, then edges capturing 1 and 0."""
    clk, rises = c.ff[0], [T0 + i * (HIGH + LOW) for i in range(3)]
    data = [_capture_inputs(c, q) or {} for q in (0, 1, 0)]
    ins = {p: (data[0].get(p, 0), [(rises[i - 1] + HIGH + DATA_AFTER, data[i].get(p, 0), CAP_SLEW) for i in (1, 2)])
           for p in c.inputs if p != clk}
    ins[clk] = (0, [e for r in rises for e in ((r, 1, slew), (r + HIGH, 0, slew))])
    return ins, rises


def clocked(c: Cell, rel: str, out: str) -> bool:
    """Whether rel -> out is a clocked arc: `out` reads the flip-flop's state (IQ, IQN) and `rel` is its
    clock; otherwise combinational (a vernier stage's fast line from its clock pin). A SilinkError where
    rel is no input or out no output of the cell, or out reads the state and rel is not the clock."""
    if rel not in c.inputs or out not in c.outputs:
        raise SilinkError(f"tall_figures: {c.name}: {rel} -> {out} is no arc of its Liberty pins")
    state = bool(variables(c.functions[out]) & {"IQ", "IQN"})
    if state and (c.ff is None or rel != c.ff[0]):
        raise SilinkError(f"tall_figures: {c.name}: {out} reads the state, but {rel} is not the flip-flop's clock")
    return state


def dynamic(inp: Inputs, c: Cell, pvt: Pvt, points: tuple, clock_power: bool) -> dict:
    """{"cap": {pin: (rise fF, fall fF)}, "arc": {(rel, out, slew, load): {"rise"|"fall": (delay ps, fJ)}}
    of each point (rel, out, slew ns, load pF) of `points` (clock-to-Q where the arc is clocked), and
    "clock_fall": fJ | None}: one deck, an instance per input and per point."""
    d, readers, span = Deck(pvt), [], CAP_SLEW * RAMP + CAP_HOLD_NS
    for pin in c.inputs:
        k = d.add(c, _warm(c, {pin: (0, [(T0, 1, CAP_SLEW), (T0 + span, 0, CAP_SLEW)])}), {})
        q = [d.m("tran", f"cap{k}_{j}", f"INTEG i(vi{pin.lower()}_{k}) FROM={t:.6g}n TO={t + span:.6g}n")
             for j, t in enumerate((T0, T0 + span))]
        readers.append(lambda r, pin=pin, q=q: ("cap", pin, (-r[q[0]] / pvt.vdd * 1e15, r[q[1]] / pvt.vdd * 1e15)))
    kc, long = None, clock_power       # an instance clocked at tall.csv's point; a run of clocked length
    for rel, out, slew, load in points:
        if clocked(c, rel, out):
            ins, rises = _clocked(c, slew)
            k, long = d.add(c, ins, {out: load}), True
            kc = k if kc is None and (slew, load) == CSV else kc
            ws = [_window(d, c, k, f"w{k}_{i}", rel, True, out, rises[i], rises[i] + HIGH, {out: load}, True)
                  for i in (1, 2)]
        else:
            st = next((s for s in _states([p for p in c.inputs if p != rel])
                       if len({evaluate(c.functions[out], {**s, rel: x}) for x in (0, 1)}) == 2), None)
            if st is None:
                raise SilinkError(f"tall_figures: {c.name}: no side state sensitizes {rel} -> {out}")
            k = d.add(c, _warm(c, {**{p: (v, []) for p, v in st.items()},
                                   rel: (0, [(T0, 1, slew), (T0 + WIN, 0, slew)])}), {out: load})
            ws = [_window(d, c, k, f"w{k}_{i}", rel, i == 0, out, T0 + i * WIN, T0 + (i + 1) * WIN, {out: load},
                          True) for i in (0, 1)]
        readers.append(lambda r, ws=ws, key=(rel, out, slew, load): ("arc", key, {
            ("rise" if up else "fall"): (dl, en) for dl, en, up in (w(r) for w in ws)}))
    if clock_power:            # the clock falling after capturing 1 and after capturing 0
        ins, rises = _clocked(c, CSV[0])
        kc = kc if kc is not None else d.add(c, ins, {})
        ws = [_window(d, c, kc, f"cf{kc}_{i}", c.ff[0], False, None, rises[i] + HIGH, rises[i] + HIGH + CLK_FALL_WIN,
                      {}, False) for i in (1, 2)]
        readers.append(lambda r, ws=ws: ("clock_fall", None, sum(w(r)[1] for w in ws) / len(ws)))
    tend = T0 + 2 * (HIGH + LOW) + HIGH + DATA_AFTER if long else T0 + 2 * WIN
    r = d.run(inp, f"{c.name}_dyn", tend, DYN_MAXSTEP)
    res = {"cap": {}, "arc": {}, "clock_fall": None}
    for kind, key, val in (f(r) for f in readers):
        if kind == "arc" and set(val) != {"rise", "fall"}:
            raise SilinkError(f"tall_figures: {c.name} {key[1]} did not both rise and fall from {key[0]} at "
                              f"{key[2]:g} ns/{key[3]:g} pF ({pvt.models})")
        res[kind] = val if key is None else {**res[kind], key: val}
    return res


def _static_comb(inp: Inputs, c: Cell, pvt: Pvt) -> list:
    """[(state, None, nW)] of a cell without a state: an operating point per input state."""
    d, reads, sts = Deck(pvt), [], _states(c.inputs)
    for st in sts:
        k = d.add(c, {p: (v, []) for p, v in st.items()}, {})
        reads.append([(v, d.m("dc", f"i{k}_{p}", f"MAX i(v{p.lower()}_{k})")) for p, v in c.supplies.items() if v])
    r = d.run(inp, f"{c.name}_op", 0.0)
    return [(st, None, -sum(v * r[n] for v, n in rd) * 1e9) for st, rd in zip(sts, reads)]


def _flop_run(inp: Inputs, c: Cell, pvt: Pvt) -> list:
    """[(input state, captured, nW | None)] of a flip-flop, settled (module docstring)."""
    clk, full = c.ff[0], CAP_SLEW * RAMP
    qout = next(o for o in c.outputs if c.functions[o] in ("IQ", "IQN"))     # a Liberty ff's state output
    d, items, t_last = Deck(pvt), [], LEAK_DATA_T + 1.0 + full
    for st in _states(c.inputs):
        for q in (0, 1):
            pre, cedges = _capture_inputs(c, q), [(T0, 1, CAP_SLEW)]
            if pre is None:         # a divider: q + 1 rising edges from its DC state, read at the end
                pre, cedges = {}, cedges + ([(T0 + 1.5, 0, CAP_SLEW), (T0 + 3.0, 1, CAP_SLEW)] if q else [])
            cedges.append((cedges[-1][0] + 1.5, 0, CAP_SLEW))
            cedges += [(LEAK_DATA_T + 1.0, 1, CAP_SLEW)] if st[clk] else []     # the clock's edge last
            ins = {p: (pre.get(p, 0), [(LEAK_DATA_T, st[p], CAP_SLEW)]) for p in c.inputs if p != clk}
            items.append((st, q, d.add(c, {**ins, clk: (0, cedges)}, {})))
    runs = [LEAK_RUN_NS * 2 ** i for i in range(LEAK_DOUBLINGS + 1)]
    wins = [(t_last + f * r, t_last + (f + 0.2) * r) for r in runs for f in (0.6, 0.8)]
    ends = [t_last + r for r in runs]
    reads = [([[(v, d.m("tran", f"p{k}_{j}_{p}", f"AVG i(v{p.lower()}_{k}) FROM={a:.6g}n TO={b:.6g}n"))
                for p, v in c.supplies.items() if v] for j, (a, b) in enumerate(wins)],
              [d.m("tran", f"q{k}_{j}", f"FIND v({qout.lower()}_{k}) AT={t - 0.01:.6g}n") for j, t in enumerate(ends)])
             for *_, k in items]
    tag = f"{c.name}_leak"
    r = d.run(inp, tag, ends[-1], runs[0] / 100)
    out = []
    for (st, q, k), (ws, qm) in zip(items, reads):
        held = [int(r[x] > pvt.vdd / 2) ^ (c.functions[qout] == "IQN") for x in qm]
        q = (evaluate(c.ff[1], {**st, "IQ": q, "IQN": 1 - q}) if st[clk] else q) if _capture_inputs(c, q) is not None \
            else held[0]            # captured again at a last edge; a divider: the state it was left in
        p = [-sum(v * r[n] for v, n in w) * 1e9 for w in ws]
        val = next((b for a, b, g in zip(p[::2], p[1::2], held)
                    if g == q and abs(b - a) <= max(SETTLE_REL * abs(b), SETTLE_ABS_NW)), None)
        out.append((st, q, val))
    if {x[1] for x in out} != {0, 1}:
        raise SilinkError(f"tall_figures: {c.name}: the runs did not leave both states ({tag})")
    return out


def leakage(inp: Inputs, c: Cell, pvt: Pvt, whens: tuple) -> tuple:
    """([nW per `when`: mean over its states], cell_leakage_power, [(input state, captured, nW)])."""
    res = _static_comb(inp, c, pvt) if c.ff is None else _flop_run(inp, c, pvt)

    def mean(sel: list) -> float:
        bad = [f"{' '.join(f'{p}={v}' for p, v in st.items())} captured {q}" for st, q, v in sel if v is None]
        if bad or not sel:
            why = f"supply power not settled within {LEAK_RUN_NS * 2 ** LEAK_DOUBLINGS:g} ns (or the state lost) in "
            raise Unsettled(f"{c.name} at {pvt.models}: " + (why + "; ".join(bad) if bad else "no state"))
        return sum(v for *_, v in sel) / len(sel)
    env = [{**st, "IQ": q or 0, "IQN": 1 - (q or 0)} for st, q, _ in res]     # a `when` may name an output (Q)
    env = [{**e, **{o: evaluate(c.functions[o], e) for o in c.outputs if c.functions.get(o)}} for e in env]
    per = [mean([x for x, e in zip(res, env) if evaluate(w, e)]) for w in whens]
    return per, (sum(per) / len(per) if per else mean(res)), res


def settled_leakage_nw(inp: Inputs, cell: str, corner: str = "typ") -> tuple:
    """(cell_leakage_power nW, [(input state, captured | None, nW | None)]) of `cell` at the corner of
    lib/silink_tall_<corner>_*.lib. Raises Unsettled where a state does not settle."""
    path = next(iter(sorted((inp.root / "lib").glob(f"silink_tall_{corner}_*.lib"))), None)
    if path is None:
        raise SilinkError(f"tall_figures: no lib/silink_tall_{corner}_*.lib in {inp.root}")
    lib, pvt = lt.library(path.read_text()), library_corner(lt.library(path.read_text()))[1]
    g = lib.need("cell", cell)
    whens = tuple(x.attrs["when"] for x in g.all("leakage_power") if "when" in x.attrs)
    return leakage(inp, cell_of(inp, path.read_text(), g, pvt.vdd), pvt, whens)[1:]


def dco_mhz(inp: Inputs, c: Cell, pvt: Pvt, code: int, vbn: float) -> float:
    """EN low DCO_EN_NS then high, C<k> the code's bits, VDDQ = VDD, OUT 10 fF: rising VDD/2 crossings
    after DCO_SKIP_NS of a DCO_RUN_NS run (how many: from the first period)."""
    d, h = Deck(pvt), pvt.vdd / 2
    ins = {p: ((code >> int(p[1:])) & 1, []) for p in c.inputs if re.fullmatch(r"C\d+", p)}
    d.add(c, {**ins, "EN": (0, [(DCO_EN_NS, 1, 0.03)])}, {"OUT": DCO_LOAD_PF}, {"VBN": vbn, "VDDQ": pvt.vdd})
    a, b, z = (d.m("tran", f"t{n}", f"WHEN v(out_0)={h:g} RISE={n} TD={DCO_SKIP_NS}n") for n in ("1", "2", "LAST"))
    r = d.run(inp, f"{c.name}_dco{code}_{vbn:g}", DCO_RUN_NS, DCO_MAXSTEP)
    return round((r[z] - r[a]) / (r[b] - r[a])) / (r[z] - r[a]) / 1e6


def tdc_lsb_ps(inp: Inputs, c: Cell, pvt: Pvt) -> float:
    """Middle stage of three in a chain, 50 ps edges, rise and fall averaged; a vernier: its slow line
    (the flip-flop's data) minus its fast line (its clock), the stop edge 0.1 ns after the start."""
    lines = sorted(((c.functions[o], o) for o in c.outputs if c.functions[o] in c.inputs),
                   key=lambda io: c.ff is not None and io[0] != c.ff[1])
    d, h, ms = Deck(pvt), pvt.vdd / 2, {}
    d.nets, d.lines = {c.name: c.netlist}, [f"Vdd vdd 0 {pvt.vdd:g}"]
    for j, (pin, _) in enumerate(lines):
        t = TDC_T1 + 0.1 * j
        d.lines.append(f"Vsrc{j} {pin.lower()}0 0 PWL(0 0 {t:g}n 0 {t + TDC_EDGE_NS:g}n {pvt.vdd:g} "
                       f"{t + 2.5:g}n {pvt.vdd:g} {t + 2.5 + TDC_EDGE_NS:g}n 0)")
        ms[pin] = [d.m("tran", f"d_{pin}_{e}", f"TRIG v({pin.lower()}1) VAL={h:g} {e}=1 "
                       f"TARG v({pin.lower()}2) VAL={h:g} CROSS={n}") for n, e in ((1, "RISE"), (2, "FALL"))]
    for s in range(3):
        conns = {**{p: ("vdd" if v else "0") for p, v in c.supplies.items()}, **{p: "0" for p in c.inputs},
                 **{o: f"nc{s}_{o.lower()}" for o in c.outputs}}
        for pin, o in lines:
            conns[pin], conns[o] = f"{pin.lower()}{s}", f"{pin.lower()}{s + 1}"
        d.lines.append(f"X{s} " + " ".join(conns[p] for p in c.ports) + f" {c.name}")
    r = d.run(inp, f"{c.name}_tdc", TDC_T1 + 5.0, TDC_MAXSTEP)
    dl = [sum(r[x] for x in ms[pin]) / 2 * 1e12 for pin, _ in lines]
    return dl[0] - sum(dl[1:])
