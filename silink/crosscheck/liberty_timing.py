"""The independent bench of the tall library's Liberty timing entries (lib/silink_tall_*.lib) and of
the setup/hold rows of reports/tall_dc.csv, after the README's definitions ("Tall library").

For each Liberty file (its corner read from the file: nom_voltage, nom_temperature, and the library
name's typ/slow giving the model corner of kit.corners) and every cell and arc in it:
- cell_rise / cell_fall (XC_DELAY) and rise_transition / fall_transition (XC_TRANSITION) at 0.05 ns
  input transition and 0.02 pF load, against the table's bilinear interpolation there;
- timing_sense and timing_type (XC_AGREES) as observed: the output's direction after a rising and a
  falling related input; clock-to-Q arcs clocked three times with the data moved while the clock is
  high, so that a capture at the falling edge or a transparent latch shows;
- the function of every output (XC_AGREES): a combinational output at every input state, a
  flip-flop's output against next_state after each rising clock edge and held at the falling edge;
- setup and hold, rise and fall constraint apart (XC_CONSTRAINT): clock-to-Q pushed out by 10 %
  over its value with the data far from the edge, found by decks of instances at spread data times
  (a coarse sweep, then finer ones inside the bracket; the points never depend on the reported
  value, so a damaged copy of a Liberty file re-runs no deck), the push-out's logarithm interpolated
  inside the final bracket; the same figures against reports/tall_dc.csv;
- the pin list of every cell (XC_AGREES) against the .subckt line of its extracted netlist.
Decks: crosscheck.liberty_decks; each run in a folder of its own, `inp.jobs` at once.
"""
from __future__ import annotations

import hashlib
import math
import re
from concurrent.futures import ThreadPoolExecutor

from silink.crosscheck import liberty_decks as ld
from silink.crosscheck import liberty_text as lt
from silink.crosscheck import spice
from silink.crosscheck.compare import Comparison
from silink.crosscheck.inputs import DC_COLUMNS, Inputs, number
from silink.errors import SilinkError
from silink.kit import corners
from silink.limits import gates

PUSH_OUT = 1.10                         # setup/hold: clock-to-Q at most this times its reference
COARSE = [round(-0.5 + 0.25 * j, 4) for j in range(6)]     # ns, the first sweep of data times
FINER = 4                               # points inside the bracket in each later sweep (bracket / 5)
DONE_NS = 0.012                         # a bracket this narrow is interpolated
FINE_NS = 0.051                         # ... and one this narrow if its failing end is pushed out by less than
CURVED = 1.5                            # this factor
SHIFTS = 2                              # sweeps beyond the coarse range when the boundary is outside it
ENTRY_POINT = f"@{ld.SLEW:g}ns/{ld.LOAD:g}pF"
TABLES = {"cell_rise": gates.XC_DELAY, "cell_fall": gates.XC_DELAY,
          "rise_transition": gates.XC_TRANSITION, "fall_transition": gates.XC_TRANSITION}
_VMAP = re.compile(r"voltage_map\s*\(\s*([\w\[\]]+)\s*,\s*([-+\d.eE]+)\s*\)")
DC_ROW = re.compile(r"^(setup|hold)_(\w+)_(rise|fall)_ps$")


def liberty_files() -> list[str]:
    return [f"lib/{corners.CORNERS[k].library}.lib" for k in ("typ", "slow")]


