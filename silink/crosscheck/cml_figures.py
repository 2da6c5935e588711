"""The independent bench of the CML library's figures: every figure of reports/cml.csv (swing_mv,
tail_ua, delay_ps, fmax_ghz, area_um2) and the kit references' of reports/compare.csv
(ref_delay_ps, ref_fmax_ghz, ref_supply_ua_at_1ghz, ref_area_um2) measured again by decks of
crosscheck.cml_decks, at tt and ss, and compared by the gates of the independent bench.

Runs per cell and corner (the README's definitions, "CML library"):
  slow   the function pattern at an 8 ns period (every clock phase, every state held 4 ns), 2 + 4
         periods: swing_mv (smallest |output| at the samples after the skip)
  fast   the function pattern at 1 ns, 13 periods (12 clock edges after the first period): tail_ua
         (time average of the supply over the whole run; a kit reference's ref_supply_ua_at_1ghz: the
         same run as its CML counterpart's tail_ua), delay_ps (every output crossing after the skip,
         the input edge just before it its cause; the worse of the mean rise and the mean fall delay
         from the cell's `delay_from` input)
  rate   the rate criterion at the two trial rates of gates.XC_RATE (flip-flops: divide-by-two)
cml_buf: a DC run, a run behind a driving cml_buf, the rate runs; cml_dco4: runs at its smallest
and middle control current; cml_bias: its reference current; areas: the prBoundary of the GDS
(kit references: of the kit's GDS). A figure the file leaves empty is not compared when the cell
has no such figure (FIGURES; NOT_COMPARED lists them); one the cell has, left empty, is a
comparison that fails (reported and independent "none"). Every value is a `.meas` result of spice.run; runs go to workdir/<cell>/<corner>/<tag>.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from silink.crosscheck import spice
from silink.crosscheck.cml_decks import (EDGE, KINDS, PS, SETTLE, SKIP, WIRE, Deck, Kind, Port, clock, edges,
                                         expected, level, pattern, stated_mv, vout, zero)
from silink.crosscheck.compare import Comparison
from silink.crosscheck.inputs import Inputs, layout_area_um2, number
from silink.errors import SilinkError
from silink.kit import tech
from silink.limits import gates

CML = "reports/cml.csv"
COMPARE = "reports/compare.csv"
REFS = ("sg13g2_dfrbp_1", "sg13g2_mux2_1", "sg13g2_xor2_1")
SLOW_T, SLOW_N = 8e-9, 6         # swing: every clock phase 4 ns; 2 skipped periods + 4
FAST_T, FAST_N = 1e-9, 13        # tail and delay (12 clock periods after the first)
RATE_N = SKIP + 8                # rate criterion: 8 periods after the skip
STEPS = 50                       # maximum time step: a period / STEPS
DIV_N, DIV_FIRST = 16, 7         # divide-by-two: 16 clock periods, sampled from the 7th rising edge
DCO_CTL_UA = {"min": 20.0, "mid": 40.0}      # cml_dco4's stated control range: 20 (fastest) .. 60 uA
DCO_STAGES = 4
DCO_RUN, DCO_FROM, DCO_PERIODS, DCO_STEP = 6.5e-9, 1.5e-9, 6, 5e-12   # settled by 1 ns
COLUMNS = {"swing_mv": gates.XC_LEVEL, "tail_ua": gates.XC_CURRENT, "delay_ps": gates.XC_DELAY,
           "fmax_ghz": gates.XC_RATE, "area_um2": gates.XC_AREA}
REF_COLUMNS = {"ref_delay_ps": gates.XC_DELAY, "ref_fmax_ghz": gates.XC_RATE,
               "ref_supply_ua_at_1ghz": gates.XC_CURRENT, "ref_area_um2": gates.XC_AREA}
NOT_COMPARED: list[str] = []     # "<source> <cell> <corner> <column>" left empty by the file (last call)
# the figures a cell has, where not every column of its file: the terminations only their area, the
# bias cell its reference current (tail_ua) and area
FIGURES = {"cml_term100": ("area_um2",), "cml_term50": ("area_um2",), "cml_bias": ("tail_ua", "area_um2")}


def has(cell: str, col: str) -> bool:
    """Whether `cell` has the figure `col` (a column of reports/cml.csv or compare.csv)."""
    return col in FIGURES.get(cell, tuple(COLUMNS) + tuple(REF_COLUMNS))


@dataclass
class Job:
    cell: str
    corner: str
    tag: str
    deck: str
    read: Callable[[dict], object]


def _where(cell: str, corner: str) -> str:
    return f"{cell} {corner}"


# =========================================================================== the logic cells' runs
def _samples(d: Deck, kind: Kind, times: list[float], exp: dict) -> list[tuple[str, Port, int]]:
    """FIND each output at each sample time the model knows; returns (meas name, port, model bit)."""
    out = []
    for port in kind.outputs:
        for i, t in enumerate(times):
            if exp[port.name][i] is not None:
                name = f"s_{port.name.lower()}_{i}"
                d.meas.append(f".meas tran {name} FIND {vout(port)} AT={t:.6g}")
                out.append((name, port, exp[port.name][i]))
    return out


def swing_job(inp: Inputs, cell: str, kind: Kind, corner: str) -> Job:
    pat = pattern(kind, SLOW_T, SLOW_N)
    d = Deck(inp, cell, corner)
    d.logic(kind, pat.events)
    got = _samples(d, kind, pat.samples, expected(kind, pat.events, pat.samples))

    def read(r: dict) -> float:
        return min(abs(level(p, r[n], d.vdd)) for n, p, _ in got) * 1000
    return Job(cell, corner, "slow", d.text(SLOW_T / STEPS, pat.stop), read)


def rate_job(inp: Inputs, cell: str, kind: Kind, corner: str, f_ghz: float) -> Job:
    """The rate criterion at f: 8 periods after the skip, every sample on the model's side with an
    |output| of at least SETTLE x the stated swing (divide-by-two for a flip-flop)."""
    if kind.divider:
        return divider_job(inp, cell, kind, corner, f_ghz)
    T = 1e-9 / f_ghz
    pat = pattern(kind, T, RATE_N)
    d = Deck(inp, cell, corner)
    d.logic(kind, pat.events)
    got = _samples(d, kind, pat.samples, expected(kind, pat.events, pat.samples))
    if not got:
        raise SilinkError(f"{_where(cell, corner)}: the rate pattern at {f_ghz:g} GHz gives no sample to compare")

    def read(r: dict) -> bool:
        return all(level(p, r[n], d.vdd) * (1 if b else -1) >= SETTLE * stated_mv(kind, d.vdd) / 1000 for n, p, b in got)
    return Job(cell, corner, f"rate_{f_ghz:.4g}".replace(".", "p"), d.text(T / STEPS, pat.stop), read)


def divider_job(inp: Inputs, cell: str, kind: Kind, corner: str, f_ghz: float) -> Job:
    """QN fed back to D, the clock at f for DIV_N periods; Q sampled at each rising clock edge's 50 %
    point from the DIV_FIRST-th: alternating signs, every |sample| >= SETTLE x the stated swing."""
    T = 1e-9 / f_ghz
    d = Deck(inp, cell, corner)
    fed = {"DP": "o_qn", "DN": "o_qp"} if kind.cml else {"D": "o_q_n"}
    d.logic(kind, {"CK": clock(T, DIV_N + 1)}, fed)
    q = kind.outputs[0]
    names = []
    for k in range(DIV_FIRST, DIV_N + 1):
        names.append(f"q_{k}")
        d.meas.append(f".meas tran q_{k} FIND {vout(q)} AT={k * T + EDGE / 2:.6g}")
    stop = (DIV_N + 0.25) * T

    def read(r: dict) -> bool:
        v = [level(q, r[n], d.vdd) for n in names]
        return all(a * b < 0 for a, b in zip(v, v[1:])) and min(map(abs, v)) >= SETTLE * stated_mv(kind, d.vdd) / 1000
    return Job(cell, corner, f"rate_{f_ghz:.4g}".replace(".", "p"), d.text(T / STEPS, stop), read)


def fast_job(inp: Inputs, cell: str, kind: Kind, corner: str) -> Job:
    """tail_ua and delay_ps at the 1 ns unit interval. Every output crossing after the first point at
    which the model knows every output is read (WHEN ... CROSS=k): the k-th must follow the k-th change
    of the model's output and come before its next change (or the end), its cause the one input edge
    in the interval in which the model's output changed (an edge that leaves the output as it is, even
    one between the cause and the crossing, is none), and the last crossing of the run must be the
    last one expected."""
    pat = pattern(kind, FAST_T, FAST_N)
    d = Deck(inp, cell, corner)
    d.logic(kind, pat.events)
    d.meas.append(f".meas tran iavg AVG i(vdut) FROM=0 TO={pat.stop:.6g}")
    checks = pat.checks
    exp = expected(kind, pat.events, checks)
    start = next((i for i, t in enumerate(checks) if t > SKIP * FAST_T
                  and all(exp[p.name][i] is not None for p in kind.outputs)), None)
    if start is None:
        raise SilinkError(f"{_where(cell, corner)}: the model never knows every output in the 1 ns run")
    cause = edges(pat.events)
    plan = []           # (port, meas name, its model change's time, the next change's (or the end), rising, cause)
    for port in kind.outputs:
        moves = [i for i in range(start, len(checks) - 1) if exp[port.name][i] != exp[port.name][i + 1]]
        for k, i in enumerate(moves, start=1):
            name = f"x_{port.name.lower()}_{k}"
            d.meas.append(f".meas tran {name} WHEN {vout(port)}={zero(port, d.vdd):g} TD={checks[start]:.6g} CROSS={k}")
            nxt = checks[moves[k]] if k < len(moves) else pat.stop
            src = [e for e in cause if checks[i] < e[0] < checks[i + 1]]
            plan.append((port, name, checks[i], nxt, exp[port.name][i + 1] == 1, src[0] if len(src) == 1 else None))
        if moves:
            d.meas.append(f".meas tran xl_{port.name.lower()} WHEN {vout(port)}={zero(port, d.vdd):g} CROSS=LAST")

    def read(r: dict) -> tuple[float, float]:
        rise, fall = [], []
        for port, name, lo, nxt, up, src in plan:
            t = r[name]
            if not lo < t < nxt:
                raise SilinkError(f"{_where(cell, corner)}: output {port.name} crosses at {t / PS:.1f} ps, outside "
                                  f"{lo / PS:.0f} .. {nxt / PS:.0f} ps: from its model's change to the next")
            if src is not None and src[1] == kind.delay_from and 0 < t - src[0] < FAST_T:
                (rise if up else fall).append(t - src[0])
        for port in kind.outputs:
            last = [r[n] for p, n, *_ in plan if p is port]
            if last and abs(r[f"xl_{port.name.lower()}"] - last[-1]) > 0.01 * PS:
                raise SilinkError(f"{_where(cell, corner)}: output {port.name} crosses after its last expected "
                                  f"change (a glitch or a wrong function)")
        if not rise or not fall:
            raise SilinkError(f"{_where(cell, corner)}: no {'rising' if not rise else 'falling'} output crossing "
                              f"caused by {kind.delay_from} in the 1 ns run")
        return -r["iavg"] * 1e6, max(sum(rise) / len(rise), sum(fall) / len(fall)) / PS
    return Job(cell, corner, "fast", d.text(FAST_T / STEPS, pat.stop), read)


# =========================================================================== buffer, DCO, bias
def buf_dc_job(inp: Inputs, corner: str) -> Job:
    """Input held high (0 .. 3 ns) then low (3 .. 6 ns): OUTP's levels and the supply of each state."""
    kind = KINDS["cml_buf"]
    d = Deck(inp, "cml_buf", corner)
    d.logic(kind, {"IN": [(0.0, 1), (3e-9, 0)]})
    d.meas += [".meas tran vh FIND v(o_outp) AT=2.9n", ".meas tran vl FIND v(o_outp) AT=5.9n",
               ".meas tran ih AVG i(vdut) FROM=1.5n TO=3n", ".meas tran il AVG i(vdut) FROM=4.5n TO=6n"]
    return Job("cml_buf", corner, "dc", d.text(50e-12, 6e-9),
               lambda r: ((r["vh"] - r["vl"]) * 1000, -(r["ih"] + r["il"]) / 2 * 1e6))


