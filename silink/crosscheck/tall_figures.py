"""The independent bench of the tall library's static and power entries: pin capacitance, leakage and
internal power of lib/silink_tall_*.lib, reports/tall.csv and reports/tall_dc.csv but its setup_/hold_
rows, each against the decks of crosscheck.tall_decks, run at the conditions of the Liberty file of
its corner (a reports/tall.csv row states its own: compared with them). An entry whose state does
not settle has no independent value (NOTES says why).
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor

from silink.crosscheck import liberty_text as lt
from silink.crosscheck.compare import Comparison
from silink.crosscheck.inputs import DC_COLUMNS, Inputs, layout_area_um2, number
from silink.crosscheck.liberty_timing import DC_ROW
from silink.crosscheck.tall_decks import (CHECK, CSV, DCO_VBN, Cell, Pvt, Unsettled, cell_of, clocked, dco_mhz,
                                          dynamic, leakage, library_corner, tdc_lsb_ps)
from silink.errors import SilinkError
from silink.limits import gates

NOTES: list = []               # why an entry has no independent value (the last comparisons() run)
TALL, DC = "reports/tall.csv", "reports/tall_dc.csv"
COLUMNS = {"area_um2": gates.XC_AREA, "delay_ps": gates.XC_DELAY, "energy_fj": gates.XC_ENERGY,
           "leakage_nw": gates.XC_LEAKAGE}      # the figures of reports/tall.csv
# the figures a cell has, where not every column: the tap and fills (no device) only their area, the
# ties and the DCO (no timing arc: an output without a function, or no input) their area and leakage
FIGURES = {"tall_tap": ("area_um2",), "tall_fill_1": ("area_um2",), "tall_fill_2": ("area_um2",),
           "tall_fill_4": ("area_um2",), "tall_tiehi": ("area_um2", "leakage_nw"),
           "tall_tielo": ("area_um2", "leakage_nw"), "tall_dco_cs": ("area_um2", "leakage_nw")}


def has(cell: str, col: str) -> bool:
    """Whether `cell` has the figure `col` (a column of reports/tall.csv); leakage_nw: it has devices,
    so a Liberty cell."""
    return col in FIGURES.get(cell, tuple(COLUMNS))


def power_tables(c: Cell, g: lt.Group) -> list[tuple]:
    """Every table of the cell's internal_power groups, as (pin, related pin | None, "rise" | "fall",
    table): an output's rise_power and fall_power (its arc from related_pin), the flip-flop's clock
    pin's fall_power (the clock falling). A SilinkError on one the bench has no measurement of: a
    group with a `when`, with no table or another table, an output's without related_pin, an input's
    but the clock's fall_power."""
    out = []
    for p in g.all("pin"):
        for ip in p.all("internal_power"):
            pin, rel, names = p.args[0], ip.attrs.get("related_pin"), [t.name for t in ip.groups]
            where = f"tall_figures: {c.name} pin {pin} internal_power ({rel or 'no related_pin'})"
            if "when" in ip.attrs:
                raise SilinkError(f"{where}: when '{ip.attrs['when']}': the bench measures no state-dependent power")
            if not names or set(names) - {"rise_power", "fall_power"} or len(set(names)) < len(names):
                raise SilinkError(f"{where}: tables {names or 'none'}: the bench measures one rise_power and "
                                  f"one fall_power")
            if p.attrs.get("direction") == "output" and rel is not None:
                clocked(c, rel, pin)        # an arc the cell has
                out += [(pin, rel, t.name.split("_")[0], t) for t in ip.groups]
            elif p.attrs.get("direction") == "input" and c.ff and pin == c.ff[0] and rel is None and \
                    names == ["fall_power"]:
                out.append((pin, None, "fall", ip.groups[0]))
            else:
                raise SilinkError(f"{where}: the bench measures an output's power from its related_pin and an input's "
                                  f"only as the flip-flop's clock falling (a fall_power)")
    return out


def _conditions(vdd: float | None, temp: float | None) -> str | None:
    """A row's stated supply and temperature as text (None: the row leaves one empty)."""
    return None if vdd is None or temp is None else f"{vdd:g} V, {temp:g} C"


