"""Liberty (NLDM) characterization of CMOS cells with ngspice (method: characterize.nldm_method).

`characterize()` runs every arc's decks (characterize.nldm_decks) in parallel threads and
measures delay, transition, internal energy, input capacitance, leakage and setup/hold from the
waveforms (characterize.waves); `resimulate_arc` and `confirm_constraint` check a written
Liberty (views.liberty) against fresh simulations off its grid.
"""
from __future__ import annotations

import itertools
import math
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from silink.characterize.boolean import evaluate
from silink.characterize.nldm_decks import (Bench, comb_deck, ff_assign, maxstep, prepare_netlist, seq_deck,
                                            side_states, state_out)
from silink.characterize.nldm_method import (CONSTRAINT_POINTS, CONSTRAINT_RANGE_NS, CONSTRAINT_ROUNDS,
                                             CLOCK_LOW_NS, CON_MAXSTEP_NS, CORRECT_TOL, DELAY_TH, LEAK_DOUBLINGS, LEAK_RUN_NS,
                                             LEAK_SETTLED, LEAK_SETTLED_FLOOR_NW, PUSHOUT, PUSHOUT_REF_NS, CharSpec,
                                             LOADS_PF, RAMP_FULL, SETTLE_NS, SLEWS_NS, SLEW_MID_NS, Timing, node)
from silink.characterize.waves import integral_of, last_crossing, mean_power, value_at
from silink.errors import SilinkError
from silink.kit.corners import Corner, corner_of
from silink.limits import gate, gates
from silink.views.liberty import read_liberty_delay


def _constraint_round(spec, net, subckt, c: Corner, data_pin: str, kind: str, rising: bool,
                      xs: list, workdir: Path, tag: str) -> list:
    """One deck, one instance per trial time x (setup or hold, ns). Returns pass flags."""
    clk = spec.clock
    out = state_out(spec)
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
        tr2 = max(t_free + full_d / 2 + hi_x, tf1 + CLOCK_LOW_NS)   # clock low (50 % to 50 %) CLOCK_LOW_NS at least
    else:
        tr2 = max(t_free + 1.5 * full_d + 0.3 - lo_x, tf1 + CLOCK_LOW_NS)   # clock low (50 % to 50 %) CLOCK_LOW_NS at least
    last_data = tr2 - min(xs) if kind == "setup" else tr2 + max(xs)
    tend = max(tr2, last_data) + full_d + SETTLE_NS
    b = Bench(spec, net, subckt, c)
    ks = []
    # the last instance is the reference: its data PUSHOUT_REF_NS away from the edge
    for x in list(xs) + [PUSHOUT_REF_NS]:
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
    want = evaluate(spec.functions[out], {"IQ": captured, "IQN": 1 - captured})
    delays = []
    for k in ks:
        v = o[f"v({node(out, k)})"]
        before = value_at(t, v, tr2 - full_c)
        if abs(before - evaluate(spec.functions[out], {"IQ": prior, "IQN": 1 - prior}) * c.vdd) > CORRECT_TOL * c.vdd:
            raise SilinkError(f"{spec.cell}: the first edge did not set {out} ({tag})")
        right = abs(v[-1] - want * c.vdd) < CORRECT_TOL * c.vdd
        # clock-to-Q: clock 50 % to the output's last 50 % crossing towards the captured value
        last = last_crossing(t, v, DELAY_TH * c.vdd, tr2 - full_c / 2, t[-1], want == 1)
        delays.append(last - tr2 if right and math.isfinite(last) else math.inf)
    ref = delays.pop()
    if not math.isfinite(ref):
        raise SilinkError(f"{spec.cell}: {kind} reference ({PUSHOUT_REF_NS} ns from the edge) did not capture ({tag})")
    return [d <= PUSHOUT * ref for d in delays]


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
    b = Bench(spec, net, subckt, c)
    ks = {}
    for pin in spec.inputs:
        ins = {p: (static[p], []) for p in spec.inputs if p != pin}
        ins[pin] = (0, [(t1, 1, SLEW_MID_NS), (t2, 0, SLEW_MID_NS)])
        ks[pin] = b.add(ins, {}, probe_inputs=(pin,))
    o = b.run(workdir, tag, tend, maxstep(SLEW_MID_NS))
    t = o["t"]
    caps = {}
    for pin, k in ks.items():
        i = o[f"i(vin_{pin.lower()}_{k})"]
        # static input current is nil (gates); the charge the source gives on each ramp
        q_rise = -integral_of(t, i, t1 - full / 2, t2 - full / 2)
        q_fall = integral_of(t, i, t2 - full / 2, tend)
        caps[pin] = {"rise": q_rise / c.vdd * 1e12, "fall": q_fall / c.vdd * 1e12}
    return caps