def buf_delay_job(inp: Inputs, corner: str) -> Job:
    """A first cml_buf (DRV) driven by a 1 GHz square wave drives the DUT (+ 5 fF a line): delay from
    the DUT's differential input zero crossing to its output's, 4 rises and 4 falls after 2 periods."""
    kind, T, td = KINDS["cml_buf"], 1e-9, 1.75e-9
    d = Deck(inp, "cml_buf", corner)
    d.bias()
    d.source(kind.inputs[0], True, clock(T, 7))
    d.inst("drv", "cml_buf", {"INP": "i_inp", "INN": "i_inn", "OUTP": "m_p", "OUTN": "m_n", "VBN": "vbn",
                              "VDD": "vdd", "VSS": "0"})
    d.lines += [f"Cmp m_p 0 {WIRE}", f"Cmn m_n 0 {WIRE}", "Em d_m 0 m_p m_n 1"]
    d.dut(kind, {"INP": "m_p", "INN": "m_n"})
    d.load(kind.outputs[0], 0)
    names = []
    for edge in ("RISE", "FALL"):
        for k in range(1, 5):
            names.append((edge, f"d{edge[0].lower()}{k}"))
            d.meas.append(f".meas tran {names[-1][1]} TRIG v(d_m) VAL=0 TD={td:g} {edge}={k} "
                          f"TARG v(d_outp) VAL=0 TD={td:g} {edge}={k}")

    def read(r: dict) -> dict:
        bad = [n for _, n in names if not 0 < r[n] < T / 2]
        if bad:
            raise SilinkError(f"cml_buf {corner}: delay {bad[0]} = {r[bad[0]] / PS:.1f} ps is not an output edge "
                              "following its input's")
        return {e.lower(): sum(r[n] for x, n in names if x == e) / 4 / PS for e in ("RISE", "FALL")}
    return Job("cml_buf", corner, "delay", d.text(T / STEPS, 7 * T), read)


