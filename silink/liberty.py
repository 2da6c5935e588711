"""Liberty (NLDM) characterization of CMOS cells with ngspice, and the .lib writer.

Method, stated once (the library header repeats the thresholds):
- Tables are 3 input transitions x 3 output loads (SLEWS_NS x LOADS_PF). A transition is the
  20 %-80 % time; an input ramp is a PWL from rail to rail whose full swing lasts slew / 0.6.
  Delay is measured between the 50 % points, output transition between 20 % and 80 %
  (slew_derate_from_library 1.0).
- Batching: one ngspice deck per (arc, side-input state, input transition) holds one instance of
  the cell per load, each on its own supply sources (so the supply current is per instance), and
  drives the related input rising and then falling, so one deck gives both output edges.
  Decks run in parallel threads. An output that is not measured is loaded with LOAD_MID_PF.
- Combinational side inputs come from the function (the first state that sensitizes the arc with
  the stated sense; for a non_unate arc one state of each sense, the table being the worst of
  them), unless `CharSpec.side_inputs` gives them.
- Sequential cells: three clock cycles drive the output 1, 0, 1 (where the inputs can force it;
  a divider just toggles); the first cycle is a warm-up, the clock-to-Q rise and fall are read
  on the later rising clock edges.
- internal_power (energy, pJ with 1 pF and 1 V units) = integral of the power drawn from every
  supply source over the transition window, minus the static power over that window (mean of
  the static power over STATIC_WINDOW_NS before its start and before its end), minus
  C_load * VDD^2 for every output that rises in the window (the energy the load takes from the
  supply, counted by the tool as switching power). When several outputs switch in one window
  the remainder is shared equally between them. An output fall may show a small negative
  energy: the input's coupling through the gate-drain capacitance lifts the output above VDD
  and returns charge to the supply (the matching extra charge appears on the rise).
  The clock pin carries the energy of the clock's fall (no output change) as fall_power.
- Input pin capacitance = charge the input source delivers during a rail-to-rail ramp
  (LOAD_MID_PF on the outputs, SLEW_MID_NS) / VDD; rise and fall separately, capacitance = mean.
- Leakage: static supply power at the end of a long transient for every input state (for
  flip-flops every input state after capturing 0 and after capturing 1); cell_leakage_power
  is the plain average over them.
- setup_rising / hold_rising: scalar values (clock and data transitions SLEW_MID_NS, output
  load LOAD_MID_PF), found by a parallel bisection: each of CONSTRAINT_ROUNDS rounds is one deck
  of CONSTRAINT_POINTS instances with data edges spread over the current bracket; the pass
  criterion is that the output settles to the right value (within CORRECT_TOL of the rail)
  after the clock edge, and the answer is the smallest time above which every trial passed.
  Setup is data 50 % before clock 50 %, hold is data 50 % after clock 50 %; rise_constraint is
  the data rising, fall_constraint the data falling. Setup + hold may sum below zero by a few
  ps: both are read at the data's 50 % point, the latch switches at its own threshold.
- Time step: at most a tenth of the input transition within [2 ps, 10 ps] (_maxstep); leakage
  decks use gear integration (the trapezoidal rule rings in a static circuit's supply current).
"""
from __future__ import annotations

import itertools
import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import gates, sim
from .pdk import SilinkError

SLEWS_NS = (0.02, 0.1, 0.4)        # input transition, 20-80 %
LOADS_PF = (0.002, 0.01, 0.04)     # output load
SLEW_MID_NS = SLEWS_NS[1]
LOAD_MID_PF = LOADS_PF[1]
SLEW_LO, SLEW_HI, DELAY_TH = 0.2, 0.8, 0.5
RAMP_FULL = 1.0 / (SLEW_HI - SLEW_LO)     # full-swing time of a ramp per unit of 20-80 % transition
SETTLE_NS = 1.5                     # wait after an edge (doubled while an output has not settled)
DATA_LEAD_NS = 0.5                  # data settles this long before a clock edge of a clock-to-Q deck
CON_MAXSTEP_NS = 0.02               # time step of the pass/fail constraint decks
SETTLE_RETRIES = 3
CONSTRAINT_POINTS = 10              # instances per bisection round (bracket 1.8 ns / 9^3 = 2.5 ps; a trial
                                    # within about one CON_MAXSTEP_NS of the boundary may pass in one deck
                                    # and fail in another: the conservative answer is kept, see _constraint)
CONSTRAINT_ROUNDS = 3
CONSTRAINT_RANGE_NS = (-0.6, 1.2)   # search interval of setup and hold times
CORRECT_TOL = 0.2                   # an output is right within this fraction of VDD of its rail


@dataclass(frozen=True)
class Corner:
    key: str          # short name used in library names
    models: str       # sim.CORNERS key
    vdd: float
    temp: float

    @property
    def library(self) -> str:
        return library_name(self)

    @property
    def opcond(self) -> str:
        return f"{self.key}_{_volt(self.vdd)}V_{self.temp:g}C"


def _volt(v: float) -> str:
    return f"{v:.2f}".replace(".", "p")


CORNERS = {"typical": Corner("typ", "tt", 1.2, 25.0), "slow": Corner("slow", "ss", 1.08, 125.0)}
CORNERS["typ"] = CORNERS["typical"]


def corner_of(corner: str | Corner) -> Corner:
    if isinstance(corner, Corner):
        return corner
    if corner not in CORNERS:
        raise SilinkError(f"unknown Liberty corner '{corner}' (known: {', '.join(CORNERS)})")
    return CORNERS[corner]


def library_name(corner: str | Corner, family: str = "silink_tall") -> str:
    c = corner_of(corner)
    return f"{family}_{c.opcond}"


@dataclass(frozen=True)
class Timing:  # one arc
    related: str          # related pin (input or clock)
    pin: str              # output pin
    sense: str            # "positive_unate" | "negative_unate" | "non_unate"
    kind: str = "combinational"   # or "rising_edge" (clock-to-Q)


@dataclass(frozen=True)
class CharSpec:
    cell: str
    inputs: list
    outputs: list
    functions: dict                   # output -> Liberty function; for flops "IQ" / "IQN"
    arcs: list
    ff: dict | None = None            # {"clocked_on": "CLK", "next_state": "D"}
    constraints: tuple = ()           # (data pin, clock pin) for setup/hold
    area: float = 0.0
    # {(related, pin): {input: 0|1}} or {related: {...}}; for flops {"*": {...}} holds static inputs
    side_inputs: dict = field(default_factory=dict)
    power_pins: tuple = ("VDD", "VSS")
    bias: dict = field(default_factory=dict)   # further supply-like pins -> volts

    @property
    def clock(self) -> str | None:
        return self.ff["clocked_on"] if self.ff else None