def _leakage(spec, net, subckt, c, workdir, tag) -> list:
    """[(state dict, nW)] over every static state: each input state, a flip-flop's after capturing 0
    and after capturing 1 (the clock's edge last: with the clock high it captures the data), its
    state output's level read at the end of the run and part of the state (the `when` of the
    Liberty names it); the settled static power (`_settled_power`), states met twice averaged."""
    b = Bench(spec, net, subckt, c)
    full = SLEW_MID_NS * RAMP_FULL
    items = []
    states = [dict(zip(spec.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(spec.inputs))]
    # a cell may hold inputs for leakage (side_inputs["leakage"]): an oscillator's enable low
    held = spec.side_inputs.get("leakage", {})
    states = [st for st in states if all(st[p] == v for p, v in held.items())]
    for st in states:
        if spec.ff:
            clk = spec.clock
            for cap in (0, 1):
                pre = ff_assign(spec, None, cap, dict(spec.side_inputs.get("*", {})))
                ins = {p: (pre.get(p, 0), [(2.0, st[p], SLEW_MID_NS)]) for p in spec.inputs if p != clk}
                ins[clk] = (0, [(0.5 + full, 1, SLEW_MID_NS), (1.5, 0, SLEW_MID_NS), (3.0, st[clk], SLEW_MID_NS)])
                items.append((st, b.add(ins, {})))
        else:
            items.append((st, b.add({p: (st[p], []) for p in spec.inputs}, {})))
    got = _settled_power(b, items, workdir, tag, state_out(spec) if spec.ff else None)
    by: dict = {}
    for st, nw in got:
        by.setdefault(tuple(st.items()), []).append(nw)
    return [(dict(k), float(np.mean(v))) for k, v in by.items()]


def _settled_power(b, items: list, workdir: Path, tag: str, out_pin: str | None = None) -> list:
    """The static power of every instance once settled: a run of LEAK_RUN_NS (the last input edge is
    at 3 ns), doubled up to LEAK_DOUBLINGS times until, for every instance, the mean power over the
    last fifth of the run is within LEAK_SETTLED (or LEAK_SETTLED_FLOOR_NW) of the mean over the fifth
    before it. Gear integration: the trapezoidal rule rings in the supply currents of a static
    circuit (+-1 uA around a leakage of nA). `out_pin`: its level at the end joins each state."""
    tend = LEAK_RUN_NS
    for attempt in range(LEAK_DOUBLINGS + 1):
        o = b.run(workdir, f"{tag}_{attempt}", tend, tend / 200, "method=gear")
        t = o["t"]
        out, moving = [], []
        for st, k in items:
            p = b.power(o, k)
            last = mean_power(t, p, 0.8 * tend, tend) * 1e9
            before = mean_power(t, p, 0.6 * tend, 0.8 * tend) * 1e9
            if abs(last - before) > max(LEAK_SETTLED * abs(last), LEAK_SETTLED_FLOOR_NW):
                moving.append(f"{st}: {before:.4g} -> {last:.4g} nW")
            if out_pin:
                st = {**st, out_pin: int(o[f"v({node(out_pin, k)})"][-1] > b.c.vdd / 2)}
            out.append((st, last))
        if not moving:
            return out
        tend *= 2
    raise SilinkError(f"{b.subckt}: leakage not settled after {tend / 2:g} ns ({tag}): {'; '.join(moving[:3])}")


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
                tasks.append((seq_deck, spec, net, subckt, c, arc, slew, LOADS_PF, workdir, f"a{ai}_s{si}"))
                keys.append(("arc", ai, None, si))
        else:
            for ssi, (sense, state) in enumerate(side_states(spec, arc)):
                for si, slew in enumerate(SLEWS_NS):
                    tasks.append((comb_deck, spec, net, subckt, c, arc, state, slew, LOADS_PF, workdir,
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
        r = seq_deck(spec, net, subckt, c, arc, slew_ns, (load_pf,), workdir, "check")
        vals.append(r[0][edge][idx])
    else:
        for n, (sense, state) in enumerate(side_states(spec, arc)):
            r = comb_deck(spec, net, subckt, c, arc, state, slew_ns, (load_pf,), workdir, f"check{n}")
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


def confirmation_check(label: str, value_ns: float, trials: list) -> gate.Check:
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