def dco_job(inp: Inputs, corner: str, which: str) -> Job:
    """cml_dco4 at a control current (sunk into ICTL from the shared supply), kicked off its balanced
    state: frequency over DCO_PERIODS periods after DCO_FROM, OUTP's peak-to-peak, the mean supply."""
    ua = DCO_CTL_UA[which]
    d = Deck(inp, "cml_dco4", corner)
    d.bias()
    d.lines += [f"Ictl vdd i_ictl DC {ua:g}u", "Ikick 0 o_outp PULSE(0 50u 20p 10p 10p 50p 1)"]
    d.inst("dut", "cml_dco4", {"ICTL": "i_ictl", "OUTP": "o_outp", "OUTN": "o_outn", "VBN": "vbn", "VDD": "vdut",
                               "VSS": "0"})
    d.load(Port("OUT", "OUTP", "OUTN"), 0)
    w = f"FROM={DCO_FROM:g} TO={DCO_RUN:g}"
    d.meas += [f".meas tran tp TRIG v(d_outp) VAL=0 TD={DCO_FROM:g} RISE=1 TARG v(d_outp) VAL=0 "
               f"TD={DCO_FROM:g} RISE={DCO_PERIODS + 1}", f".meas tran pp PP v(o_outp) {w}",
               f".meas tran iavg AVG i(vdut) {w}"]
    return Job("cml_dco4", corner, f"ctl_{which}", d.text(DCO_STEP, DCO_RUN),
               lambda r: (DCO_PERIODS / r["tp"] / 1e9, r["pp"] * 1000, -r["iavg"] * 1e6))


