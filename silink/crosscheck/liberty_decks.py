"""Decks of the independent Liberty timing bench (crosscheck.liberty_timing), written from
the README's definitions ("Tall library"): a Boolean evaluator of Liberty expressions, a cell as its Liberty
groups and its extracted netlist's .subckt line name it, and the two kinds of deck: a timing deck per
cell (combinational arcs driven rising then falling, clock-to-Q arcs clocked through three cycles,
the combinational outputs walked through every input state) and a constraint deck (setup and hold
instances at spread data-to-clock times, each read as clock-to-Q by `.meas`). Nothing here comes
from the characterizer.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from silink.crosscheck import spice
from silink.errors import SilinkError

RAMP = 1 / 0.6                  # rail-to-rail ramp time per unit of 20-80 % transition
SLEW, LOAD = 0.05, 0.02         # ns, pF: the point of the delay / transition checks
CON_SLEW, CON_LOAD = 0.1, 0.01  # clock and data transition, output load of the setup/hold decks
OTHER_LOAD = 0.01               # any output not measured
HI, LO = 0.8, 0.2               # a level is a logic 1 above HI x VDD, a 0 below LO x VDD

# ---------------------------------------------------------------- Liberty Boolean expressions

_TOK = re.compile(r"\s*(?:([A-Za-z_][\w.\[\]]*)|([01])|([!&|^()'*+]))")


def _tokens(expr: str) -> list[str]:
    out, i, s = [], 0, expr.strip()
    while i < len(s):
        m = _TOK.match(s, i)
        if not m or m.end() == i:
            raise SilinkError(f"Liberty expression '{expr}': cannot read at '{s[i:]}'")
        out.append(m.group(m.lastindex))
        i = m.end()
        while i < len(s) and s[i].isspace():
            i += 1
    return out


def variables(expr: str) -> set[str]:
    return {t for t in _tokens(expr) if t[0].isalpha() or t[0] == "_"}


def evaluate(expr: str, values: dict) -> int:
    """A Liberty function (!, ' as NOT; ^ XOR; &, * or a space as AND; |, + as OR; 0, 1) at
    `values` (name -> 0/1). Precedence: NOT, XOR, AND, OR."""
    toks, pos = _tokens(expr), [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take():
        pos[0] += 1
        return toks[pos[0] - 1]

    def operand_starts(t):
        return t is not None and (t in "(!" or t[0].isalnum() or t[0] == "_")

    def unary():
        if peek() == "!":
            take()
            return 1 - unary()
        t = take() if peek() is not None else None
        if t == "(":
            v = disj()
            if take() != ")":
                raise SilinkError(f"Liberty expression '{expr}': ')' expected")
        elif t in ("0", "1"):
            v = int(t)
        elif t is not None and (t[0].isalpha() or t[0] == "_"):
            if t not in values:
                raise SilinkError(f"Liberty expression '{expr}': no value for {t}")
            v = int(values[t])
        else:
            raise SilinkError(f"Liberty expression '{expr}': operand expected")
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def xor():
        v = unary()
        while peek() == "^":
            take()
            v ^= unary()
        return v

    def conj():
        v = xor()
        while peek() in ("&", "*") or operand_starts(peek()):
            if peek() in ("&", "*"):
                take()
            v &= xor()
        return v

    def disj():
        v = conj()
        while peek() in ("|", "+"):
            take()
            v |= conj()
        return v

    out = disj()
    if peek() is not None:
        raise SilinkError(f"Liberty expression '{expr}': unexpected '{peek()}'")
    return out


def state_values(inputs: dict, q: int | None) -> dict:
    return {**inputs, **({} if q is None else {"IQ": q, "IQN": 1 - q})}


# ---------------------------------------------------------------- a cell as the Liberty and its netlist name it

@dataclass
class Arc:
    related: str
    pin: str
    kind: str                   # timing_type
    sense: str                  # timing_sense ("" for a constraint)
    group: object               # the Liberty timing group


@dataclass
class Cell:
    name: str
    netlist: Path
    ports: list[str]            # .subckt line
    inputs: list[str]
    outputs: list[str]
    functions: dict             # output -> Liberty function
    ff: dict | None             # clocked_on, next_state
    arcs: list[Arc]             # arcs of output pins
    constraints: list[Arc]      # setup/hold groups of input pins (pin = the data pin)
    supplies: dict              # pg pin -> volts
    pg: list[str] = field(default_factory=list)

    def state_out(self) -> str | None:
        """The first output whose function reads the flip-flop's state."""
        return next((o for o in self.outputs if variables(self.functions.get(o, "")) & {"IQ", "IQN"}), None)


def solve(expr: str, want: int, q: int | None, free: list[str], fixed: dict | None = None) -> dict | None:
    """Values of `free` (inputs) for which `expr` gives `want` at state q (at both states when q is
    None); None where there are none."""
    for bits in itertools.product((0, 1), repeat=len(free)):
        st = {**(fixed or {}), **dict(zip(free, bits))}
        if all(evaluate(expr, state_values(st, s)) == want for s in ((0, 1) if q is None else (q,))):
            return st
    return None


# ---------------------------------------------------------------- decks

def pwl(v0: int, edges: list, vdd: float) -> str:
    """PWL from level v0 (0/1); each (t50 ns, level, transition ns) ramps rail to rail over
    transition / 0.6 centred on t50."""
    pts, cur = [(0.0, v0)], v0
    for t50, val, slew in sorted(edges):
        if val == cur:
            continue
        half = slew * RAMP / 2
        if t50 - half <= pts[-1][0] + 1e-6:
            raise SilinkError(f"PWL edges overlap at {t50:g} ns")
        pts += [(t50 - half, cur), (t50 + half, val)]
        cur = val
    return "PWL(" + " ".join(f"{t:.6g}n {v * vdd:.6g}" for t, v in pts) + ")"


class Deck:
    """Instances of one cell on shared supplies, each input on a source of its own (or a shared node)."""

    def __init__(self, cell: Cell, model: str, temp: float, vdd: float):
        self.cell, self.vdd, self.k = cell, vdd, 0
        self.lines = [spice.header(model, temp).rstrip(), f".include {cell.netlist}"]
        for p, v in cell.supplies.items():
            if v:
                self.lines.append(f"Vsup_{p.lower()} sup_{p.lower()} 0 {v:g}")
        self.meas: list[str] = []

    def source(self, node: str, v0: int, edges: list) -> str:
        self.lines.append(f"V{node} {node} 0 {pwl(v0, edges, self.vdd)}")
        return node

    def inst(self, drive: dict, loads: dict) -> tuple[int, dict]:
        """drive: input -> node or (v0, edges); loads: output -> pF. Returns (k, pin -> node)."""
        k, self.k = self.k, self.k + 1
        nodes = {}
        for p in self.cell.ports:
            if p in drive:
                d = drive[p]
                nodes[p] = d if isinstance(d, str) else self.source(f"i{k}_{p.lower()}", *d)
            elif p in self.cell.supplies:
                nodes[p] = f"sup_{p.lower()}" if self.cell.supplies[p] else "0"
            elif p in self.cell.outputs:
                nodes[p] = f"o{k}_{p.lower()}"
                self.lines.append(f"Cl{k}_{p.lower()} {nodes[p]} 0 {loads.get(p, OTHER_LOAD):g}p")
            else:                # a port the Liberty does not name: left open (the pin check reports it)
                nodes[p] = f"nc{k}_{p.lower()}"
        for p in self.cell.inputs:
            if p not in nodes:
                raise SilinkError(f"{self.cell.name}: input {p} is not a port of its .subckt")
        self.lines.append(f"Xdut{k} " + " ".join(nodes[p] for p in self.cell.ports) + f" {self.cell.name}")
        return k, nodes

    def find(self, name: str, node: str, t: float) -> str:
        self.meas.append(f".meas tran {name} FIND v({node}) AT={t:.6g}n")
        return name

    def delay(self, name: str, trig: str, trig_edge: str, targ: str, targ_edge: str, td: float) -> str:
        vh = self.vdd / 2
        self.meas.append(f".meas tran {name} TRIG v({trig}) VAL={vh:g} TD={td:.6g}n {trig_edge}=1 "
                         f"TARG v({targ}) VAL={vh:g} TD={td:.6g}n {targ_edge}")
        return name

    def transition(self, name: str, node: str, td: float) -> str:
        """20 % to 80 % crossing times (negative for a falling output: the caller takes |.|)."""
        self.meas.append(f".meas tran {name} TRIG v({node}) VAL={LO * self.vdd:g} TD={td:.6g}n CROSS=1 "
                         f"TARG v({node}) VAL={HI * self.vdd:g} TD={td:.6g}n CROSS=1")
        return name

    def text(self, tstop: float, maxstep_ps: float) -> str:
        return "\n".join(self.lines + [f".tran {maxstep_ps / 4:g}p {tstop:.6g}n 0 {maxstep_ps:g}p"] + self.meas)


# ---------------------------------------------------------------- the timing deck of a cell

T0 = 0.4                        # first event
ARC_W = 2.0                     # combinational arc: input rises at T0, falls ARC_W later
CYC_P, CYC_FLIP, CYC_H = 4.0, 2.0, 2.6   # clock cycle: period, data change after the rising edge, high time
CYCLES = 3                      # cycle 0 sets the state; 1 and 2 are read
WALK_S = 1.5                    # a function-walk state lasts this long


def sensitizing(cell: Cell, arc: Arc) -> list[tuple[str, dict]]:
    """(sense, side inputs) for each sense the function gives the arc, the first state of each."""
    f = cell.functions.get(arc.pin, "")
    others = [p for p in cell.inputs if p != arc.related]
    found: dict[str, dict] = {}
    for bits in itertools.product((0, 1), repeat=len(others)):
        st = dict(zip(others, bits))
        lo, hi = (evaluate(f, state_values({**st, arc.related: x}, 0)) for x in (0, 1))
        if lo != hi:
            found.setdefault("positive_unate" if hi else "negative_unate", st)
    return list(found.items())


def timing_deck(cell: Cell, model: str, temp: float, vdd: float) -> tuple[str, dict]:
    """The cell's timing deck and its plan: what each `.meas` name stands for."""
    d = Deck(cell, model, temp, vdd)
    plan: dict = {"comb": [], "seq": [], "walk": None}
    tstop = 1.0
    for arc in cell.arcs:
        if arc.kind == "combinational":
            for _, st in sensitizing(cell, arc):
                drive = {p: (v, []) for p, v in st.items()}
                tb = T0 + ARC_W
                drive[arc.related] = (0, [(T0, 1, SLEW), (tb, 0, SLEW)])
                k, n = d.inst(drive, {arc.pin: LOAD})
                o, i, td = n[arc.pin], n[arc.related], SLEW * RAMP / 2
                plan["comb"].append({"arc": arc, "k": k, "levels": [
                    d.find(f"c{k}_l0", o, T0 - td - 0.05), d.find(f"c{k}_l1", o, tb - td - 0.05),
                    d.find(f"c{k}_l2", o, tb + ARC_W - 0.05)],
                    "delay": [d.delay(f"c{k}_d0", i, "RISE", o, "CROSS=1", T0 - td),
                              d.delay(f"c{k}_d1", i, "FALL", o, "CROSS=1", tb - td)],
                    "tran": [d.transition(f"c{k}_s0", o, T0 - td), d.transition(f"c{k}_s1", o, tb - td)]})
                tstop = max(tstop, tb + ARC_W)
        elif cell.ff and arc.kind.endswith("_edge"):
            plan["seq"].append(_seq_instance(d, cell, arc))
            tstop = max(tstop, T0 + CYCLES * CYC_P)
    comb_outs = [o for o in cell.outputs if o in cell.functions and not variables(cell.functions[o]) & {"IQ", "IQN"}]
    if comb_outs:
        states = _gray(len(cell.inputs))
        drive = {p: (states[0][j], [(T0 + WALK_S * (s - 1), states[s][j], CON_SLEW) for s in range(1, len(states))])
                 for j, p in enumerate(cell.inputs)}
        k, n = d.inst(drive, {})
        reads = []
        for s, bits in enumerate(states):
            t = T0 + WALK_S * s - 0.1
            reads.append((dict(zip(cell.inputs, bits)),
                          {o: d.find(f"w{k}_{o.lower()}_{s}", n[o], t) for o in comb_outs}))
        plan["walk"] = reads
        tstop = max(tstop, T0 + WALK_S * (len(states) - 1))
    if not d.meas:
        return "", plan
    return d.text(tstop, 10.0), plan


def _gray(n: int) -> list[tuple]:
    return [tuple((g >> (n - 1 - j)) & 1 for j in range(n)) for g in (i ^ (i >> 1) for i in range(2 ** n))]


def _seq_instance(d: Deck, cell: Cell, arc: Arc) -> dict:
    """The related pin clocked CYCLES times (rising at T0 + n P); the other inputs set before each
    rising edge so that next_state is the opposite of the state, and changed again while the clock is
    high (after the capture) to the opposite of the captured state: a flop that captured at the
    falling edge, or was transparent, shows it."""
    ns = cell.ff["next_state"]
    free = [p for p in cell.inputs if p != arc.related]
    q, ins = None, solve(ns, 1, None, free) or {p: 0 for p in free}
    edges = {p: [] for p in free}
    clk, per_cycle = [], []
    for n in range(CYCLES):
        tr = T0 + n * CYC_P
        clk += [(tr, 1, SLEW), (tr + CYC_H, 0, SLEW)]
        q = evaluate(ns, state_values(ins, q)) if (q is not None or not variables(ns) & {"IQ", "IQN"}) else None
        per_cycle.append((tr, dict(ins)))
        nxt = solve(ns, 1 - q, q, free) if q is not None else None
        ins = nxt or ins
        for p in free:
            edges[p].append((tr + CYC_FLIP, ins[p], CON_SLEW))
    first = per_cycle[0][1]
    drive = {p: (first[p], edges[p]) for p in free}
    drive[arc.related] = (0, clk)
    k, nodes = d.inst(drive, {arc.pin: LOAD})
    ck, td = nodes[arc.related], SLEW * RAMP / 2
    cyc = []
    for n, (tr, ins_n) in enumerate(per_cycle):
        c: dict = {"inputs": ins_n}
        for o in cell.outputs:
            if o not in cell.functions:
                continue
            c.setdefault("pre", {})[o] = d.find(f"q{k}_{o.lower()}_p{n}", nodes[o], tr - td - 0.05)
            c.setdefault("mid", {})[o] = d.find(f"q{k}_{o.lower()}_m{n}", nodes[o], tr + CYC_FLIP - 0.1)
            c.setdefault("hi", {})[o] = d.find(f"q{k}_{o.lower()}_h{n}", nodes[o], tr + CYC_H - td - 0.05)
        c["flipped"] = dict(per_cycle[n + 1][1]) if n + 1 < len(per_cycle) else dict(ins)
        if n >= 1:
            c["delay"] = d.delay(f"q{k}_d{n}", ck, "RISE", nodes[arc.pin], "CROSS=1", tr - td)
            c["tran"] = d.transition(f"q{k}_s{n}", nodes[arc.pin], tr - td)
        cyc.append(c)
    end = {o: d.find(f"q{k}_{o.lower()}_e", nodes[o], T0 + CYCLES * CYC_P - 0.1)
           for o in cell.outputs if o in cell.functions}
    return {"arc": arc, "k": k, "cycles": cyc, "end": end}


# ---------------------------------------------------------------- the setup/hold deck of a cell

C_T1 = 0.3                      # the first clock edge (captures the value the measured edge replaces)
C_OLD = 1.0                     # the data settles this long after the first edge (past its hold)
C_FAR = 2.0                     # the reference data settles this long before the measured edge, and the clock
#                                 is low as long: tall_dff_samp's hold (data rising) at ss moves by 95 ps between
#                                 1.0 and 1.6 ns of clock low before the edge, and by under 1 ps beyond 2 ns
C_HIGH = 1.0                    # the first clock pulse's width
C_BEYOND = 0.45                 # the reference's data time at least this far beyond every point's


@dataclass
class Constraint:
    arc: Arc                    # the setup or hold group (pin = data pin, related = clock)
    kind: str                   # "setup" | "hold"
    data: int                   # 1: rise_constraint (the data rising), 0: fall_constraint
    side: dict                  # the other inputs
    captured: int               # the value of IQ the measured edge must capture
    out: str                    # the output read
    target: int                 # its level after the measured edge

    @property
    def dcap(self) -> int:
        """The data level the measured edge captures."""
        return self.data if self.kind == "setup" else 1 - self.data

    @property
    def key(self) -> str:
        return f"{self.kind}_{self.arc.pin}_{'rise' if self.data else 'fall'}"


def constraint_deck(cell: Cell, model: str, temp: float, vdd: float, clock: str, tcq_ns: float,
                    work: list[tuple[Constraint, list[float]]]) -> tuple[str, dict]:
    """One deck for the constraints of one clock: per constraint an instance at each data time p (ns;
    setup: data edge p before the clock's 50 %, hold: p after it; the larger p, the safer), and a
    reference per captured value with the data settled C_FAR before the edge. Clock-to-Q is the
    clock's 50 % to the output's last 50 % crossing towards its target, read on a probe v(out) - v(step):
    an output that never gets there is pulled across by the step at the end of the run, so that it
    reads as the longest clock-to-Q of the deck, and one already there before the edge is kicked
    away and back just before it, so that it reads as a negative clock-to-Q (never a missing `.meas`)."""
    d = Deck(cell, model, temp, vdd)
    t_old = C_T1 + C_OLD
    ps = [p for _, pts in work for p in pts]
    # the measured edge: past the first edge's output, every data edge after t_old, the reference C_FAR
    # (and at least C_BEYOND past the farthest setup point) before it
    t2 = max(t_old + max(C_FAR, max(ps) + C_BEYOND), t_old + 0.3 - min(ps), C_T1 + 1.3 * tcq_ns + 0.3)
    tend = t2 + max(0.8, 1.25 * tcq_ns + 0.15)
    clk = d.source("clk", 0, [(C_T1, 1, CON_SLEW), (C_T1 + C_HIGH, 0, CON_SLEW), (t2, 1, CON_SLEW)])
    for v, s in ((1, 3), (0, -3)):      # per target: the kick away from it before t2, the step towards it at the end
        kick = " ".join(f"{t2 - dt:.6g}n {x:g}" for dt, x in ((0.17, 0), (0.165, s), (0.155, s), (0.15, 0)))
        d.lines.append(f"Vstep{v} step{v} 0 PWL(0 0 {kick} {tend - 0.06:.6g}n 0 {tend - 0.03:.6g}n {-s})")
    plan: dict = {"ref": {}, "points": [], "t2": t2, "tend": tend}

    def instance(c: Constraint, data_edges: list, first: int, name: str) -> str:
        drive = {p: (v, []) for p, v in c.side.items()}
        drive[c.arc.pin] = (first, data_edges)
        drive[clock] = clk
        k, n = d.inst(drive, {c.out: CON_LOAD})
        edge = "RISE" if c.target else "FALL"
        d.lines.append(f"E{name} pr_{name} 0 {n[c.out]} step{c.target} 1")
        d.meas.append(f".meas tran {name}_t TRIG v(clk) VAL={vdd / 2:g} RISE=2 "
                      f"TARG v(pr_{name}) VAL={vdd / 2:g} TD={t2 - 0.2:.6g}n {edge}=LAST")
        d.find(f"{name}_v", n[c.out], tend - 0.1)
        return name

    for c, pts in work:
        rkey = (c.arc.pin, c.dcap)
        if rkey not in plan["ref"]:          # the captured value settled from t_old on
            plan["ref"][rkey] = instance(c, [(t_old, c.dcap, CON_SLEW)], 1 - c.dcap, f"r{len(plan['ref'])}")
        for p in pts:
            if c.kind == "setup":            # edge 1 captures the old value, the data moves p before t2
                edges, first = [(t2 - p, c.data, CON_SLEW)], 1 - c.data
            else:                            # edge 1 captures the other value; the old from t_old, leaves p after t2
                edges, first = [(t_old, 1 - c.data, CON_SLEW), (t2 + p, c.data, CON_SLEW)], c.data
            plan["points"].append((c.key, p, instance(c, edges, first, f"p{len(plan['points'])}"), rkey))
    return d.text(tend, 20.0), plan