class Lib:
    """One Liberty file: its corner and its cells as the bench drives them."""

    def __init__(self, inp: Inputs, rel: str):
        self.rel = rel
        text = inp.text(rel)
        self.lib = lt.library(text)
        name = self.lib.args[0] if self.lib.args else ""
        keys = [k for k in ("typ", "slow") if re.search(rf"(^|_){k}(_|$)", name)]
        if len(keys) != 1:
            raise SilinkError(f"{rel}: library {name} names no corner typ or slow")
        self.corner = keys[0]
        self.model = corners.CORNERS[self.corner].models
        self.vdd = float(self.lib.attrs["nom_voltage"])
        self.temp = float(self.lib.attrs["nom_temperature"])
        self.vmap = {k: float(v) for k, v in _VMAP.findall(text)}
        self.cells: dict[str, ld.Cell | SilinkError] = {}
        self.groups = {g.args[0]: g for g in self.lib.all("cell")}
        for cname, g in self.groups.items():
            try:
                self.cells[cname] = self._cell(inp, cname, g)
            except SilinkError as e:
                self.cells[cname] = e

    def _cell(self, inp: Inputs, cname: str, g) -> ld.Cell:
        net = inp.netlist(cname)
        pins = g.all("pin")
        ins = [p.args[0] for p in pins if p.attrs.get("direction") == "input"]
        outs = [p.args[0] for p in pins if p.attrs.get("direction") == "output"]
        funcs = {p.args[0]: p.attrs["function"] for p in pins if "function" in p.attrs}
        ffg = g.find("ff")
        ff = {k: ffg.attrs.get(k, "") for k in ("clocked_on", "next_state")} if ffg else None
        arcs, cons = [], []
        for p in pins:
            for t in p.all("timing"):
                a = ld.Arc(t.attrs.get("related_pin", ""), p.args[0], t.attrs.get("timing_type", "combinational"),
                           t.attrs.get("timing_sense", ""), t)
                (cons if a.kind.startswith(("setup", "hold")) else arcs).append(a)
        supplies = {}
        for pg in g.all("pg_pin"):
            vname = pg.attrs.get("voltage_name", pg.args[0])
            ground = pg.attrs.get("pg_type", "").endswith("ground")
            supplies[pg.args[0]] = 0.0 if ground else self.vmap.get(vname, self.vdd)
        return ld.Cell(cname, net, spice.subckt_ports(net, cname), ins, outs, funcs, ff, arcs, cons, supplies,
                       [pg.args[0] for pg in g.all("pg_pin")])


def _run_all(inp: Inputs, decks: dict) -> dict:
    """decks: key -> (text, tag); returns key -> {meas: value} or the SilinkError of its run."""
    def one(text: str, tag: str):
        try:
            return spice.run(text, inp.workdir / f"{tag}_{hashlib.sha256(text.encode()).hexdigest()[:10]}", tag)
        except SilinkError as e:
            return e
    with ThreadPoolExecutor(max_workers=max(1, inp.jobs)) as ex:
        futs = {k: ex.submit(one, text, tag) for k, (text, tag) in decks.items() if text}
        return {k: f.result() for k, f in futs.items()}


def _level(v: float | None, vdd: float) -> int | None:
    if v is None:
        return None
    return 1 if v > ld.HI * vdd else 0 if v < ld.LO * vdd else None


def _side(v: float, vdd: float) -> int:
    return int(v > vdd / 2)


# ---------------------------------------------------------------- the timing deck's reading