# ---------------------------------------------------------------- Liberty boolean functions

_TOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


def _tokens(text: str) -> list:
    out = []
    pos = 0
    text = text.strip()
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m or m.end() == pos:
            break
        pos = m.end()
        if m.group(1):
            out.append(("id", m.group(1)))
        elif m.group(2):
            out.append(("const", int(m.group(2))))
        elif m.group(3).strip():
            out.append(("op", m.group(3)))
    return out


def parse_function(text: str):
    """A Liberty function string -> callable(dict name -> 0/1) -> 0/1.

    Operators: ! and postfix ' (not), ^ (xor), & * and juxtaposition (and), | + (or), in that
    order of precedence; parentheses; constants 0 and 1."""
    toks = _tokens(text)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else (None, None)

    def take():
        t = peek()
        pos[0] += 1
        return t

    def primary():
        kind, v = take()
        if kind == "op" and v == "!":
            f = primary()
            node = lambda e, f=f: 1 - f(e)
        elif kind == "op" and v == "(":
            node = orexpr()
            if take() != ("op", ")"):
                raise SilinkError(f"function '{text}': missing )")
        elif kind == "id":
            node = lambda e, v=v: _var(e, v, text)
        elif kind == "const":
            node = lambda e, v=v: v
        else:
            raise SilinkError(f"function '{text}': unexpected {v!r}")
        while peek() == ("op", "'"):
            take()
            node = lambda e, f=node: 1 - f(e)
        return node

    def xorexpr():
        node = primary()
        while peek() == ("op", "^"):
            take()
            r = primary()
            node = lambda e, a=node, b=r: a(e) ^ b(e)
        return node

    def andexpr():
        node = xorexpr()
        while True:
            k, v = peek()
            if k == "op" and v in "&*":
                take()
            elif not (k in ("id", "const") or (k == "op" and v in "!(")):
                return node
            r = xorexpr()
            node = lambda e, a=node, b=r: a(e) & b(e)

    def orexpr():
        node = andexpr()
        while peek()[0] == "op" and peek()[1] in "|+":
            take()
            r = andexpr()
            node = lambda e, a=node, b=r: a(e) | b(e)
        return node

    node = orexpr()
    if pos[0] != len(toks):
        raise SilinkError(f"function '{text}': cannot read from token {pos[0]}")
    return node


def _var(env: dict, name: str, text: str) -> int:
    if name not in env:
        raise SilinkError(f"function '{text}': no value for '{name}'")
    return int(env[name])


def function_vars(text: str) -> set:
    return {v for k, v in _tokens(text) if k == "id"}


def evaluate(text: str, env: dict) -> int:
    return parse_function(text)(env)


# ---------------------------------------------------------------- netlist and decks

def prepare_netlist(netlist: Path, subckt: str, workdir: Path) -> Path:
    """A copy of the netlist that ngspice reads: device-letter MOS lines (`M... sg13_lv_nmos`, as
    a CDL or a Magic ext2spice run without the kit's subcircuit devices writes them) become X
    instances of the kit's model subcircuits; X lines (Magic's usual output) stay."""
    text = Path(netlist).read_text()
    sim.subckt_ports(Path(netlist), subckt)       # the cell must be there
    out = []
    for line in text.splitlines():
        toks = line.split()
        if toks and toks[0][0] in "Mm" and len(toks) > 5 and toks[5] in ("sg13_lv_nmos", "sg13_lv_pmos",
                                                                          "sg13_hv_nmos", "sg13_hv_pmos"):
            line = "X" + line
        out.append(line)
    workdir.mkdir(parents=True, exist_ok=True)
    dst = workdir / f"{subckt}_char.spice"
    dst.write_text("\n".join(out) + "\n")
    return dst


def _node(pin: str, k) -> str:
    return f"n_{pin.lower()}_{k}"


def _pwl(v0: float, edges: list, vdd: float) -> str:
    """PWL text: start at v0 (0/1 as a logic value), then each (t50_ns, value, slew_ns) ramps there."""
    pts = [(0.0, v0 * vdd)]
    cur = v0
    for t50, val, slew in edges:
        if val == cur:
            continue
        full = slew * RAMP_FULL
        t0 = t50 - full / 2
        if t0 <= pts[-1][0]:
            raise SilinkError(f"PWL edges overlap at {t50} ns")
        pts += [(t0, cur * vdd), (t0 + full, val * vdd)]
        cur = val
    return "PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in pts) + ")"


class _Bench:
    """One deck: instances of the cell, each on its own input and supply sources."""

    def __init__(self, spec: CharSpec, net: Path, subckt: str, corner: Corner):
        self.spec, self.net, self.subckt, self.c = spec, net, subckt, corner
        ports = sim.subckt_ports(net, subckt)
        known = set(spec.inputs) | set(spec.outputs) | set(spec.power_pins) | set(spec.bias)
        extra = [p for p in ports if p not in known]
        if extra:
            raise SilinkError(f"{subckt}: ports {extra} are neither pins, supplies nor biased")
        self.lines: list[str] = []
        self.signals: list[str] = []
        self.n = 0

    def supply_volts(self) -> dict:
        v = {p: (0.0 if _is_ground(p) else self.c.vdd) for p in self.spec.power_pins}
        v.update(self.spec.bias)
        return v

    def add(self, inputs: dict, loads: dict, probe_inputs=()) -> int:
        """inputs: pin -> (v0, edges); loads: output -> pF. Returns the instance index."""
        k = self.n
        self.n += 1
        conns = {}
        for p, (v0, edges) in inputs.items():
            conns[p] = _node(p, k)
            self.lines.append(f"Vin_{p.lower()}_{k} {_node(p, k)} 0 {_pwl(v0, edges, self.c.vdd)}")
            if p in probe_inputs:
                self.signals.append(f"i(vin_{p.lower()}_{k})")
        for p, volts in self.supply_volts().items():
            if volts == 0.0:
                conns[p] = "0"
            else:
                conns[p] = _node(p, k)
                self.lines.append(f"Vs_{p.lower()}_{k} {_node(p, k)} 0 {volts:g}")
                self.signals.append(f"i(vs_{p.lower()}_{k})")
        for o in self.spec.outputs:
            conns[o] = _node(o, k)
            self.lines.append(f"Cl_{o.lower()}_{k} {_node(o, k)} 0 {loads.get(o, LOAD_MID_PF):g}p")
            self.signals.append(f"v({_node(o, k)})")
        self.lines.append(sim.instance(f"c{k}", self.net, self.subckt, conns))
        return k

    def run(self, workdir: Path, tag: str, tstop_ns: float, maxstep_ns: float, options: str = "") -> dict:
        deck = (sim.header(self.c.models, self.c.temp) + (f".option {options}\n" if options else "")
                + f".include {self.net}\n" + "\n".join(self.lines)
                + f"\n.tran {maxstep_ns / 4:.4g}n {tstop_ns:.6g}n 0 {maxstep_ns:.4g}n\n")
        # one folder per deck: sim.run copies .spiceinit beside it, parallel decks must not share one
        o = sim.run(deck, workdir / tag, tag, self.signals)
        o = {k.lower(): v for k, v in o.items()}
        t = o["time"] * 1e9
        return {"t": t, **o}

    def power(self, o: dict, k: int) -> np.ndarray:
        """Power drawn from the supplies of instance k, W."""
        p = np.zeros_like(o["t"])
        for pin, volts in self.supply_volts().items():
            if volts != 0.0:
                p = p - volts * o[f"i(vs_{pin.lower()}_{k})"]
        return p