def bias_job(inp: Inputs, corner: str) -> Job:
    d = Deck(inp, "cml_bias", corner)
    d.inst("bias", "cml_bias", {"VBN": "vbn", "VDD": "vdut", "VSS": "0"})
    d.meas.append(".meas tran iref AVG i(vdut) FROM=0.5n TO=1n")
    return Job("cml_bias", corner, "iref", d.text(10e-12, 1e-9), lambda r: -r["iref"] * 1e6)


# =========================================================================== the comparisons
def comparisons(inp: Inputs, corners=("tt", "ss")) -> list[Comparison]:
    """One Comparison per (cell, corner, column) that the file fills: reports/cml.csv's figures of
    every CML cell, reports/compare.csv's of the kit references."""
    corners = tuple(corners)
    cml = inp.table(CML, "cell", corners, COLUMNS, inp.built("cml_"))
    ref = inp.table(COMPARE, "reference", corners, REF_COLUMNS)
    NOT_COMPARED.clear()
    wanted: list[tuple] = []        # (source, subject, corner, column, reported)
    empty: list[Comparison] = []    # figures the cell has, left empty in a row: failed
    for src, table, columns in ((CML, cml, COLUMNS), (COMPARE, ref, REF_COLUMNS)):
        for (cell, corner), rows in sorted(table.items()):
            for col in columns:
                vals, blank = _values(rows, col, src, cell, corner)
                wanted += [(src, cell, corner, col, v) for v in vals]
                if blank and has(cell, col):
                    empty.append(Comparison(src, cell, corner, col, None, None, columns[col]))
                elif blank:
                    NOT_COMPARED.append(f"{src} {cell} {corner} {col}")

    jobs: dict[tuple, Job] = {}

    def need(key: tuple, make: Callable[[], Job]) -> tuple:
        if key not in jobs:
            jobs[key] = make()
        return key
    plan = []                       # (wanted entry, how to get the independent value from results)
    for w in wanted:
        plan.append((w, _plan(inp, w, need)))
    results = _run(inp, list(jobs.values()))
    res = {k: results[id(j)] for k, j in jobs.items()}
    out = []
    for (src, cell, corner, col, v), get in plan:
        gate = gates.XC_FREQUENCY if (cell, col) == ("cml_dco4", "fmax_ghz") else (COLUMNS | REF_COLUMNS)[col]
        reported = v * 1000 if gate is gates.XC_FREQUENCY else v
        out.append(Comparison(src, cell, corner, col, reported, get(res), gate))
    return out + empty