class Timing:
    """What a cell's timing deck observed: per arc (related, pin) its sense, type and the four
    figures (ps), and per output its function verdict."""

    def __init__(self, lib: Lib, cell: ld.Cell, plan: dict, res):
        self.arcs: dict[tuple, dict] = {}
        self.functions: dict[str, str] = {}
        self.error = res if isinstance(res, Exception) else None
        if self.error:
            return
        lv = lambda name: _level(res[name], lib.vdd)     # noqa: E731
        for e in plan["comb"]:
            a = self.arcs.setdefault((e["arc"].related, e["arc"].pin), {"senses": set(), "follows": True})
            l0, l1, l2 = (lv(n) for n in e["levels"])
            if None in (l0, l1, l2) or l0 == l1 or l1 == l2:
                a["follows"] = False
                continue
            a["senses"].add("positive_unate" if l1 > l0 else "negative_unate")
            for j, out_rises in enumerate((l1 > l0, l2 > l1)):
                edge = "rise" if out_rises else "fall"
                _worst(a, f"cell_{edge}", res[e["delay"][j]] * 1e12)
                _worst(a, f"{edge}_transition", abs(res[e["tran"][j]]) * 1e12)
        for a in self.arcs.values():
            a["timing_type"] = "combinational" if a["follows"] and a["senses"] else "output does not follow the input"
            a["timing_sense"] = (a["senses"].pop() if len(a["senses"]) == 1 else
                                 "non_unate" if a["senses"] else "none observed")
        for e in plan["seq"]:
            self.arcs[(e["arc"].related, e["arc"].pin)] = self._seq(e, res, lv)
        if plan["seq"]:
            self._ff_functions(cell, plan["seq"][0], res, lv)
        if plan["walk"]:
            bad: dict[str, list] = {}
            for ins, reads in plan["walk"]:
                for o, name in reads.items():
                    want = ld.evaluate(cell.functions[o], ins)
                    if lv(name) != want:
                        bad.setdefault(o, []).append(f"{_state(ins)}: {_lvtext(lv(name))}")
            for o in plan["walk"][0][1]:
                self.functions[o] = (cell.functions[o] if o not in bad else
                                     f"not {cell.functions[o]}: {o} = " + ", ".join(bad[o]))

    @staticmethod
    def _seq(e: dict, res, lv) -> dict:
        pin, a, dirs, notes = e["arc"].pin, {}, set(), []
        cyc = e["cycles"]
        for n in range(1, len(cyc)):
            after = cyc[n + 1]["pre"][pin] if n + 1 < len(cyc) else e["end"][pin]
            pre, mid, hi, aft = (lv(cyc[n]["pre"][pin]), lv(cyc[n]["mid"][pin]), lv(cyc[n]["hi"][pin]), lv(after))
            if None not in (pre, mid) and pre != mid and mid == hi == aft:
                edge = "rise" if mid > pre else "fall"
                dirs.add(edge)
                _worst(a, f"cell_{edge}", res[cyc[n]["delay"]] * 1e12)
                _worst(a, f"{edge}_transition", abs(res[cyc[n]["tran"]]) * 1e12)
            else:
                notes.append(f"cycle {n}: {pin} before/after rising/before falling/after falling edge "
                             + "/".join(_lvtext(x) for x in (pre, mid, hi, aft)))
        a["timing_type"] = "rising_edge" if not notes else "not rising_edge (" + "; ".join(notes) + ")"
        a["timing_sense"] = ("non_unate" if dirs == {"rise", "fall"} else "positive_unate" if dirs == {"rise"}
                             else "negative_unate" if dirs == {"fall"} else "none observed")
        return a

    def _ff_functions(self, cell: ld.Cell, e: dict, res, lv) -> None:
        """Each output reading IQ against next_state: IQ before each rising edge inferred from the
        outputs, the state after it next_state of that and the inputs at the edge; the outputs read
        before the data moves, before the falling edge and after it."""
        ns = cell.ff["next_state"]
        outs = [o for o in e["end"] if ld.variables(cell.functions[o]) & {"IQ", "IQN"}]
        bad: dict[str, list] = {o: [] for o in outs}
        cyc = e["cycles"]
        for n in range(1, len(cyc)):
            c = cyc[n]
            pre = {o: lv(c["pre"][o]) for o in outs}
            qs = [q for q in (0, 1) if all(ld.evaluate(cell.functions[o], ld.state_values(c["inputs"], q)) == pre[o]
                                           for o in outs)]
            if len(qs) != 1:
                for o in outs:
                    bad[o].append(f"cycle {n}: state before the edge not readable ({_lvtext(pre[o])})")
                continue
            q = ld.evaluate(ns, ld.state_values(c["inputs"], qs[0]))
            after = cyc[n + 1]["pre"] if n + 1 < len(cyc) else e["end"]
            for o in outs:
                for when, name, ins in (("after the rising edge", c["mid"][o], c["inputs"]),
                                        ("before the falling edge", c["hi"][o], c["flipped"]),
                                        ("after the falling edge", after[o], c["flipped"])):
                    want = ld.evaluate(cell.functions[o], ld.state_values(ins, q))
                    if lv(name) != want:
                        bad[o].append(f"cycle {n} {when}: {_lvtext(lv(name))}, next_state gives {want}")
        for o in outs:
            self.functions[o] = cell.functions[o] if not bad[o] else f"not {cell.functions[o]}: " + "; ".join(bad[o])


def _worst(a: dict, key: str, v: float) -> None:
    a[key] = max(a.get(key, v), v)


def _state(ins: dict) -> str:
    return " ".join(f"{k}={v}" for k, v in ins.items()) or "no inputs"


def _lvtext(x) -> str:
    return "x" if x is None else str(x)


# ---------------------------------------------------------------- setup / hold