def _is_ground(pin: str) -> bool:
    return pin.upper().startswith(("VSS", "GND"))


def _at(t: np.ndarray, y: np.ndarray, when: float) -> float:
    return float(np.interp(when, t, y))


def _integral(t_ns: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    """Integral of y over t in [a, b] ns, result in y * s."""
    grid = np.concatenate(([a], t_ns[(t_ns > a) & (t_ns < b)], [b]))
    return float(_trapezoid(np.interp(grid, t_ns, y), grid)) * 1e-9


_trapezoid = getattr(np, "trapezoid", None) or np.trapz      # numpy 2 renamed it


def _cross(t: np.ndarray, v: np.ndarray, level: float, a: float, b: float, rising: bool) -> float:
    """Last crossing of `level` in direction `rising` within [a, b] ns (nan if none)."""
    m = (t >= a) & (t <= b)
    tt, vv = t[m], v[m] - level
    s = np.sign(vv)
    idx = np.where((s[:-1] <= 0) & (s[1:] > 0) if rising else (s[:-1] >= 0) & (s[1:] < 0))[0]
    if not len(idx):
        return math.nan
    i = idx[-1]
    return float(tt[i] - vv[i] * (tt[i + 1] - tt[i]) / (vv[i + 1] - vv[i]))


def _edge(t, v, vdd, a, b, rising, t_in50):
    """Delay (from t_in50) and 20-80 transition of an output edge in [a, b]."""
    t50 = _cross(t, v, DELAY_TH * vdd, a, b, rising)
    tl = _cross(t, v, SLEW_LO * vdd, a, b, rising)
    th = _cross(t, v, SLEW_HI * vdd, a, b, rising)
    return t50 - t_in50, abs(th - tl)


STATIC_WINDOW_NS = 0.25     # static power is the mean over this long before a window's ends


def _static_power(t: np.ndarray, p: np.ndarray, end: float) -> float:
    """Mean power over [end - STATIC_WINDOW_NS, end - 0.01 ns]: quiet before an edge. A sample at
    the edge itself is no good: a ramp's start is a breakpoint where the current steps."""
    a, b = end - STATIC_WINDOW_NS, end - 0.01
    return _integral(t, p, a, b) / ((b - a) * 1e-9)


def _dynamic_energy(t: np.ndarray, p: np.ndarray, a: float, e: float) -> float:
    """Supply energy over [a, e] ns minus the static power (mean of before and after) over it, J."""
    static = 0.5 * (_static_power(t, p, a) + _static_power(t, p, e))
    return _integral(t, p, a, e) - static * (e - a) * 1e-9


def _internal_energy(b: "_Bench", o: dict, k: int, a: float, e: float, loads: dict) -> float:
    """Internal energy of instance k over the window [a, e] ns, J: the dynamic supply energy minus
    C_load * VDD^2 for every output that rises in the window, shared equally between the
    outputs that switch in it (an output not in `loads` carries LOAD_MID_PF)."""
    t, vdd = o["t"], b.c.vdd
    energy = _dynamic_energy(t, b.power(o, k), a, e)
    switching = 0
    for q in b.spec.outputs:
        v = o[f"v({_node(q, k)})"]
        dv = _at(t, v, e) - _at(t, v, a)
        if abs(dv) > 0.5 * vdd:
            switching += 1
            if dv > 0:
                energy -= loads.get(q, LOAD_MID_PF) * 1e-12 * vdd ** 2
    return energy / max(1, switching)


def _settled(v_end: float, value: int, vdd: float) -> bool:
    return abs(v_end - value * vdd) < 0.05 * vdd


# ---------------------------------------------------------------- combinational arcs

def _side_states(spec: CharSpec, arc: Timing) -> list:
    """Static values of the other inputs for an arc, with the sense they give."""
    given = spec.side_inputs.get((arc.related, arc.pin), spec.side_inputs.get(arc.related))
    others = [p for p in spec.inputs if p != arc.related]
    f = spec.functions[arc.pin]
    cands = [dict(given)] if given is not None else \
        [dict(zip(others, bits)) for bits in itertools.product((0, 1), repeat=len(others))]
    found = {}
    for st in cands:
        lo = evaluate(f, {**st, arc.related: 0})
        hi = evaluate(f, {**st, arc.related: 1})
        if lo == hi:
            continue
        sense = "positive_unate" if hi else "negative_unate"
        found.setdefault(sense, st)
    if arc.sense == "non_unate":
        states = list(found.items())
    else:
        states = [(arc.sense, found[arc.sense])] if arc.sense in found else []
    if not states:
        raise SilinkError(f"{spec.cell}: no input state makes {arc.related} -> {arc.pin} {arc.sense} "
                          f"under '{f}'")
    return states


def _comb_deck(spec, net, subckt, c: Corner, arc: Timing, state: dict, slew: float, loads: tuple,
               workdir: Path, tag: str) -> list:
    """Related input rises then falls; one instance per load. Returns per load a dict of
    {"rise"/"fall": (delay, transition, energy_pJ)} keyed by the output edge."""
    f = spec.functions[arc.pin]
    full = slew * RAMP_FULL
    settle = SETTLE_NS
    for attempt in range(SETTLE_RETRIES + 1):
        t1 = 0.5 + full / 2                     # 50 % of the rising input
        seg = full + settle
        t2 = t1 + seg                           # 50 % of the falling input
        tend = t2 + seg
        b = _Bench(spec, net, subckt, c)
        ks = []
        for load in loads:
            ins = {p: (state[p], []) for p in spec.inputs if p != arc.related}
            ins[arc.related] = (0, [(t1, 1, slew), (t2, 0, slew)])
            ks.append(b.add(ins, {arc.pin: load}))
        o = b.run(workdir, tag, tend, _maxstep(slew))
        t = o["t"]
        vals = [evaluate(f, {**state, arc.related: x}) for x in (0, 1, 0)]
        windows = [(t1 - full / 2, t2 - full / 2, t1), (t2 - full / 2, tend, t2)]
        ok = True
        res = []
        for load, k in zip(loads, ks):
            v = o[f"v({_node(arc.pin, k)})"]
            if not _settled(_at(t, v, t1 - full / 2), vals[0], c.vdd):
                raise SilinkError(f"{spec.cell}: {arc.pin} starts wrong for {arc.related}=0 {state} ({tag})")
            r = {}
            for i, (a, e, tin) in enumerate(windows):
                if not _settled(v[t <= e][-1], vals[i + 1], c.vdd):
                    ok = False
                    break
                rising = vals[i + 1] > vals[i]
                d, tr = _edge(t, v, c.vdd, a, e, rising, tin)
                energy = _internal_energy(b, o, k, a, e, {arc.pin: load})
                r["rise" if rising else "fall"] = (d, tr, energy * 1e12)
            res.append(r)
        if ok:
            return res
        settle *= 2
    raise SilinkError(f"{spec.cell}: {arc.pin} does not settle within {settle / 2:g} ns ({tag})")


def _maxstep(slew: float) -> float:
    """Largest time step, ns: a tenth of the input transition within [2 ps, 10 ps] (a fast edge's
    output is read from the samples, and 5 ps steps put 2-3 % on a 15 ps transition)."""
    return min(0.01, max(0.002, slew / 10))


# ---------------------------------------------------------------- sequential cells

def _ff_assign(spec: CharSpec, iq: int | None, want: int, fixed: dict) -> dict:
    """Non-clock inputs that make next_state == want (for both IQ values when iq is None)."""
    nxt = spec.ff["next_state"]
    free = [p for p in spec.inputs if p != spec.clock and p not in fixed]
    best = None
    for bits in itertools.product((0, 1), repeat=len(free)):
        st = {**fixed, **dict(zip(free, bits))}
        outs = {evaluate(nxt, {**st, "IQ": q, "IQN": 1 - q}) for q in ((0, 1) if iq is None else (iq,))}
        if outs == {want}:
            return st
        best = best or st
    return best if best is not None else dict(fixed)


def _state_out(spec: CharSpec) -> str:
    """An output whose function reads the state IQ."""
    for o in spec.outputs:
        if function_vars(spec.functions[o]) & {"IQ", "IQN"}:
            return o
    raise SilinkError(f"{spec.cell}: no output function reads IQ")


def _seq_deck(spec, net, subckt, c: Corner, arc: Timing, slew: float, loads: tuple, workdir: Path, tag: str):
    clk = spec.clock
    fixed = dict(spec.side_inputs.get("*", {}))
    full_c = slew * RAMP_FULL
    full_d = SLEW_MID_NS * RAMP_FULL
    settle = SETTLE_NS
    for attempt in range(SETTLE_RETRIES + 1):
        # cycle: data edge, data ramp + DATA_LEAD_NS, clock rise, settle, clock fall, settle / 2
        period = full_d + DATA_LEAD_NS + full_c + settle + full_c + settle / 2
        cyc = []
        data = {p: [] for p in spec.inputs if p != clk}
        iq = None
        first = None
        clk_edges = []
        for n, want in enumerate((1, 0, 1)):
            t0 = 0.5 + n * period
            st = _ff_assign(spec, iq, want, fixed)
            if first is None:
                first = st
            for p in data:
                data[p].append((t0 + full_d / 2, st.get(p, 0), SLEW_MID_NS))
            tr = t0 + full_d + DATA_LEAD_NS + full_c / 2
            tf = tr + full_c / 2 + settle + full_c / 2
            clk_edges += [(tr, 1, slew), (tf, 0, slew)]
            cyc.append((tr, tf, t0 + period))
            iq = want
        tend = 0.5 + 3 * period
        b = _Bench(spec, net, subckt, c)
        ks = []
        for load in loads:
            ins = {p: (first.get(p, 0), data[p]) for p in data}
            ins[clk] = (0, clk_edges)
            ks.append(b.add(ins, {arc.pin: load}))
        o = b.run(workdir, tag, tend, _maxstep(slew))
        t = o["t"]
        ok = True
        res = []
        for load, k in zip(loads, ks):
            v = o[f"v({_node(arc.pin, k)})"]
            p = b.power(o, k)
            r = {}
            for n, (tr, tf, tnext) in enumerate(cyc):
                a, e = tr - full_c / 2, tf - full_c / 2
                lv_a, lv_e = _at(t, v, a), _at(t, v, e)
                if not (_settled(lv_e, 0, c.vdd) or _settled(lv_e, 1, c.vdd)):
                    ok = False
                    break
                if n == 0 or abs(lv_e - lv_a) < 0.5 * c.vdd:
                    continue
                rising = lv_e > lv_a
                d, trn = _edge(t, v, c.vdd, a, e, rising, tr)
                energy = _internal_energy(b, o, k, a, e, {arc.pin: load})
                # clock falling: energy with no output change
                a2, e2 = tf - full_c / 2, tnext
                e_fall = _dynamic_energy(t, p, a2, e2)
                r.setdefault("rise" if rising else "fall", (d, trn, energy * 1e12))
                r.setdefault("clk_fall_energy", []).append(e_fall * 1e12)
            if not ok:
                break
            if "rise" not in r or "fall" not in r:
                raise SilinkError(f"{spec.cell}: {arc.pin} did not both rise and fall on {clk} edges ({tag})")
            res.append(r)
        if ok:
            return res
        settle *= 2
    raise SilinkError(f"{spec.cell}: {arc.pin} does not settle within {settle / 2:g} ns ({tag})")


def _constraint_round(spec, net, subckt, c: Corner, data_pin: str, kind: str, rising: bool,
                      xs: list, workdir: Path, tag: str) -> list:
    """One deck, one instance per trial time x (setup or hold, ns). Returns pass flags."""
    clk = spec.clock
    out = _state_out(spec)
    nxt = spec.ff["next_state"]
    fixed = dict(spec.side_inputs.get("*", {}))
    free = [p for p in spec.inputs if p not in (clk, data_pin) and p not in fixed]
    others = None
    for bits in itertools.product((0, 1), repeat=len(free)):
        st = {**fixed, **dict(zip(free, bits))}
        nx = [[evaluate(nxt, {**st, data_pin: d, "IQ": q, "IQN": 1 - q}) for q in (0, 1)] for d in (0, 1)]
        if nx[0][0] == nx[0][1] and nx[1][0] == nx[1][1] and nx[0][0] != nx[1][0]:
            others = st
            break
    if others is None:
        raise SilinkError(f"{spec.cell}: no input state lets {data_pin} set the state")
    new = 1 if rising else 0
    # setup: data moves to `new` x before the edge, which captures it; hold: data holds the old value
    # through the edge and moves to `new` x after it, the edge captures the old value
    captured = evaluate(nxt, {**others, data_pin: new if kind == "setup" else 1 - new, "IQ": 0, "IQN": 1})
    prior = 1 - captured
    full_c = full_d = SLEW_MID_NS * RAMP_FULL
    # edge 1 captures `prior`; edge 2 (at tr2) is the one tested. tr2 is placed for the whole search
    # interval, the same in every round: what the circuit went through before it (time since the
    # first edge; for hold, the data's move to the old value) must not depend on the bracket. (Placed
    # for the bracket, a late bracket left the old value too little setup time before the edge: then
    # every trial failed, and the search fell back to a first-round point, 0.8 ns for tall_arb at ss.)
    lo_x, hi_x = CONSTRAINT_RANGE_NS
    if not lo_x <= min(xs) <= max(xs) <= hi_x:
        raise SilinkError(f"{spec.cell}: {kind} trial times {xs} leave the search interval {CONSTRAINT_RANGE_NS}")
    tr1 = 0.5 + full_c
    tf1 = tr1 + SETTLE_NS
    t_free = tf1 + full_c / 2 + 0.3                   # data may move from here on
    if kind == "setup":
        tr2 = max(t_free + full_d / 2 + hi_x, tf1 + full_c + 0.3)
    else:
        tr2 = max(t_free + 1.5 * full_d + 0.3 - lo_x, tf1 + full_c + 0.3)
    last_data = tr2 - min(xs) if kind == "setup" else tr2 + max(xs)
    tend = max(tr2, last_data) + full_d + SETTLE_NS
    b = _Bench(spec, net, subckt, c)
    ks = []
    for x in xs:
        if kind == "setup":      # the first edge captures `prior` from the old data value
            d0, edges = 1 - new, [(tr2 - x, new, SLEW_MID_NS)]
        else:                    # the first edge captures `prior` from `new`
            d0, edges = new, [(t_free + full_d / 2, 1 - new, SLEW_MID_NS), (tr2 + x, new, SLEW_MID_NS)]
        ins = {p: (v, []) for p, v in others.items()}
        ins[data_pin] = (d0, edges)
        ins[clk] = (0, [(tr1, 1, SLEW_MID_NS), (tf1, 0, SLEW_MID_NS), (tr2, 1, SLEW_MID_NS)])
        ks.append(b.add(ins, {}))
    o = b.run(workdir, tag, tend, CON_MAXSTEP_NS)
    t = o["t"]
    flags = []
    for k in ks:
        v = o[f"v({_node(out, k)})"]
        before = _at(t, v, tr2 - full_c)
        if abs(before - evaluate(spec.functions[out], {"IQ": prior, "IQN": 1 - prior}) * c.vdd) > CORRECT_TOL * c.vdd:
            raise SilinkError(f"{spec.cell}: the first edge did not set {out} ({tag})")
        want = evaluate(spec.functions[out], {"IQ": captured, "IQN": 1 - captured})
        flags.append(abs(v[-1] - want * c.vdd) < CORRECT_TOL * c.vdd)
    return flags


def _constraint(spec, net, subckt, c, data_pin, kind, rising, workdir, tag) -> float:
    """Smallest time in CONSTRAINT_RANGE_NS above which every trial passes (setup and hold pass
    for large values). Each round tries CONSTRAINT_POINTS times between the largest failing
    and the smallest passing time so far. Trials near the edge may disagree from deck to deck
    (the instances of a deck share its time steps): every trial is kept and the answer is the
    conservative one."""
    lo, hi = CONSTRAINT_RANGE_NS
    trials: dict = {}
    for rnd in range(CONSTRAINT_ROUNDS):
        xs = [float(x) for x in np.linspace(lo, hi, CONSTRAINT_POINTS)]
        flags = _constraint_round(spec, net, subckt, c, data_pin, kind, rising, xs, workdir, f"{tag}_r{rnd}")
        for x, f in zip(xs, flags):
            trials[x] = trials.get(x, True) and bool(f)
        fails = [x for x, f in trials.items() if not f]
        if not fails:
            if rnd == 0:
                return lo      # passes over the whole interval: its lower end bounds it
            break
        worst = max(fails)
        passes = [x for x, f in trials.items() if f and x > worst]
        if not passes:
            raise SilinkError(f"{spec.cell}: {kind} of {data_pin} fails even at {max(trials):g} ns ({tag})")
        lo, hi = worst, min(passes)
    fails = [x for x, f in trials.items() if not f]
    return min(x for x, f in trials.items() if f and (not fails or x > max(fails)))


# ---------------------------------------------------------------- static measures

def _input_caps(spec, net, subckt, c, workdir, tag) -> dict:
    full = SLEW_MID_NS * RAMP_FULL
    t1 = 0.5 + full / 2
    t2 = t1 + full + SETTLE_NS
    tend = t2 + full + SETTLE_NS
    static = {p: 0 for p in spec.inputs}
    static.update(spec.side_inputs.get("*", {}))
    b = _Bench(spec, net, subckt, c)
    ks = {}
    for pin in spec.inputs:
        ins = {p: (static[p], []) for p in spec.inputs if p != pin}
        ins[pin] = (0, [(t1, 1, SLEW_MID_NS), (t2, 0, SLEW_MID_NS)])
        ks[pin] = b.add(ins, {}, probe_inputs=(pin,))
    o = b.run(workdir, tag, tend, _maxstep(SLEW_MID_NS))
    t = o["t"]
    caps = {}
    for pin, k in ks.items():
        i = o[f"i(vin_{pin.lower()}_{k})"]
        # static input current is nil (gates); the charge the source gives on each ramp
        q_rise = -_integral(t, i, t1 - full / 2, t2 - full / 2)
        q_fall = _integral(t, i, t2 - full / 2, tend)
        caps[pin] = {"rise": q_rise / c.vdd * 1e12, "fall": q_fall / c.vdd * 1e12}
    return caps


def _leakage(spec, net, subckt, c, workdir, tag) -> list:
    """[(state dict, nW)] over every input state (flops: after capturing 0 and after capturing 1)."""
    b = _Bench(spec, net, subckt, c)
    full = SLEW_MID_NS * RAMP_FULL
    items = []
    states = [dict(zip(spec.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(spec.inputs))]
    # a cell may hold inputs for leakage (side_inputs["leakage"]): an oscillator's enable low
    held = spec.side_inputs.get("leakage", {})
    states = [st for st in states if all(st[p] == v for p, v in held.items())]
    tend = 6.0
    for st in states:
        if spec.ff:
            clk = spec.clock
            for cap in (0, 1):
                pre = _ff_assign(spec, None, cap, dict(spec.side_inputs.get("*", {})))
                ins = {p: (pre.get(p, 0), [(2.0, st[p], SLEW_MID_NS)]) for p in spec.inputs if p != clk}
                ins[clk] = (0, [(0.5 + full, 1, SLEW_MID_NS), (1.5, 0, SLEW_MID_NS), (3.0, st[clk], SLEW_MID_NS)])
                items.append((st, b.add(ins, {})))
        else:
            items.append((st, b.add({p: (st[p], []) for p in spec.inputs}, {})))
    # gear integration: the trapezoidal rule rings in the supply currents of a static circuit
    # (+-1 uA around a leakage of nA)
    o = b.run(workdir, tag, tend, 0.01, "method=gear")
    t = o["t"]
    out = []
    for st, k in items:
        p = b.power(o, k)
        m = t >= tend - 1.0
        out.append((st, float(np.mean(p[m])) * 1e9))
    return out


# ---------------------------------------------------------------- driver

def _run_all(jobs: int, tasks: list) -> list:
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = [ex.submit(f, *a) for f, *a in tasks]
        return [f.result() for f in futs]


def characterize(spec: CharSpec, netlist: Path, subckt: str, corner: str, workdir: Path, jobs: int = 2) -> dict:
    """Measure every table of `spec` at `corner` ("typical" | "slow"). Returns
    {"corner", "arcs": [{"arc", "cell_rise", ...3x3 lists...}], "caps", "leakage", "constraints", ...}."""
    c = corner_of(corner)
    workdir = Path(workdir) / f"{spec.cell}_{c.key}"
    if workdir.exists():
        shutil.rmtree(workdir)
    net = prepare_netlist(Path(netlist), subckt, workdir)
    for arc in spec.arcs:
        if arc.related not in spec.inputs or arc.pin not in spec.outputs:
            raise SilinkError(f"{spec.cell}: arc {arc} names unknown pins")
        if arc.kind not in ("combinational", "rising_edge"):
            raise SilinkError(f"{spec.cell}: arc kind '{arc.kind}' is not supported")
    tasks, keys = [], []
    for ai, arc in enumerate(spec.arcs):
        if arc.kind == "rising_edge":
            for si, slew in enumerate(SLEWS_NS):
                tasks.append((_seq_deck, spec, net, subckt, c, arc, slew, LOADS_PF, workdir, f"a{ai}_s{si}"))
                keys.append(("arc", ai, None, si))
        else:
            for ssi, (sense, state) in enumerate(_side_states(spec, arc)):
                for si, slew in enumerate(SLEWS_NS):
                    tasks.append((_comb_deck, spec, net, subckt, c, arc, state, slew, LOADS_PF, workdir,
                                  f"a{ai}_c{ssi}_s{si}"))
                    keys.append(("arc", ai, ssi, si))
    for data_pin, clk in spec.constraints:
        if not spec.ff or clk != spec.clock:
            raise SilinkError(f"{spec.cell}: constraint clock {clk} is not the flip-flop's clock")
        for kind in ("setup", "hold"):
            for rising in (True, False):
                tasks.append((_constraint, spec, net, subckt, c, data_pin, kind, rising, workdir,
                              f"{kind}_{data_pin.lower()}_{'r' if rising else 'f'}"))
                keys.append(("con", data_pin, clk, kind, rising))
    tasks.append((_input_caps, spec, net, subckt, c, workdir, "caps"))
    keys.append(("caps",))
    tasks.append((_leakage, spec, net, subckt, c, workdir, "leak"))
    keys.append(("leak",))
    results = _run_all(jobs, tasks)

    arcs = []
    for ai, arc in enumerate(spec.arcs):
        tab = {n: [[-math.inf] * len(LOADS_PF) for _ in SLEWS_NS] for n in
               ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
        clk_fall = []
        for key, res in zip(keys, results):
            if key[0] != "arc" or key[1] != ai:
                continue
            si = key[3]
            for li, r in enumerate(res):
                for edge in ("rise", "fall"):
                    d, tr, en = r[edge]
                    for name, val in ((f"cell_{edge}", d), (f"{edge}_transition", tr), (f"{edge}_power", en)):
                        tab[name][si][li] = max(tab[name][si][li], val)   # worst over side states
                clk_fall += r.get("clk_fall_energy", [])
        for name, rows in tab.items():
            if any(not math.isfinite(x) for row in rows for x in row):
                raise SilinkError(f"{spec.cell}: {name} of {arc.related}->{arc.pin} was not measured")
        arcs.append({"arc": arc, **tab, "clock_fall_energy": float(np.mean(clk_fall)) if clk_fall else None})
    cons = {}
    for key, res in zip(keys, results):
        if key[0] == "con":
            _, d, clk, kind, rising = key
            cons.setdefault((d, clk), {})[(kind, "rise" if rising else "fall")] = res
    caps = results[keys.index(("caps",))]
    leak = results[keys.index(("leak",))]
    return {"corner": c.key, "vdd": c.vdd, "temp": c.temp, "arcs": arcs, "caps": caps,
            "leakage": leak, "leakage_avg": float(np.mean([x for _, x in leak])), "constraints": cons}


def resimulate_arc(spec: CharSpec, netlist: Path, subckt: str, corner: str, workdir: Path, arc: Timing,
                   slew_ns: float, load_pf: float, table: str = "cell_rise") -> float:
    """One fresh simulation of an arc at (slew, load), one instance; returns the `table` value
    (cell_rise | cell_fall | rise_transition | fall_transition) in ns, worst over side states."""
    c = corner_of(corner)
    workdir = Path(workdir) / f"{spec.cell}_{c.key}_check"
    net = prepare_netlist(Path(netlist), subckt, workdir)
    edge = "rise" if "rise" in table else "fall"
    idx = 0 if table.startswith("cell_") else 1
    vals = []
    if arc.kind == "rising_edge":
        r = _seq_deck(spec, net, subckt, c, arc, slew_ns, (load_pf,), workdir, "check")
        vals.append(r[0][edge][idx])
    else:
        for n, (sense, state) in enumerate(_side_states(spec, arc)):
            r = _comb_deck(spec, net, subckt, c, arc, state, slew_ns, (load_pf,), workdir, f"check{n}")
            vals.append(r[0][edge][idx])
    return max(vals)


def confirm_constraint(spec: CharSpec, netlist: Path, subckt: str, corner: str, workdir: Path, data_pin: str,
                       kind: str, rising: bool, value_ns: float) -> list:
    """A setup or hold figure against a fresh deck, at the trial times of gates.SETUP_HOLD (its
    margin inside the figure and outside it). Returns [(trial ns, passed)], the inside trial left
    out where it would leave the search interval (a figure clamped at its lower end);
    confirmation_check judges them."""
    c = corner_of(corner)
    workdir = Path(workdir) / f"{spec.cell}_{c.key}_confirm"
    net = prepare_netlist(Path(netlist), subckt, workdir)
    xs = [x for x in gates.SETUP_HOLD.trial_times(value_ns) if x >= CONSTRAINT_RANGE_NS[0]]
    flags = _constraint_round(spec, net, subckt, c, data_pin, kind, rising, xs, workdir,
                              f"{kind}_{data_pin.lower()}_{'r' if rising else 'f'}")
    return list(zip(xs, map(bool, flags)))


def confirmation_check(label: str, value_ns: float, trials: list) -> gates.Check:
    """A setup/hold figure and its fresh trials (confirm_constraint): the trial inside the figure
    fails, the one outside passes (gates.SETUP_HOLD)."""
    return gates.SETUP_HOLD.check(f"{label} confirmed", f"{value_ns:g} ns: " + ", ".join(
        f"{x:g} ns {'passes' if ok else 'fails'}" for x, ok in trials), value_ns, trials)


def arc_within(lib: float, got: float) -> bool:
    """A written table value against a fresh simulation (gates.LIBERTY_RESIM)."""
    return gates.LIBERTY_RESIM.passes(lib, got)


def check_arc(text: str, spec: CharSpec, netlist: Path, subckt: str, corner: str, workdir: Path, arc: Timing,
              table: str, slew_ns: float, load_pf: float) -> tuple:
    """A written table against a fresh simulation: (arc_within, table value, simulated value)."""
    lib = read_liberty_delay(text, spec.cell, arc.pin, arc.related, table, slew_ns, load_pf)
    got = resimulate_arc(spec, netlist, subckt, corner, workdir, arc, slew_ns, load_pf, table)
    return arc_within(lib, got), lib, got


# ---------------------------------------------------------------- writer

def _fmt(x: float) -> str:
    return f"{x:.5g}"


def _values(rows) -> str:
    return "values (" + ", \\\n            ".join('"' + ", ".join(_fmt(x) for x in row) + '"' for row in rows) + ");"


def _table(name: str, template: str, rows, ind: str) -> list:
    return [f"{ind}{name} ({template}) {{",
            f'{ind}  index_1 ("{", ".join(_fmt(x) for x in SLEWS_NS)}");',
            f'{ind}  index_2 ("{", ".join(_fmt(x) for x in LOADS_PF)}");',
            f"{ind}  {_values(rows)}", f"{ind}}}"]


def _when(state: dict) -> str:
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def liberty_text(library: str, corner_name: str, corner: str, cells: list) -> str:
    """The .lib of `cells` = [(spec, characterize(...) result)] at `corner`."""
    c = corner_of(corner)
    for spec, res in cells:
        if res["corner"] != c.key:
            raise SilinkError(f"{spec.cell} was measured at {res['corner']}, not {c.key}")
    vmap = {"VDD": c.vdd, "VSS": 0.0}
    for spec, _ in cells:
        for p in spec.power_pins:
            vmap.setdefault(p, 0.0 if _is_ground(p) else c.vdd)
        for p, v in spec.bias.items():
            if p in vmap and abs(vmap[p] - v) > 1e-9:
                raise SilinkError(f"supply {p} is {vmap[p]} V in one cell and {v} V in {spec.cell}")
            vmap[p] = v
    L = [f"/* {library}: characterized with ngspice on the IHP SG13G2 models ({c.models}), "
         f"{c.vdd:g} V, {c.temp:g} C.",
         f"   Delay 50 % in to 50 % out; transition 20 %-80 %; ramps are PWL rail to rail over slew / 0.6.",
         f"   internal_power: supply energy of the transition window minus static power and minus",
         f"   C_load * VDD^2 on output rise. setup/hold: scalar at {SLEW_MID_NS:g} ns clock and data",
         f"   transition, output right within {CORRECT_TOL:.0%} of VDD. */",
         f"library ({library}) {{",
         "  delay_model : table_lookup;",
         "  in_place_swap_mode : match_footprint;",
         '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
         '  pulling_resistance_unit : "1kohm";', "  capacitive_load_unit (1, pf);",
         '  leakage_power_unit : "1nW";',
         *[f"  {name}_pct_{edge} : {pct * 100:g};"
           for name, pct in (("slew_lower_threshold", SLEW_LO), ("slew_upper_threshold", SLEW_HI),
                             ("input_threshold", DELAY_TH), ("output_threshold", DELAY_TH))
           for edge in ("rise", "fall")],
         "  slew_derate_from_library : 1;",
         "  nom_process : 1;", f"  nom_voltage : {c.vdd:g};", f"  nom_temperature : {c.temp:g};",
         f"  operating_conditions ({corner_name}) {{", "    process : 1;", f"    voltage : {c.vdd:g};",
         f"    temperature : {c.temp:g};", "    tree_type : balanced_tree;", "  }",
         f"  default_operating_conditions : {corner_name};",
         f"  default_max_transition : {_fmt(SLEWS_NS[-1])};",
         "  default_inout_pin_cap : 0;", "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;",
         "  default_fanout_load : 1;", "  default_leakage_power_density : 0;", "  default_cell_leakage_power : 0;"]
    L += [f"  voltage_map ({p}, {v:g});" for p, v in vmap.items()]
    idx = [f'    index_1 ("{", ".join(_fmt(x) for x in SLEWS_NS)}");',
           f'    index_2 ("{", ".join(_fmt(x) for x in LOADS_PF)}");']
    L += ["  lu_table_template (delay_3x3) {", "    variable_1 : input_net_transition;",
          "    variable_2 : total_output_net_capacitance;", *idx, "  }",
          "  power_lut_template (energy_3x3) {", "    variable_1 : input_transition_time;",
          "    variable_2 : total_output_net_capacitance;", *idx, "  }"]
    for spec, res in cells:
        L += _cell_text(spec, res, c)
    L.append("}")
    return "\n".join(L) + "\n"


def _pg_type(pin: str) -> str:
    return "primary_ground" if _is_ground(pin) else "primary_power"


def _cell_text(spec: CharSpec, res: dict, c: Corner) -> list:
    pwr = next((p for p in spec.power_pins if not _is_ground(p)), spec.power_pins[0])
    gnd = next((p for p in spec.power_pins if _is_ground(p)), spec.power_pins[-1])
    L = [f"  cell ({spec.cell}) {{", f"    area : {_fmt(spec.area)};",
         f"    cell_leakage_power : {_fmt(res['leakage_avg'])};"]
    if not spec.ff:
        for st, nw in res["leakage"]:
            L += ["    leakage_power () {", f'      when : "{_when(st)}";', f"      value : {_fmt(nw)};", "    }"]
    for p in list(spec.power_pins) + [b for b in spec.bias if b not in spec.power_pins]:
        L += [f"    pg_pin ({p}) {{", f"      voltage_name : {p};", f"      pg_type : {_pg_type(p)};", "    }"]
    if spec.ff:
        L += ["    ff (IQ, IQN) {", f'      clocked_on : "{spec.ff["clocked_on"]}";',
              f'      next_state : "{spec.ff["next_state"]}";']
        L += [f'      {k} : "{v}";' for k, v in spec.ff.items() if k not in ("clocked_on", "next_state")]
        L += ["    }"]
    common = [f"      related_power_pin : {pwr};", f"      related_ground_pin : {gnd};"]
    for pin in spec.inputs:
        cap = res["caps"][pin]
        L += [f"    pin ({pin}) {{", "      direction : input;", *common,
              f"      capacitance : {_fmt((cap['rise'] + cap['fall']) / 2)};",
              f"      rise_capacitance : {_fmt(cap['rise'])};", f"      fall_capacitance : {_fmt(cap['fall'])};"]
        if pin == spec.clock:
            L.append("      clock : true;")
            falls = [a["clock_fall_energy"] for a in res["arcs"] if a["clock_fall_energy"] is not None]
            if falls:
                # the clock's fall with no output change (its rise is in the clock-to-Q arcs)
                L += ["      internal_power () {",
                      f'        fall_power (scalar) {{ values ("{_fmt(float(np.mean(falls)))}"); }}', "      }"]
        for (d, clk), vals in res["constraints"].items():
            if d != pin:
                continue
            for kind in ("setup", "hold"):
                L += ["      timing () {", f'        related_pin : "{clk}";', f"        timing_type : {kind}_rising;",
                      f'        rise_constraint (scalar) {{ values ("{_fmt(vals[(kind, "rise")])}"); }}',
                      f'        fall_constraint (scalar) {{ values ("{_fmt(vals[(kind, "fall")])}"); }}',
                      "      }"]
        L.append("    }")
    for pin in spec.outputs:
        L += [f"    pin ({pin}) {{", "      direction : output;", *common,
              f'      function : "{spec.functions[pin]}";', f"      max_capacitance : {_fmt(LOADS_PF[-1])};"]
        for a in res["arcs"]:
            arc = a["arc"]
            if arc.pin != pin:
                continue
            L += ["      timing () {", f'        related_pin : "{arc.related}";',
                  f"        timing_sense : {arc.sense};",
                  f"        timing_type : {arc.kind};"]
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                L += _table(name, "delay_3x3", a[name], "        ")
            L += ["      }", "      internal_power () {", f'        related_pin : "{arc.related}";']
            for name in ("rise_power", "fall_power"):
                L += _table(name, "energy_3x3", a[name], "        ")
            L += ["      }"]
        L.append("    }")
    L.append("  }")
    return L


# ---------------------------------------------------------------- reader

_LEX = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)       # simple name : value, and complex name (args)
    groups: list = field(default_factory=list)

    def find(self, kind: str, arg: str | None = None) -> list:
        return [g for g in self.groups if g.kind == kind and (arg is None or (g.args and g.args[0] == arg))]


def parse_liberty(text: str) -> Group:
    """A minimal Liberty reader: groups, simple and complex attributes. Raises on bad structure."""
    toks = []
    pos = 0
    while pos < len(text):
        m = _LEX.match(text, pos)
        if not m:
            if text[pos:].strip():
                raise SilinkError(f"liberty: cannot read at offset {pos}")
            break
        pos = m.end()
        if m.group(1) or m.group(3):
            continue
        tok = m.group(2) or m.group(4) or m.group(5)
        if tok is None:
            break
        toks.append(tok)
    i = 0

    def stmt():
        nonlocal i
        name = toks[i]
        i += 1
        if toks[i] == ":":
            i += 1
            val = []
            while toks[i] != ";":
                val.append(toks[i])
                i += 1
            i += 1
            return "attr", name, " ".join(v.strip('"') for v in val)
        if toks[i] != "(":
            raise SilinkError(f"liberty: expected ( or : after {name}")
        i += 1
        args = []
        while toks[i] != ")":
            if toks[i] != ",":
                args.append(toks[i].strip('"'))
            i += 1
        i += 1
        if toks[i] == ";":
            i += 1
            return "complex", name, args
        if toks[i] != "{":
            raise SilinkError(f"liberty: expected {{ or ; after {name} (...)")
        i += 1
        g = Group(name, args)
        while toks[i] != "}":
            k, n, v = stmt()
            if k == "group":
                g.groups.append(v)
            else:
                g.attrs[n] = v
        i += 1
        return "group", name, g

    kind, _, top = stmt()
    if kind != "group" or top.kind != "library":
        raise SilinkError("liberty: the text is not one library group")
    if i != len(toks):
        raise SilinkError("liberty: text after the library group")
    return top


def _floats(s) -> list:
    if isinstance(s, list):
        return [_floats(x) for x in s]
    return [float(x) for x in s.replace(",", " ").split()]


def _interp1(xs, x):
    """Index and weight for linear inter-/extrapolation on a sorted axis."""
    j = int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2))
    return j, (x - xs[j]) / (xs[j + 1] - xs[j])