def comparisons(inp: Inputs) -> list[Comparison]:
    """Every static and power entry of lib/silink_tall_*.lib, reports/tall.csv and the rows of
    reports/tall_dc.csv but setup_/hold_ against this bench, each simulated at its corner's conditions
    as the Liberty file of that corner states them; a tall.csv row's own vdd_v and temp_c compared with
    those (XC_AGREES). An entry whose state does not settle comes back with no independent value (a
    failed comparison) and a line in NOTES. Failed entries too: a figure the cell has (FIGURES) left
    empty (reported and independent none: what the build writes for a cell whose measurement failed),
    a built cell with devices that a Liberty file lacks, a figure of a cell no Liberty file holds (no
    independent value). A SilinkError: a figure that is no number, a missing column, a built cell
    without rows, a corner or quantity the bench does not know, a figure the cell has not."""
    paths = sorted((inp.root / "lib").glob("silink_tall_*.lib"))
    if not paths:
        raise SilinkError(f"tall_figures: no lib/silink_tall_*.lib in {inp.root}")
    pool, futs, todo, cells, dyn = ThreadPoolExecutor(max_workers=max(1, inp.jobs)), {}, [], {}, {}
    conditions: dict[str, tuple] = {}       # model corner (tt, ss) -> (Liberty file, its Pvt)
    in_lib: dict[str, tuple] = {}           # Liberty file -> (corner key, its cells)
    unmeasured: list[Comparison] = []       # entries judged without a run: a row's conditions, a figure
    #                                         left empty, a cell a Liberty file lacks or no Liberty file holds
    NOTES.clear()

    def get(fn, c: Cell, pvt: Pvt, *args):
        key = (fn.__name__, c.name, pvt, *args)
        if key not in futs:
            futs[key] = pool.submit(fn, inp, c, pvt, *args)
        return futs[key]

    class Later:
        """The dynamic deck of a cell at a corner, run once every entry has named its points."""
        def __init__(self, key):
            self.key = key

        def result(self):
            return futs[self.key].result()

    def add(src, name, corner, entry, reported, gate, fut, pick=lambda r: r, scale=1.0):
        """An entry to compare: `reported` a number, or the file's text (read strictly, times scale)."""
        if isinstance(reported, str):
            reported = number(reported, f"{src} {name} {corner} {entry}")
        todo.append((src, name, corner, entry, None if reported is None else reported * scale, gate,
                     lambda: pick(fut.result())))

    def cap(pin: str, i: int | None):
        return lambda r: r["cap"][pin][i] if i is not None else sum(r["cap"][pin]) / 2

    def dyn_of(c: Cell, g: lt.Group, pvt: Pvt, *point):
        """The cell's one dynamic deck at pvt, with `point` (rel, out, slew, load) among its arcs."""
        key = ("dynamic", c.name, pvt)
        if key not in dyn:          # (Cell, its points, whether it has a clock pin's power)
            dyn[key] = (c, set(), any(rel is None for _, rel, *_ in power_tables(c, g)))
        dyn[key][1].update([point] if point else [])
        return Later(key)

    def leak_of(c: Cell, g: lt.Group, pvt: Pvt):
        return get(leakage, c, pvt, tuple(x.attrs["when"] for x in g.all("leakage_power") if "when" in x.attrs))

    for path in paths:
        src, text = f"lib/{path.name}", inp.text(f"lib/{path.name}")
        lib = lt.library(text)
        key, pvt = library_corner(lib)
        if pvt.models in conditions:
            raise SilinkError(f"tall_figures: {conditions[pvt.models][0]} and {src} are both of corner {pvt.models}")
        conditions[pvt.models] = (src, pvt)
        in_lib[src] = (key, {g.args[0] for g in lib.all("cell")})
        unit = lib.complex.get("capacitive_load_unit", ["1", "pf"])
        f = float(unit[0]) * {"pf": 1e3, "ff": 1.0}[unit[1].lower()]       # -> fF, and pJ -> fJ
        if lib.attrs.get("leakage_power_unit", "1nW") != "1nW":
            raise SilinkError(f"tall_figures: {path.name}: leakage_power_unit is not 1nW")
        for g in lib.all("cell"):
            c = cell_of(inp, text, g, pvt.vdd)
            cells.setdefault((c.name, pvt.models), (c, g))
            for p in (p for p in g.all("pin") if p.attrs.get("direction") == "input"):
                for attr, i in (("rise_capacitance", 0), ("fall_capacitance", 1), ("capacitance", None)):
                    if attr in p.attrs:
                        add(src, c.name, key, f"{p.args[0]} {attr}", p.attrs[attr], gates.XC_CAPACITANCE,
                            dyn_of(c, g, pvt), cap(p.args[0], i), f)
            for pin, rel, e, t in power_tables(c, g):       # every internal_power table
                if rel is None:
                    add(src, c.name, key, f"{pin} fall_power (clock falling)", lt.lookup(lib, t, 0, 0) * f,
                        gates.XC_ENERGY, dyn_of(c, g, pvt), lambda r: r["clock_fall"])
                else:
                    add(src, c.name, key, f"{pin} {e}_power ({rel}) at {CHECK[0]:g} ns/{CHECK[1]:g} pF",
                        lt.lookup(lib, t, *CHECK) * f, gates.XC_ENERGY, dyn_of(c, g, pvt, rel, pin, *CHECK),
                        lambda r, k=(rel, pin, *CHECK), e=e: r["arc"][k][e][1])
            leak = [(f"leakage_power when {x.attrs['when']}", x.attrs["value"], i) for i, x in
                    enumerate(x for x in g.all("leakage_power") if "when" in x.attrs)]
            for entry, v, i in leak + [("cell_leakage_power", g.attrs.get("cell_leakage_power"), None)]:
                if v is not None:
                    add(src, c.name, key, entry, v, gates.XC_LEAKAGE, leak_of(c, g, pvt),
                        lambda r, i=i: r[1] if i is None else r[0][i])

    built = inp.built("tall_")
    for src, (key, names) in in_lib.items():       # a built cell with devices lacks no Liberty file
        unmeasured += [Comparison(src, n, key, "cell_leakage_power", None, None, gates.XC_LEAKAGE)
                       for n in built if has(n, "leakage_nw") and n not in names]

    def cell_at(name: str, models: str) -> tuple | None:    # (Cell, Liberty group), of that corner where there is one
        return cells.get((name, models)) or next((v for (n, _), v in cells.items() if n == name), None)

    def without_liberty(src, name, corner, entry, reported, gate):
        NOTES.append(f"{src} {name} {corner} {entry}: no Liberty file holds {name}: nothing to simulate")
        unmeasured.append(Comparison(src, name, corner, entry, reported, None, gate))

    stray = sorted({r["corner"] for r in inp.rows(TALL, ("corner",))} - set(conditions))
    if stray:
        raise SilinkError(f"tall_figures: {TALL} has rows at corner {', '.join(stray)}, of which no Liberty file is")
    table = inp.table(TALL, "cell", tuple(sorted(conditions)), ("vdd_v", "temp_c", "delay_arc", *COLUMNS), built)
    for (name, corner), rows in sorted(table.items()):
        lib_src, pvt = conditions[corner]
        for row in rows:
            what = f"{TALL} {name} {corner}"
            stated = [number(row[k], f"{what} {k}") for k in ("vdd_v", "temp_c")]
            unmeasured.append(Comparison(TALL, name, corner, f"vdd_v, temp_c (as {lib_src})", _conditions(*stated),
                                         _conditions(pvt.vdd, pvt.temp), gates.XC_AGREES))
            for col, gate in COLUMNS.items():
                v = number(row[col], f"{what} {col}")
                if v is None:
                    if has(name, col):      # a figure the cell has, left empty: a failed entry
                        unmeasured.append(Comparison(TALL, name, corner, col, None, None, gate))
                    continue
                if not has(name, col):
                    raise SilinkError(f"{what}: {col} is filled, but the cell has no such figure")
                if col == "area_um2":
                    if name not in inp.layouts:
                        raise SilinkError(f"tall_figures: no layout of {name}")
                    add(TALL, name, corner, col, v, gate, pool.submit(layout_area_um2, inp.layouts[name], name),
                        lambda r, n=len(row[col].partition(".")[2]): round(r, n))     # at the file's precision
                    continue
                entry = f"{col} ({row['delay_arc']})" if col in ("delay_ps", "energy_fj") else col
                found = cell_at(name, corner)
                if found is None:
                    without_liberty(TALL, name, corner, entry, v, gate)
                    continue
                c, g = found
                if col == "leakage_nw":
                    add(TALL, name, corner, entry, v, gate, leak_of(c, g, pvt), lambda r: r[1])
                    continue
                arc = tuple(row["delay_arc"].split("->"))
                if len(arc) != 2 or arc[0] not in c.inputs or arc[1] not in c.outputs:
                    raise SilinkError(f"{what}: delay_arc '{row['delay_arc']}' is no arc of {name}'s Liberty pins")
                pick = ((lambda a: max(a["rise"][0], a["fall"][0])) if col == "delay_ps" else
                        (lambda a: (a["rise"][1] + a["fall"][1]) / 2))
                add(TALL, name, corner, entry, v, gate, dyn_of(c, g, pvt, *arc, *CSV),
                    lambda r, p=pick, k=(*arc, *CSV): p(r["arc"][k]))
    for row in inp.rows(DC, DC_COLUMNS):
        name, corner, q = row["cell"], row["corner"], row["quantity"]
        if DC_ROW.fullmatch(q):
            continue            # setup_/hold_ rows: liberty_timing's
        m = re.fullmatch(r"cap_(\w+)_ff|f_code(\d+)_mhz|f_vbn([\d.]+)_mhz|lsb_ps|lsb_ratio", q)
        if not m:
            raise SilinkError(f"{DC} {name} {corner}: quantity '{q}' is none that the independent bench knows")
        gate = (gates.XC_RATIO if q == "lsb_ratio" else gates.XC_CAPACITANCE if m.group(1) else
                gates.XC_DELAY if q == "lsb_ps" else gates.XC_FREQUENCY)
        at = corner.split("/") if q == "lsb_ratio" else [corner]
        if q == "lsb_ratio" and len(at) != 2 or any(x not in conditions for x in at):
            raise SilinkError(f"tall_figures: {DC} {name}: corner '{corner}' is not "
                              f"{'two corners a/b ' if q == 'lsb_ratio' else ''}of tall.csv's and the Liberty files'")
        v = number(row["value"], f"{DC} {name} {corner} {q}")
        if v is None:
            unmeasured.append(Comparison(DC, name, corner, q, None, None, gate))
            continue
        if any(cell_at(name, x) is None for x in at):
            without_liberty(DC, name, corner, q, v, gate)
            continue
        if q == "lsb_ratio":
            fa, fb = (get(tdc_lsb_ps, cell_at(name, x)[0], conditions[x][1]) for x in at)
            add(DC, name, corner, q, v, gate, fa, lambda r, fb=fb: r / fb.result())
            continue
        (c, g), pvt = cell_at(name, corner), conditions[corner][1]
        if m.group(1):
            if m.group(1) not in c.inputs:
                raise SilinkError(f"{DC} {name} {corner}: {q}: {m.group(1)} is no input pin of {name}'s Liberty cell")
            add(DC, name, corner, q, v, gate, dyn_of(c, g, pvt), cap(m.group(1), None))
        elif q == "lsb_ps":
            add(DC, name, corner, q, v, gate, get(tdc_lsb_ps, c, pvt))
        else:
            point = (int(m.group(2)), DCO_VBN) if m.group(2) else (0, float(m.group(3)))
            add(DC, name, corner, q, v, gate, get(dco_mhz, c, pvt, *point))
    for key, (c, points, clock) in dyn.items():     # every point named: one deck per cell and corner
        futs[key] = pool.submit(dynamic, inp, c, key[2], tuple(sorted(points)), clock)
    out = []
    try:
        for src, name, corner, entry, rep, gate, value in todo:
            try:
                val = value()
            except Unsettled as e:
                val = None
                NOTES.append(f"{src} {name} {corner} {entry}: {e}")
            out.append(Comparison(src, name, corner, entry, rep, None if val is None else float(val), gate))
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return out + unmeasured