class Search:
    """One constraint's boundary: data times p (ns, larger is safer) measured sweep by sweep."""

    def __init__(self, c: ld.Constraint, clock: str):
        self.c, self.clock = c, clock
        self.seen: dict[float, tuple[float, bool, float]] = {}    # p -> (clock-to-Q, right, reference), ns
        self.todo, self.shifts = list(COARSE), 0
        self.value: float | None = None                           # ps
        self.note = ""

    def absorb(self, got: dict) -> None:
        self.seen.update(got)
        self.todo = []
        ps = sorted(self.seen, reverse=True)
        ok = [self.seen[p][1] and self.seen[p][0] <= PUSH_OUT * self.seen[p][2] for p in ps]
        fail = next((i for i, x in enumerate(ok) if not x), None)
        if fail is None or fail == 0:
            if self.shifts >= SHIFTS:
                self.note = "no boundary in the data times tried"
                return
            self.shifts += 1
            step = COARSE[1] - COARSE[0]
            self.todo = ([round(ps[-1] - step * j, 4) for j in range(1, 7)] if fail is None
                         else [round(ps[0] + step * j, 4) for j in range(1, 7)])
            return
        pf, pp = ps[fail], ps[fail - 1]
        (tf, right_f, _), (tp, _, ref) = self.seen[pf], self.seen[pp]
        # a bracket is interpolated when narrow, or within a finer sweep's width when its failing end is a
        # capture pushed out by less than CURVED (the push-out is near linear there)
        if pp - pf > DONE_NS and not (pp - pf <= FINE_NS and right_f and tf <= CURVED * ref):
            self.todo = [round(pf + (pp - pf) * j / (FINER + 1), 5) for j in range(1, FINER + 1)]
            return
        # the push-out (clock-to-Q over its reference) falls near exponentially with the data time:
        # its logarithm is interpolated (linearly where a push-out is not above zero)
        thr = PUSH_OUT * ref
        if tf <= tp:
            x = pp
        elif tp > ref:
            x = pf + (pp - pf) * math.log((tf - ref) / (thr - ref)) / math.log((tf - ref) / (tp - ref))
        else:
            x = pf + (pp - pf) * (tf - thr) / (tf - tp)
        self.value = x * 1000.0


def _constraints(cell: ld.Cell) -> list[tuple[ld.Constraint, str]]:
    out = []
    if not cell.ff:
        return out
    ns, q_out = cell.ff["next_state"], cell.state_out()
    for arc in cell.constraints:
        free = [p for p in cell.inputs if p not in (arc.pin, arc.related)]
        side = next((dict(zip(free, bits)) for bits in _bits(len(free))
                     if ld.evaluate(ns, ld.state_values({**dict(zip(free, bits)), arc.pin: 0}, 0))
                     != ld.evaluate(ns, ld.state_values({**dict(zip(free, bits)), arc.pin: 1}, 0))), None)
        if side is None or q_out is None:
            continue
        kind = "setup" if arc.kind.startswith("setup") else "hold"
        for data, tname in ((1, "rise_constraint"), (0, "fall_constraint")):
            if arc.group.find(tname) is None:
                continue
            dcap = data if kind == "setup" else 1 - data
            q = ld.evaluate(ns, ld.state_values({**side, arc.pin: dcap}, 0))
            target = ld.evaluate(cell.functions[q_out], ld.state_values({**side, arc.pin: dcap}, q))
            out.append((ld.Constraint(arc, kind, data, side, q, q_out, target), arc.related))
    return out


def _bits(n: int):
    for i in range(2 ** n):
        yield tuple((i >> (n - 1 - j)) & 1 for j in range(n))


