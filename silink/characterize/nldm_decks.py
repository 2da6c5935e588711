"""The ngspice decks of the Liberty characterization (method: characterize.nldm_method).

`prepare_netlist` makes the extracted cell simulable; `comb_deck` drives one arc of a
combinational cell (one instance per load, the related input rising then falling),
`seq_deck` clocks a flip-flop through its states, `side_states` finds the side inputs that
sensitize an arc; `Bench` holds a deck's run and its waveforms.
"""
from __future__ import annotations

import itertools
from pathlib import Path

import numpy as np

from silink.characterize import sim
from silink.characterize.boolean import evaluate, function_vars
from silink.characterize.nldm_method import (CharSpec, DATA_LEAD_NS, LOAD_MID_PF, RAMP_FULL, SETTLE_NS,
                                             SETTLE_RETRIES, SLEW_MID_NS, WARMUP_NS, Timing, node)
from silink.characterize.waves import (dynamic_energy, edge_timing, internal_energy, is_ground, settled,
                                       value_at)
from silink.errors import SilinkError
from silink.kit.corners import Corner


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


class Bench:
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
        v = {p: (0.0 if is_ground(p) else self.c.vdd) for p in self.spec.power_pins}
        v.update(self.spec.bias)
        return v

    def add(self, inputs: dict, loads: dict, probe_inputs=()) -> int:
        """inputs: pin -> (v0, edges); loads: output -> pF. Returns the instance index."""
        k = self.n
        self.n += 1
        conns = {}
        for p, (v0, edges) in inputs.items():
            conns[p] = node(p, k)
            self.lines.append(f"Vin_{p.lower()}_{k} {node(p, k)} 0 {_pwl(v0, edges, self.c.vdd)}")
            if p in probe_inputs:
                self.signals.append(f"i(vin_{p.lower()}_{k})")
        for p, volts in self.supply_volts().items():
            if volts == 0.0:
                conns[p] = "0"
            else:
                conns[p] = node(p, k)
                self.lines.append(f"Vs_{p.lower()}_{k} {node(p, k)} 0 {volts:g}")
                self.signals.append(f"i(vs_{p.lower()}_{k})")
        for o in self.spec.outputs:
            conns[o] = node(o, k)
            self.lines.append(f"Cl_{o.lower()}_{k} {node(o, k)} 0 {loads.get(o, LOAD_MID_PF):g}p")
            self.signals.append(f"v({node(o, k)})")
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


# ---------------------------------------------------------------- combinational arcs

def side_states(spec: CharSpec, arc: Timing) -> list:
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


def comb_deck(spec, net, subckt, c: Corner, arc: Timing, state: dict, slew: float, loads: tuple,
              workdir: Path, tag: str) -> list:
    """Related input rises then falls; one instance per load. Returns per load a dict of
    {"rise"/"fall": (delay, transition, energy_pJ)} keyed by the output edge."""
    f = spec.functions[arc.pin]
    full = slew * RAMP_FULL
    settle = SETTLE_NS
    # a cell with a state (a vernier stage's arbiter) is clocked once first: from its DC solution
    # a latch may sit mid-rail and resolve inside a measured window
    warm = WARMUP_NS if spec.ff else 0.0
    for attempt in range(SETTLE_RETRIES + 1):
        t1 = 0.5 + warm + full / 2              # 50 % of the rising input
        seg = full + settle
        t2 = t1 + seg                           # 50 % of the falling input
        tend = t2 + seg
        b = Bench(spec, net, subckt, c)
        ks = []
        for load in loads:
            ins = {p: (state[p], []) for p in spec.inputs if p != arc.related}
            ins[arc.related] = (0, [(t1, 1, slew), (t2, 0, slew)])
            if warm:
                clk = spec.clock
                v0, edges = ins[clk]
                pulse = [(0.3, 1, SLEW_MID_NS)] + ([(1.0, 0, SLEW_MID_NS)] if v0 == 0 or clk == arc.related else [])
                ins[clk] = (0, pulse + edges)
            ks.append(b.add(ins, {arc.pin: load}))
        o = b.run(workdir, tag, tend, maxstep(slew))
        t = o["t"]
        vals = [evaluate(f, {**state, arc.related: x}) for x in (0, 1, 0)]
        windows = [(t1 - full / 2, t2 - full / 2, t1), (t2 - full / 2, tend, t2)]
        ok = True
        res = []
        for load, k in zip(loads, ks):
            v = o[f"v({node(arc.pin, k)})"]
            if not settled(value_at(t, v, t1 - full / 2), vals[0], c.vdd):
                raise SilinkError(f"{spec.cell}: {arc.pin} starts wrong for {arc.related}=0 {state} ({tag})")
            r = {}
            for i, (a, e, tin) in enumerate(windows):
                if not settled(v[t <= e][-1], vals[i + 1], c.vdd):
                    ok = False
                    break
                rising = vals[i + 1] > vals[i]
                d, tr = edge_timing(t, v, c.vdd, a, e, rising, tin)
                energy = internal_energy(b, o, k, a, e, {arc.pin: load})
                r["rise" if rising else "fall"] = (d, tr, energy * 1e12)
            res.append(r)
        if ok:
            return res
        settle *= 2
    raise SilinkError(f"{spec.cell}: {arc.pin} does not settle within {settle / 2:g} ns ({tag})")


def maxstep(slew: float) -> float:
    """Largest time step, ns: a tenth of the input transition within [2 ps, 10 ps] (a fast edge's
    output is read from the samples, and 5 ps steps put 2-3 % on a 15 ps transition)."""
    return min(0.01, max(0.002, slew / 10))


# ---------------------------------------------------------------- sequential cells

def ff_assign(spec: CharSpec, iq: int | None, want: int, fixed: dict) -> dict:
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


def state_out(spec: CharSpec) -> str:
    """An output whose function reads the state IQ."""
    for o in spec.outputs:
        if function_vars(spec.functions[o]) & {"IQ", "IQN"}:
            return o
    raise SilinkError(f"{spec.cell}: no output function reads IQ")


def seq_deck(spec, net, subckt, c: Corner, arc: Timing, slew: float, loads: tuple, workdir: Path, tag: str):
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
            st = ff_assign(spec, iq, want, fixed)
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
        b = Bench(spec, net, subckt, c)
        ks = []
        for load in loads:
            ins = {p: (first.get(p, 0), data[p]) for p in data}
            ins[clk] = (0, clk_edges)
            ks.append(b.add(ins, {arc.pin: load}))
        o = b.run(workdir, tag, tend, maxstep(slew))
        t = o["t"]
        ok = True
        res = []
        for load, k in zip(loads, ks):
            v = o[f"v({node(arc.pin, k)})"]
            p = b.power(o, k)
            r = {}
            for n, (tr, tf, tnext) in enumerate(cyc):
                a, e = tr - full_c / 2, tf - full_c / 2
                lv_a, lv_e = value_at(t, v, a), value_at(t, v, e)
                if not (settled(lv_e, 0, c.vdd) or settled(lv_e, 1, c.vdd)):
                    ok = False
                    break
                if n == 0 or abs(lv_e - lv_a) < 0.5 * c.vdd:
                    continue
                rising = lv_e > lv_a
                d, trn = edge_timing(t, v, c.vdd, a, e, rising, tr)
                energy = internal_energy(b, o, k, a, e, {arc.pin: load})
                # clock falling: energy with no output change
                a2, e2 = tf - full_c / 2, tnext
                e_fall = dynamic_energy(t, p, a2, e2)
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