def _values(rows: list[dict], col: str, src: str, cell: str, corner: str) -> tuple[list[float], bool]:
    """The distinct values of a column over the rows of one subject and corner (compare.csv repeats a
    reference beside each CML cell), and whether a row leaves it empty."""
    vals, blank = [], False
    for r in rows:
        v = number(r[col], f"{src} {cell} {corner} {col}")
        if v is None:
            blank = True
        elif v not in vals:
            vals.append(v)
    return vals, blank


def _plan(inp: Inputs, w: tuple, need) -> Callable[[dict], object]:
    """The jobs an entry needs (registered through `need`) and how its independent value follows."""
    src, cell, corner, col, v = w
    if col in ("area_um2", "ref_area_um2"):
        gds = tech.kit_path("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds") if src == COMPARE else \
            inp.layouts.get(cell)
        if gds is None:
            raise SilinkError(f"{cell}: the independent bench needs its layout (GDS), which the inputs do not name")
        a = layout_area_um2(Path(gds), cell)
        return lambda res: a
    if not has(cell, col):
        raise SilinkError(f"{CML} {cell} {corner}: {col} is filled, but the cell has no such figure")
    if cell == "cml_bias":
        k = need((cell, corner, "iref"), lambda: bias_job(inp, corner))
        return lambda res: res[k]
    if cell == "cml_dco4":
        which = "min" if col == "fmax_ghz" else "mid"
        k = need((cell, corner, which), lambda: dco_job(inp, corner, which))
        pick = {"swing_mv": lambda x: x[1], "tail_ua": lambda x: x[2], "fmax_ghz": lambda x: x[0] * 1000,
                "delay_ps": lambda x: 1e3 / (2 * DCO_STAGES * x[0])}[col]
        return lambda res: pick(res[k])
    if cell not in KINDS or (src == COMPARE) != (cell in REFS):
        raise SilinkError(f"{src} {cell} {corner}: {col} is filled, but the independent bench has no bench for "
                          f"{cell}")
    kind = KINDS[cell]
    if col in ("fmax_ghz", "ref_fmax_ghz"):
        if v <= 0:      # the search's answer when the criterion fails at its lowest rate, 0.5 GHz
            k = need((cell, corner, 0.5), lambda: rate_job(inp, cell, kind, corner, 0.5))
            return lambda res: (True, res[k])
        lo, hi = gates.XC_RATE.trial_rates(v)
        ks = [need((cell, corner, f), lambda f=f: rate_job(inp, cell, kind, corner, f)) for f in (lo, hi)]
        return lambda res: (res[ks[0]], res[ks[1]])
    if cell == "cml_buf" and col in ("swing_mv", "tail_ua"):
        k = need((cell, corner, "dc"), lambda: buf_dc_job(inp, corner))
        return lambda res: res[k][0 if col == "swing_mv" else 1]
    if cell == "cml_buf" and col == "delay_ps":
        k = need((cell, corner, "delay"), lambda: buf_delay_job(inp, corner))
        return lambda res: max(res[k].values())
    if col == "swing_mv":
        k = need((cell, corner, "slow"), lambda: swing_job(inp, cell, kind, corner))
        return lambda res: res[k]
    k = need((cell, corner, "fast"), lambda: fast_job(inp, cell, kind, corner))
    return lambda res: res[k][1 if col in ("delay_ps", "ref_delay_ps") else 0]


def _run(inp: Inputs, jobs: list[Job]) -> dict[int, object]:
    """Every job's deck (inp.jobs at once; each ngspice run single-threaded), read by its reader."""
    def one(j: Job):
        return id(j), j.read(spice.run(j.deck, inp.workdir / j.cell / j.corner / j.tag, f"{j.cell}_{j.corner}_{j.tag}"))
    order = sorted(jobs, key=lambda j: (j.cell != "cml_bbpd", -len(j.deck)))       # the longest first
    with ThreadPoolExecutor(max_workers=max(1, inp.jobs)) as pool:
        return dict(pool.map(one, order))