def _search_all(inp: Inputs, libs: list[Lib], timing: dict) -> dict:
    """(lib.rel, cell, constraint key) -> Search, all run sweep by sweep, every deck of a sweep at once."""
    searches: dict[tuple, Search] = {}
    for lib in libs:
        for cname, cell in lib.cells.items():
            if isinstance(cell, SilinkError):
                continue
            for c, clock in _constraints(cell):
                searches[(lib.rel, cname, c.key)] = Search(c, clock)
    while True:
        groups: dict[tuple, list] = {}
        for (rel, cname, _), s in searches.items():
            if s.todo:
                groups.setdefault((rel, cname, s.clock), []).append(s)
        if not groups:
            return searches
        decks, plans = {}, {}
        for (rel, cname, clock), ss in groups.items():
            lib = next(lb for lb in libs if lb.rel == rel)
            cell = lib.cells[cname]
            tm = timing.get((rel, cname))
            arc = tm.arcs.get((clock, ss[0].c.out), {}) if tm else {}
            tcq = max(arc.get("cell_rise", 0.0), arc.get("cell_fall", 0.0)) / 1000.0 or 1.5
            text, plan = ld.constraint_deck(cell, lib.model, lib.temp, lib.vdd, clock, tcq,
                                            [(s.c, s.todo) for s in ss])
            decks[(rel, cname, clock)] = (text, f"lt_{lib.corner}_{cname}_con")
            plans[(rel, cname, clock)] = (plan, ss, lib)
        results = _run_all(inp, decks)
        for key, (plan, ss, lib) in plans.items():
            res = results[key]
            for s in ss:
                if isinstance(res, Exception):
                    s.todo, s.note = [], f"deck failed: {res}"
                    continue
                got = {}
                for ckey, p, name, rkey in plan["points"]:
                    if ckey != s.c.key:
                        continue
                    ref = plan["ref"][rkey]
                    right = [_side(res[f"{x}_v"], lib.vdd) == s.c.target and res[f"{x}_t"] > 0 for x in (name, ref)]
                    got[p] = (res[f"{name}_t"] * 1e9, all(right), res[f"{ref}_t"] * 1e9)
                s.absorb(got)


# ---------------------------------------------------------------- the comparisons

def comparisons(inp: Inputs) -> list[Comparison]:
    libs = [Lib(inp, rel) for rel in liberty_files()]
    decks, plans = {}, {}
    for lib in libs:
        for cname, cell in lib.cells.items():
            if isinstance(cell, SilinkError):
                continue
            text, plan = ld.timing_deck(cell, lib.model, lib.temp, lib.vdd)
            decks[(lib.rel, cname)] = (text, f"lt_{lib.corner}_{cname}_timing")
            plans[(lib.rel, cname)] = plan
    results = _run_all(inp, decks)
    by_rel = {lib.rel: lib for lib in libs}
    timing = {k: Timing(by_rel[k[0]], by_rel[k[0]].cells[k[1]], plans[k], results[k]) for k in results}
    searches = _search_all(inp, libs, timing)
    out: list[Comparison] = []
    for lib in libs:
        for cname, g in lib.groups.items():
            out += _cell_comparisons(lib, cname, g, timing.get((lib.rel, cname)), searches)
            out += _arc_comparisons(lib, cname, g)
    out += _dc_comparisons(inp, libs, searches)
    return out


def expected_arcs(g) -> set[tuple[str, str, str]]:
    """(related pin, pin, timing_type) that a Liberty cell group's functions call for: an output's
    function of inputs an arc from each (combinational); of the flip-flop's state an arc from its
    clock (rising_edge, falling_edge for a clock written '!CLK'); each input of its next_state a
    setup and a hold group against the clock."""
    ffg = g.find("ff")
    state = set(ffg.args) if ffg else set()
    clocked = ffg.attrs.get("clocked_on", "") if ffg else ""
    clocks, edge = ld.variables(clocked), "falling" if clocked.strip().startswith("!") else "rising"
    ins = {p.args[0] for p in g.all("pin") if p.attrs.get("direction") == "input"}
    out = set()
    for p in g.all("pin"):
        if p.attrs.get("direction") == "output" and "function" in p.attrs:
            used = ld.variables(p.attrs["function"])
            out |= {(c, p.args[0], f"{edge}_edge") for c in clocks if used & state}
            out |= {(x, p.args[0], "combinational") for x in used & ins}
    if ffg:
        out |= {(c, d, f"{k}_{edge}") for d in ld.variables(ffg.attrs.get("next_state", "")) & ins
                for c in clocks for k in ("setup", "hold")}
    return out


def _arc_comparisons(lib: Lib, cname: str, g) -> list[Comparison]:
    """The cell's timing groups against expected_arcs: one the functions call for and the file lacks,
    or one they do not call for, is a failed entry (the arcs are otherwise planned from the file, so
    a missing group would go unseen)."""
    have = {(t.attrs.get("related_pin", ""), p.args[0], t.attrs.get("timing_type", "combinational"))
            for p in g.all("pin") for t in p.all("timing")}
    want = expected_arcs(g)
    out = []
    for rel, pin, kind in sorted(have ^ want):
        called = (rel, pin, kind) in want
        out.append(Comparison(lib.rel, cname, lib.corner, f"timing arc {rel}->{pin} {kind}", "none" if called else kind,
                              kind if called else "not called for by the functions", gates.XC_AGREES))
    return out


