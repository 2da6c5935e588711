"""Benches of the tall library's timing cells on their extracted netlists: the DCO's frequency
per code and per tail bias, the TDC stages' LSB. Corners as the Liberty files: tt = mos_tt at
1.2 V, 25 C; ss = mos_ss/res_wcs at 1.08 V, 125 C (tall_function.CORNERS).

- DCO: EN low for EN_LOW_NS, then high (a defined start); OUT loaded by DCO_LOAD_FF; the
  frequency is counted over the rising crossings of VDD/2 after SETTLE_NS.
- TDC stages: three extracted stages in a chain (the middle one sees a real stage on either
  side); ideal edges of EDGE_PS (rail to rail) into the first; the middle stage's delays are
  read between 50 % crossings, rising and falling edges averaged.
  Delay line: LSB = the stage's IN -> OUT delay. Vernier: LSB = slow-line delay (INS -> OUTS)
  minus fast-line delay (INF -> OUTF), the time the stop edge gains per stage.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from silink.characterize import sim
from silink.characterize.tall_function import CORNERS
from silink.characterize.bench import Context, Measured
from silink.errors import SilinkError
from silink.limits import gates
from silink.limits.gate import Check

EN_LOW_NS = 1.0
SETTLE_NS = 5.0
RUN_NS = 30.0
DCO_LOAD_FF = 10.0
DCO_MAXSTEP_PS = 20      # periods are ns, edges a few hundred ps
EDGE_PS = 50.0


def _header(corner: str) -> tuple[str, float]:
    c = CORNERS[corner]
    return sim.header(c.models, c.temp), c.vdd


def dco_frequency(ctx: Context, cell: str, corner: str, code: int, bits: int, vbn: float, tag: str) -> float:
    """MHz of the extracted DCO at one code and tail bias; 0.0 when it does not oscillate."""
    pex = ctx.netlist(cell)
    head, vdd = _header(corner)
    conns = {"EN": "en", "OUT": "out", "VBN": "vbn", "VDDQ": "vddq", "VDD": "vdd", "VSS": "0"}
    lines = [f"Vdd vdd 0 {vdd}", f"Vq vddq 0 {vdd}", f"Vbn vbn 0 {vbn}",
             f"Ven en 0 PWL(0 0 {EN_LOW_NS}n 0 {EN_LOW_NS + 0.05}n {vdd})", f"Cl out 0 {DCO_LOAD_FF}f"]
    for k in range(bits):
        conns[f"C{k}"] = f"c{k}"
        lines.append(f"Vc{k} c{k} 0 {vdd if code >> k & 1 else 0}")
    deck = (head + f".include {pex}\n" + "\n".join(lines) + "\n" + sim.instance("d", pex, cell, conns)
            + f"\n.tran 10p {RUN_NS}n 0 {DCO_MAXSTEP_PS}p\n")
    o = sim.run(deck, ctx.workdir / corner / tag, tag, ["v(out)"])
    t, v = o["time"], o["v(out)"] - vdd / 2
    rise, _ = sim.crossings(t, v)
    rise = rise[rise > SETTLE_NS * 1e-9]
    if len(rise) < 2:
        return 0.0
    return float((len(rise) - 1) / (rise[-1] - rise[0]) / 1e6)


def _delay(t, v, t_in: float, vdd: float) -> float:
    """Time from t_in to the next 50 % crossing of v (either direction), s."""
    r, f = sim.crossings(t, v - vdd / 2)
    after = np.concatenate([r, f])
    after = after[after > t_in]
    if not len(after):
        raise SilinkError("no output edge after the input edge")
    return float(after.min() - t_in)


def tdc_stage_delays(ctx: Context, cell: str, corner: str, lines: list[tuple[str, str]], clock: str | None,
                     tag: str) -> dict[str, float]:
    """Middle-stage delays (ps) of a three-stage chain: `lines` = [(in pin, out pin)] per line;
    every line gets one rising and one falling edge (the lines' edges 100 ps apart, so that a
    vernier's stop edge follows its start edge). `clock` (a pin) is held low."""
    pex = ctx.netlist(cell)
    head, vdd = _header(corner)
    e = EDGE_PS * 1e-3
    src, probes = [], []
    for j, (pin_in, pin_out) in enumerate(lines):
        t1 = 1.0 + 0.1 * j
        t2 = t1 + 3.0
        src.append(f"V{pin_in.lower()} {pin_in.lower()}0 0 PWL(0 0 {t1}n 0 {t1 + e}n {vdd} {t2}n {vdd} {t2 + e}n 0)")
    insts = []
    for k in range(3):
        conns = {"VDD": "vdd", "VSS": "0"}
        for pin_in, pin_out in lines:
            conns[pin_in] = f"{pin_in.lower()}{k}"
            conns[pin_out] = f"{pin_in.lower()}{k + 1}"
        others = [p for p in sim.subckt_ports(pex, cell) if p not in conns]
        for p in others:
            if p == clock:
                conns[p] = "0"
            else:
                conns[p] = f"nc_{p.lower()}{k}"
                insts.append(f"Cnc_{p.lower()}{k} nc_{p.lower()}{k} 0 2f")
        insts.append(sim.instance(f"s{k}", pex, cell, conns))
    for pin_in, _ in lines:
        insts.append(f"Cend_{pin_in.lower()} {pin_in.lower()}3 0 3f")
        probes += [f"v({pin_in.lower()}1)", f"v({pin_in.lower()}2)"]
    deck = (head + f".include {pex}\n" + f"Vdd vdd 0 {vdd}\n" + "\n".join(src + insts)
            + "\n.tran 1p 7n 0 2p\n")
    o = sim.run(deck, ctx.workdir / corner / tag, tag, probes)
    t = o["time"]
    out = {}
    for pin_in, _ in lines:
        a, z = o[f"v({pin_in.lower()}1)"], o[f"v({pin_in.lower()}2)"]
        ra, fa = sim.crossings(t, a - vdd / 2)
        ds = [_delay(t, z, float(x), vdd) for x in (ra[0], fa[0])]
        out[pin_in] = float(np.mean(ds) * 1e12)
    return out


def over(ctx: Context, fn) -> list:
    corners = list(CORNERS)
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        return list(pool.map(fn, corners))


def lsb_check(corner: str, lsb_ps: float) -> Check:
    """A TDC stage's LSB is positive (gates.LSB)."""
    return gates.LSB.check(f"LSB positive ({corner})", f"{lsb_ps:.2f} ps", lsb_ps)


def lsb_measured(ctx: Context, cell: str, lsb_of) -> Measured:
    """Rows of a TDC stage's LSB per corner, its spread ss/tt, and the check that it is positive."""
    m = Measured()
    vals = dict(zip(("tt", "ss"), over(ctx, lambda c: lsb_of(c))))
    for c, v in vals.items():
        check = lsb_check(c, v)
        m.dc.append({"corner": c, "quantity": "lsb_ps", "value": v, "low": 0.0, "high": "", "pass": check.passed})
        m.checks.append(check)
    spread = vals["ss"] / vals["tt"] if vals["tt"] > 0 else float("nan")
    m.dc.append({"corner": "ss/tt", "quantity": "lsb_ratio", "value": spread, "low": "", "high": "", "pass": ""})
    return m