def read_liberty_delay(text: str, cell: str, pin: str, related: str, table: str, slew_ns: float,
                       load_pf: float) -> float:
    """Bilinear inter-/extrapolation of one table (index_1 transition, index_2 load) of a .lib."""
    lib = parse_liberty(text)
    cg = lib.find("cell", cell)
    if not cg:
        raise SilinkError(f"liberty: no cell {cell}")
    pg = cg[0].find("pin", pin)
    if not pg:
        raise SilinkError(f"liberty: {cell} has no pin {pin}")
    tg = [g for g in pg[0].find("timing") if g.attrs.get("related_pin") == related]
    if not tg:
        raise SilinkError(f"liberty: {cell}/{pin} has no timing related to {related}")
    tb = tg[0].find(table)
    if not tb:
        raise SilinkError(f"liberty: {cell}/{pin} <- {related} has no {table}")
    t = tb[0]
    if "index_1" in t.attrs:
        i1, i2 = _floats(t.attrs["index_1"][0]), _floats(t.attrs["index_2"][0])
    else:
        tmpl = lib.find("lu_table_template", t.args[0])[0]
        i1, i2 = _floats(tmpl.attrs["index_1"][0]), _floats(tmpl.attrs["index_2"][0])
    vals = np.array(_floats(t.attrs["values"]))
    if vals.shape != (len(i1), len(i2)):
        raise SilinkError(f"liberty: {table} is {vals.shape}, indices {len(i1)} x {len(i2)}")
    j, u = _interp1(i1, slew_ns)
    k, w = _interp1(i2, load_pf)
    return float((1 - u) * (1 - w) * vals[j, k] + u * (1 - w) * vals[j + 1, k]
                 + (1 - u) * w * vals[j, k + 1] + u * w * vals[j + 1, k + 1])