def _cell_comparisons(lib: Lib, cname: str, g, tm: Timing | None, searches: dict) -> list[Comparison]:
    cell = lib.cells[cname]
    err = f"not measured: {cell}" if isinstance(cell, SilinkError) else None
    if tm is not None and tm.error:
        err = f"not measured: {tm.error}"

    def comp(entry, reported, independent, gate):
        return Comparison(lib.rel, cname, lib.corner, entry, reported, independent, gate)

    pins = sorted([p.args[0] for p in g.all("pin")] + [p.args[0] for p in g.all("pg_pin")])
    out = [comp("pins", " ".join(pins), " ".join(sorted(cell.ports)) if not isinstance(cell, SilinkError) else err,
                gates.XC_AGREES)]
    for p in g.all("pin"):
        if "function" in p.attrs:
            got = err or (tm.functions.get(p.args[0]) if tm else None) or "not observed"
            out.append(comp(f"function {p.args[0]}", p.attrs["function"], got, gates.XC_AGREES))
    for p in g.all("pin"):
        for t in p.all("timing"):
            rel, kind = t.attrs.get("related_pin", ""), t.attrs.get("timing_type", "combinational")
            if kind.startswith(("setup", "hold")):
                out += _constraint_comparisons(lib, cname, p.args[0], rel, kind, t, searches, err)
                continue
            arc = f"{rel}->{p.args[0]}"
            obs = (tm.arcs.get((rel, p.args[0]), {}) if tm and not err else {})
            for attr in ("timing_type", "timing_sense"):
                if attr in t.attrs or attr == "timing_type":
                    out.append(comp(f"{attr} {arc}", t.attrs.get(attr, "combinational"),
                                    err or obs.get(attr, "not observed"), gates.XC_AGREES))
            for tname, gate in TABLES.items():       # an arc without one of the four tables: a failed entry
                tb = t.find(tname)
                out.append(comp(f"{tname} {arc} {ENTRY_POINT}", None if tb is None else
                                lt.lookup(lib.lib, tb, ld.SLEW, ld.LOAD) * 1000.0, obs.get(tname), gate))
    return out


def _constraint_comparisons(lib, cname, pin, rel, kind, t, searches, err) -> list[Comparison]:
    short = "setup" if kind.startswith("setup") else "hold"
    found = [searches.get((lib.rel, cname, f"{short}_{pin}_{d}")) for d in ("rise", "fall")]
    measured = any(s is not None and s.value is not None for s in found)
    why = next((s.note for s in found if s is not None and s.note), "no boundary observed")
    out = [Comparison(lib.rel, cname, lib.corner, f"timing_type {kind} {pin}/{rel}", kind,
                      err or (f"{short}_rising" if measured else why), gates.XC_AGREES)]
    for s, tname in zip(found, ("rise_constraint", "fall_constraint")):    # a missing table: a failed entry
        tb = t.find(tname)
        out.append(Comparison(lib.rel, cname, lib.corner, f"{short} {tname} {pin}/{rel}",
                              None if tb is None else lt.lookup(lib.lib, tb, ld.CON_SLEW, ld.CON_SLEW) * 1000.0,
                              s.value if s else None, gates.XC_CONSTRAINT))
    return out


def _dc_comparisons(inp: Inputs, libs: list[Lib], searches: dict) -> list[Comparison]:
    out = []
    by_model = {lib.model: lib for lib in libs}
    src = "reports/tall_dc.csv"
    for row in inp.rows(src, DC_COLUMNS):
        m = DC_ROW.match(row["quantity"])
        if not m:
            continue            # tall_figures' rows
        what = f"{src} {row['cell']} {row['corner']} {row['quantity']}"
        if row["corner"] not in by_model:
            raise SilinkError(f"{what}: corner '{row['corner']}' is none of the Liberty files'")
        s = searches.get((by_model[row["corner"]].rel, row["cell"], f"{m.group(1)}_{m.group(2)}_{m.group(3)}"))
        out.append(Comparison(src, row["cell"], row["corner"], row["quantity"], number(row["value"], what),
                              s.value if s else None, gates.XC_CONSTRAINT))
    return out
