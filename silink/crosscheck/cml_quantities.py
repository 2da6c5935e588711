"""The independent bench for reports/cml_dc.csv: every row at tt and ss measured again by decks
written here (their own stimuli, loads and `.meas` lines) and compared with the file's value.

The bench of the CML library (DEFINITIONS, "CML library"): the extracted cell on its own 1.2 V
source `Vdut`, VBN from one extracted cml_bias, ideal differential PWL inputs (level 1: 1.2 / 0.9 V,
level 2: 1.0 / 0.7 V, 15 ps edges 0-100 %), every differential output loaded by one extracted
cml_buf and 5 fF per line, a CMOS output by 4 x the kit's sg13g2_inv_1 and 5 fF. A differential
output is read through an E-source (vP - vN); a CMOS output at VDD / 2.

- delays: each expected output change (the cell's function, written here) is timed from the zero
  crossing of its causing input to the output's zero crossing (`.meas TRIG/TARG`, both searched from
  the event); rise and fall apart, each their mean. A row of the old definition (delay_<in>_ps, one
  mean) is compared with the mean of the two.
- cml_dffm branch currents: the extracted netlist is rewritten with the sources of each pair's
  devices (MR: gates D, SL: gates Q, ML / SR: gates on the master outputs, drains on the master
  outputs / on Q) joined on a net of their own, reached from the pair's common source node through a
  0 V probe source: I = |i(probe)|, 2 ps before each clock edge (CK low: MR, SL; CK high: ML, SR).
- cml_mux2fb select gain: the largest 2 mV finite difference of Zdiff against Sdiff (A high, B low,
  S swept upwards): two copies of the selector, one with S 2 mV ahead. The conventional row on the
  extracted cml_mux2, the drawn R_F on the extracted cml_mux2fb, every other R_F length on the
  cell's hand schematic (build/<cell>/<cell>.sp) with the R_F devices' length changed (0: shorted).
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from silink.crosscheck import spice
from silink.crosscheck.compare import Comparison
from silink.crosscheck.inputs import Inputs
from silink.errors import SilinkError
from silink.kit import tech
from silink.limits import gates

SOURCE = "reports/cml_dc.csv"
VDD, TEMP, SWING, SHIFT, EDGE, WIRE_F, T = 1.2, 27.0, 0.3, 0.2, 15e-12, 5e-15, 1e-9
CMOS_LOADS = 4
BBPD_PHASE = {"data_early": 0.35, "data_late": 0.65}      # D changes at this fraction of the period
DCO_STOP, DCO_FROM = 8e-9, 4e-9                             # DCO run, and the settled window's start

# cell -> inputs (name, P pin, N pin, level), outputs (name, P pin, N pin or "" for CMOS)
PORTS = {
    "cml_latch": ([("D", "DP", "DN", 1), ("CK", "CKP", "CKN", 2)], [("Q", "QP", "QN")]),
    "cml_mux2": ([("A", "AP", "AN", 1), ("B", "BP", "BN", 1), ("S", "SP", "SN", 2)], [("Z", "ZP", "ZN")]),
    "cml_xor2": ([("A", "AP", "AN", 1), ("B", "BP", "BN", 2)], [("Z", "ZP", "ZN")]),
    "cml_bbpd": ([("D", "DP", "DN", 1), ("CK", "CKP", "CKN", 2)], [("EARLY", "EP", "EN"), ("LATE", "LP", "LN")]),
    "cml_c2c": ([("IN", "INP", "INN", 1)], [("OUT", "OUT", "")]),
}
PORTS["cml_dff"] = PORTS["cml_dffm"] = PORTS["cml_latch"]
PORTS["cml_mux2fb"] = PORTS["cml_mux2"]
CLOCKED = {"cml_latch": (0.75, 12, 2), "cml_dff": (0.5, 12, 2), "cml_dffm": (0.5, 12, 2), "cml_bbpd": (0.25, 14, 3)}


# --------------------------------------------------------------------------- stimuli and the function
def prbs7(n: int, seed: int = 0x5A) -> list[int]:
    s, out = seed & 0x7F or 1, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out.append(b)
    return out


def _clock(n: int, per: float = T) -> list[tuple[float, int]]:
    return [(0.0, 0)] + [e for k in range(1, n + 1) for e in ((k * per, 1), ((k + 0.5) * per, 0))]


def _data(phase: float, seq: list[int]) -> list[tuple[float, int]]:
    return [(0.0 if k == 0 else (k + phase) * T, b) for k, b in enumerate(seq)]


def stimulus(cell: str, phase: float | None = None) -> tuple[dict, float, float]:
    """The function pattern at a 1 ns unit interval: (input -> [(t, bit)], stop, skip). Clocked cells:
    CK rising at k T, D a PRBS7 bit per period at (k + phase) T; combinational: input i a PRBS7 bit
    (seed 0x5A + 17 i) per period at phase i / inputs."""
    if cell in CLOCKED:
        ph, n, skip = CLOCKED[cell]
        ph = ph if phase is None else phase
        return {"CK": _clock(n), "D": _data(ph, prbs7(n + 1))}, (n + 0.95) * T, skip * T
    names = [i[0] for i in PORTS[cell][0]]
    ev = {nm: _data(i / len(names), prbs7(13, 0x5A + 17 * i)) for i, nm in enumerate(names)}
    return ev, 12.95 * T, T


def _function(cell: str, prev: dict, cur: dict, st: dict) -> dict:
    """Outputs after one group of simultaneous input events (None: not yet defined)."""
    rise = prev.get("CK") == 0 and cur.get("CK") == 1
    fall = prev.get("CK") == 1 and cur.get("CK") == 0
    if cell == "cml_latch":
        if cur["CK"] == 1:
            st["Q"] = cur["D"]
        return {"Q": st.get("Q")}
    if cell in ("cml_dff", "cml_dffm"):
        if rise:
            st["Q"] = prev["D"]
        return {"Q": st.get("Q")}
    if cell == "cml_bbpd":
        if rise:
            st["q1"], st["q3"], st["q4"] = prev["D"], st.get("q1"), st.get("q2")
        if fall:
            st["q2"] = prev["D"]
        x = lambda a, b: None if a is None or b is None else a ^ b
        return {"EARLY": x(st.get("q4"), st.get("q1")), "LATE": x(st.get("q3"), st.get("q4"))}
    if cell in ("cml_mux2", "cml_mux2fb"):
        return {"Z": cur["A"] if cur["S"] else cur["B"]}
    if cell == "cml_xor2":
        return {"Z": cur["A"] ^ cur["B"]}
    return {"OUT": cur["IN"]}


def expected_changes(cell: str, events: dict, skip: float) -> list[tuple[float, str, int, str, int]]:
    """(time, cause input, its new bit, output, the output's new bit) for every output change from
    `skip` on; the cause is CK where it moved, else the one input that moved."""
    times = sorted({t for ev in events.values() for t, _ in ev})
    cur, st, out, res = {}, {}, {}, []
    for t in times:
        prev = dict(cur)
        cur.update({nm: b for nm, ev in events.items() for te, b in ev if te == t})
        new = _function(cell, prev, cur, st) if len(cur) == len(events) else {}
        moved = [nm for nm in cur if prev.get(nm) is not None and prev[nm] != cur[nm]]
        for o, v in new.items():
            if t >= skip and v is not None and out.get(o) is not None and v != out[o] and moved:
                cause = "CK" if "CK" in moved else moved[0]
                res.append((t, cause, cur[cause], o, v))
        out.update(new)
    return res


# --------------------------------------------------------------------------- netlists
def _lines(path: Path) -> list[str]:
    out: list[str] = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:]
        else:
            out.append(raw)
    return out


def subckt(path: Path, name: str) -> tuple[list[str], list[str]]:
    """(ports, the lines from .subckt to .ends) of subcircuit `name` in `path`."""
    lines = _lines(path)
    head = [i for i, l in enumerate(lines) if l.split()[:2] and [w.lower() for w in l.split()[:2]] == [".subckt", name.lower()]]
    if not head:
        raise SilinkError(f"{name}: no .subckt {name} in {path}")
    end = next((j for j in range(head[0], len(lines)) if lines[j].split()[:1] and lines[j].split()[0].lower() == ".ends"), None)
    if end is None:
        raise SilinkError(f"{name}: .subckt {name} in {path} has no .ends")
    return [p for p in lines[head[0]].split()[2:] if "=" not in p], lines[head[0]:end + 1]


def _device(line: str) -> tuple[str, list[str], str, dict] | None:
    """An X line as (name, nets, model, parameters); None for anything else."""
    t = line.split()
    if not t or not t[0].upper().startswith("X"):
        return None
    pos = [w for w in t[1:] if "=" not in w]
    return t[0], pos[:-1], pos[-1].lower(), dict(w.lower().split("=", 1) for w in t if "=" in w)


def _si(s: str) -> float:
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", s.lower())
    if not m:
        raise SilinkError(f"cannot read the number '{s}'")
    return float(m.group(1)) * {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
                                None: 1.0}[m.group(2)]


def inst(name: str, ports: list[str], cell: str, conns: dict, corner: str = "") -> str:
    missing = [p for p in ports if p.upper() not in conns]
    if missing:
        raise SilinkError(f"{cell} {corner}: the bench has no net for its pin(s) {', '.join(missing)}")
    return f"X{name} " + " ".join(conns[p.upper()] for p in ports) + f" {cell}"


def _need_pins(cell: str, corner: str, ports: list[str], pins) -> None:
    missing = sorted(set(p.upper() for p in pins) - set(p.upper() for p in ports))
    if missing:
        raise SilinkError(f"{cell} {corner}: its extracted netlist has no pin {', '.join(missing)}")


# --------------------------------------------------------------------------- the common bench
class Bench:
    """Supplies, bias, DUT, stimuli and loads of one deck; `lines` collects the circuit."""

    def __init__(self, inp: Inputs, cell: str, corner: str, dut_lines: list[str] | None = None):
        self.inp, self.cell, self.corner = inp, cell, corner
        self.bias = inp.netlist("cml_bias")
        self.files = {self.bias}
        self.lines = [f"Vdd vdd 0 {VDD}", f"Vdut vdut 0 {VDD}",
                      inst("bias", subckt(self.bias, "cml_bias")[0], "cml_bias", {"VBN": "vbn", "VDD": "vdd", "VSS": "0"})]
        self.dut_lines = dut_lines or []
        self.k = 0

    def include(self, cell: str) -> list[str]:
        p = self.inp.netlist(cell)
        self.files.add(p)
        return subckt(p, cell)[0]

    def pwl(self, node: str, events: list[tuple[float, int]], hi: float, lo: float) -> None:
        lv = lambda b: hi if b else lo
        pts = [(0.0, lv(events[0][1]))]
        for (t0, b0), (t, b) in zip(events, events[1:]):
            if b != b0:
                pts += [(t, lv(b0)), (t + EDGE, lv(b))]
        self.lines.append(f"V{node} {node} 0 PWL(" + " ".join(f"{t:.6g} {v:.4f}" for t, v in pts) + ")")

    def diff_input(self, p: str, n: str, level: int, events) -> None:
        hi = VDD - (SHIFT if level == 2 else 0.0)
        self.pwl(f"i_{p}", events, hi, hi - SWING)
        self.pwl(f"i_{n}", [(t, 1 - b) for t, b in events], hi, hi - SWING)
        self.diff(f"i_{p}", f"i_{n}")

    def diff(self, p: str, n: str) -> str:
        """An E-source reading vP - vN on node d_<p>."""
        self.lines.append(f"Ed_{p} d_{p} 0 {p} {n} 1")
        return f"d_{p}"

    def load(self, p: str, n: str = "") -> None:
        self.k += 1
        if n:
            ports = self.include("cml_buf")
            self.lines += [inst(f"load{self.k}", ports, "cml_buf", {"INP": p, "INN": n, "OUTP": f"lp{self.k}",
                                                                     "OUTN": f"ln{self.k}", "VBN": "vbn", "VDD": "vdd",
                                                                     "VSS": "0"}),
                           f"Cw{self.k}n {n} 0 {WIRE_F:g}"]
        else:
            lib = tech.kit_path("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
            self.files.add(lib)
            ports = subckt(lib, "sg13g2_inv_1")[0]
            self.lines += [inst(f"inv{self.k}_{i}", ports, "sg13g2_inv_1", {"A": p, "Y": f"y{self.k}_{i}",
                                                                            "VDD": "vdd", "VSS": "0"})
                           for i in range(CMOS_LOADS)]
        self.lines.append(f"Cw{self.k}p {p} 0 {WIRE_F:g}")

    def text(self, analysis: str, meas: list[str]) -> str:
        inc = [f".include {f}" for f in sorted(map(str, self.files))]
        return "\n".join([spice.header(self.corner, TEMP).rstrip(), *inc, *self.dut_lines, *self.lines, analysis,
                          *meas]) + "\n"


def logic_bench(inp: Inputs, cell: str, corner: str, events: dict, dut: tuple[str, list[str], dict] | None = None) -> Bench:
    """The function bench of a logic cell; `dut` = (subckt name, its lines, extra pin -> net) replaces
    the extracted netlist (cml_dffm's probed copy)."""
    b = Bench(inp, cell, corner, dut[1] if dut else None)
    ports = subckt(b.dut_path(cell), cell)[0] if not dut else subckt_ports(dut[1])
    ins, outs = PORTS[cell]
    conns = {"VBN": "vbn", "VDD": "vdut", "VSS": "0", **({k.upper(): v for k, v in dut[2].items()} if dut else {})}
    _need_pins(cell, corner, ports, [x for i in ins for x in i[1:3]] + [x for o in outs for x in o[1:] if x])
    for nm, p, n, lv in ins:
        b.diff_input(p, n, lv, events[nm])
        conns[p], conns[n] = f"i_{p}", f"i_{n}"
    for nm, p, n in outs:
        conns[p] = f"o_{p}"
        if n:
            conns[n] = f"o_{n}"
            b.diff(f"o_{p}", f"o_{n}")
        b.load(f"o_{p}", f"o_{n}" if n else "")
    b.lines.append(inst("dut", ports, dut[0] if dut else cell, conns, corner))
    return b


def _dut_path(self: Bench, cell: str) -> Path:
    p = self.inp.netlist(cell)
    self.files.add(p)
    return p


Bench.dut_path = _dut_path


def subckt_ports(lines: list[str]) -> list[str]:
    return [p for p in lines[0].split()[2:] if "=" not in p]


def _out_node(cell: str, out: str) -> tuple[str, float]:
    """The node and threshold read for output `out` (a CMOS output at VDD / 2)."""
    _, p, n = next(o for o in PORTS[cell][1] if o[0] == out)
    return (f"d_o_{p}", 0.0) if n else (f"o_{p}", VDD / 2)


def delay_meas(cell: str, changes) -> tuple[list[str], list[tuple[str, str, str]]]:
    ins = {i[0]: i for i in PORTS[cell][0]}
    meas, keys = [], []
    for j, (t, cause, cbit, out, obit) in enumerate(changes):
        node, th = _out_node(cell, out)
        meas.append(f".meas tran dl{j} TRIG v(d_i_{ins[cause][1]}) VAL=0 TD={t:.6g} {'RISE' if cbit else 'FALL'}=1 "
                    f"TARG v({node}) VAL={th:g} TD={t:.6g} {'RISE' if obit else 'FALL'}=1")
        keys.append((f"dl{j}", cause, "rise" if obit else "fall"))
    return meas, keys


def delays_of(res: dict, keys) -> dict[str, float]:
    """delay_<in>_rise_ps / _fall_ps: means; delay_<in>_ps: the mean of the two."""
    per: dict[str, list[float]] = {}
    for name, cause, way in keys:
        per.setdefault(f"delay_{cause}_{way}_ps", []).append(res[name] * 1e12)
    out = {k: float(np.mean(v)) for k, v in per.items()}
    for cause in {k[1] for k in keys}:
        r, f = out.get(f"delay_{cause}_rise_ps"), out.get(f"delay_{cause}_fall_ps")
        if r is not None and f is not None:
            out[f"delay_{cause}_ps"] = (r + f) / 2
    return out


# --------------------------------------------------------------------------- cml_dffm: probed pairs
def dffm_probed(path: Path, cell: str = "cml_dffm") -> tuple[str, list[str], dict, list[str], tuple[str, str]]:
    """A copy of the extracted flip-flop whose pairs' sources reach their common node through probes:
    (subckt name, its lines, extra pin -> net, top-level probe lines, the master output nets)."""
    ports, body = subckt(path, cell)
    devs = [d for d in map(_device, body[1:-1]) if d and "nmos" in d[2] and len(d[1]) >= 3]
    up = lambda s: s.upper()
    q, d_in = {"QP", "QN"}, {"DP", "DN"}
    mr = [d for d in devs if up(d[1][1]) in d_in]
    master = sorted({up(n) for d in mr for n in (d[1][0], d[1][2])} - _common(mr))
    pairs = {"MR": mr,
             "SL": [d for d in devs if up(d[1][1]) in q],
             "ML": [d for d in devs if up(d[1][1]) in master and {up(d[1][0]), up(d[1][2])} & set(master)],
             "SR": [d for d in devs if up(d[1][1]) in master and {up(d[1][0]), up(d[1][2])} & q]}
    if len(master) != 2 or not all(pairs.values()):
        raise SilinkError(f"{cell}: cannot find its MR, SL, ML and SR pairs in {path}")
    src = {k: _common(v) for k, v in pairs.items()}
    if any(len(s) != 1 for s in src.values()):
        raise SilinkError(f"{cell}: a pair without one common source node in {path}")
    src = {k: next(iter(s)) for k, s in src.items()}
    names = {d[0]: k for k, v in pairs.items() for d in v}
    lines = []
    for line in body[1:-1]:
        d = _device(line)
        if d and d[0] in names:
            k = names[d[0]]
            t = line.split()
            t[1:4] = [f"PS_{k}" if up(n) == src[k] else n for n in t[1:4]]
            line = " ".join(t)
        lines.append(line)
    nodes = {**{f"PS_{k}": f"ps_{k.lower()}" for k in pairs}, **{src[k]: f"pn_{k.lower()}" for k in ("MR", "ML")},
             master[0]: "m1", master[1]: "m2"}
    head = f".subckt {cell}_probed " + " ".join(ports + list(nodes))
    probes = [f"Vpr_{k.lower()} ps_{k.lower()} pn_{'mr' if src[k] == src['MR'] else 'ml'} 0" for k in pairs]
    if src["SL"] != src["MR"] or src["SR"] != src["ML"]:
        raise SilinkError(f"{cell}: MR and SL (or ML and SR) do not share a source node in {path}")
    return f"{cell}_probed", [head, *lines, f".ends {cell}_probed"], nodes, probes, ("m1", "m2")


def _common(devs) -> set[str]:
    sets = [{n.upper() for n in (d[1][0], d[1][2])} for d in devs]
    return set.intersection(*sets) if sets else set()


# --------------------------------------------------------------------------- the decks
def logic_deck(inp: Inputs, cell: str, corner: str) -> tuple[str, object]:
    """The function run: delays per input (rise, fall); cml_dffm also its branch currents and swings."""
    events, stop, skip = stimulus(cell)
    changes = expected_changes(cell, events, skip)
    meas, keys = delay_meas(cell, changes)
    if cell != "cml_dffm":
        b = logic_bench(inp, cell, corner, events)
        return b.text(f".tran 1p {stop:.6g} 0 4p", meas), lambda r: delays_of(r, keys)
    name, lines, nodes, probes, (m1, m2) = dffm_probed(inp.netlist(cell), cell)
    b = logic_bench(inp, cell, corner, events, (name, lines, nodes))
    b.lines += probes + [f"Ed_m d_m 0 {m1} {m2} 1"]
    rises = [t for t, v in events["CK"][1:] if v == 1 and t > skip]
    falls = [t for t, v in events["CK"][1:] if v == 0 and t > skip]
    for way, ts in (("r", rises), ("f", falls)):
        for j, t in enumerate(ts):
            at = f"AT={t - 2e-12:.6g}"
            meas += [f".meas tran {x}{way}{j} FIND {v} {at}" for x, v in
                     (("imr", "i(vpr_mr)"), ("isl", "i(vpr_sl)"), ("iml", "i(vpr_ml)"), ("isr", "i(vpr_sr)"),
                      ("vm", "v(d_m)"), ("vq", "v(d_o_QP)"))]

    def post(r):
        out = delays_of(r, keys)
        mean = lambda x, w, n: float(np.mean([abs(r[f"{x}{w}{j}"]) for j in range(n)]))
        least = lambda x, w, n: min(abs(r[f"{x}{w}{j}"]) for j in range(n)) * 1e3
        nr, nf = len(rises), len(falls)
        out.update({"I1_MR_ua": mean("imr", "r", nr) * 1e6, "I2_SL_ua": mean("isl", "r", nr) * 1e6,
                    "I3_ML_ua": mean("iml", "f", nf) * 1e6, "I4_SR_ua": mean("isr", "f", nf) * 1e6,
                    "master_swing_mv": min(least("vm", "r", nr), least("vm", "f", nf)),
                    "slave_hold_swing_mv": least("vq", "r", nr), "slave_read_swing_mv": least("vq", "f", nf)})
        return out
    return b.text(f".tran 1p {stop:.6g} 0 4p", meas), post


def bbpd_sign_deck(inp: Inputs, corner: str, label: str) -> tuple[str, object]:
    """EARLY and LATE sampled at every rising clock edge after 3 periods (and at the end)."""
    events, stop, skip = stimulus("cml_bbpd", BBPD_PHASE[label])
    b = logic_bench(inp, "cml_bbpd", corner, events)
    ts = [t for t, v in events["CK"][1:] if v == 1 and t > skip] + [stop]
    meas = [f".meas tran s{o}{j} FIND v(d_o_{pin}) AT={t:.6g}" for j, t in enumerate(ts) for o, pin in
            (("e", "EP"), ("l", "LP"))]

    def post(r):
        n = {o: sum(r[f"s{o}{j}"] > 0 for j in range(len(ts))) for o in "el"}
        return {f"{label}_sign": sign_text(n["e"], n["l"])}
    return b.text(f".tran 1p {stop:.6g} 0 4p", meas), post


def sign_text(early: float, late: float) -> str:
    return {(True, False): "EARLY only", (False, True): "LATE only", (True, True): "EARLY and LATE"}.get(
        (early > 0, late > 0), "neither")


def duty_deck(inp: Inputs, corner: str, ghz: float) -> tuple[str, object]:
    """cml_c2c: high time of OUT (VDD / 2 crossings) over the period for a 50 % clock on IN, 10
    periods, from the 3rd rising edge on."""
    per, n = 1e-9 / ghz, 10
    b = logic_bench(inp, "cml_c2c", corner, {"IN": _clock(n, per)})
    ks = range(3, n + 1)
    meas = [f".meas tran h{k} TRIG v(o_OUT) VAL={VDD / 2:g} TD={k * per:.6g} RISE=1 TARG v(o_OUT) VAL={VDD / 2:g} "
            f"TD={(k + 0.5) * per:.6g} FALL=1" for k in ks]
    return (b.text(f".tran 1p {(n + 0.9) * per:.6g} 0 {per / 250:.4g}", meas),
            lambda r: {f"duty_cycle_at_{ghz:g}ghz": float(np.mean([r[f"h{k}"] for k in ks])) / per})


def dco_deck(inp: Inputs, corner: str, ua: float, label: str) -> tuple[str, object]:
    """cml_dco4 at a control current: started from unequal outputs (.ic), read from DCO_FROM to the end:
    frequency from its rising differential zero crossings, single-ended OUTP peak-to-peak, mean supply."""
    b = Bench(inp, "cml_dco4", corner)
    ports = subckt(b.dut_path("cml_dco4"), "cml_dco4")[0]
    _need_pins("cml_dco4", corner, ports, ["OUTP", "OUTN", "ICTL"])
    b.lines += [f"Ictl vdd ictl DC {ua:g}u",
                inst("dut", ports, "cml_dco4", {"OUTP": "o_p", "OUTN": "o_n", "ICTL": "ictl", "VBN": "vbn",
                                                "VDD": "vdut", "VSS": "0"}, corner),
                ".ic v(o_p)=1.2 v(o_n)=0.95"]
    b.diff("o_p", "o_n")
    b.load("o_p", "o_n")
    w = f"FROM={DCO_FROM:.6g} TO={DCO_STOP:.6g}"
    meas = [f".meas tran t1 WHEN v(d_o_p)=0 TD={DCO_FROM:.6g} RISE=1",
            f".meas tran t2 WHEN v(d_o_p)=0 TD={DCO_FROM:.6g} RISE=2",
            ".meas tran tl WHEN v(d_o_p)=0 RISE=LAST",
            f".meas tran vmax MAX v(o_p) {w}", f".meas tran vmin MIN v(o_p) {w}", f".meas tran idd AVG i(vdut) {w}"]

    def post(r):
        cycles = round((r["tl"] - r["t1"]) / (r["t2"] - r["t1"]))
        return {f"freq_ghz_{label}": cycles / (r["tl"] - r["t1"]) / 1e9, f"swing_mv_{label}": (r["vmax"] - r["vmin"]) * 1e3,
                f"supply_ua_{label}": -r["idd"] * 1e6}
    return b.text(f".tran 1p {DCO_STOP:.6g} 0 2p", meas), post


def buf_deck(inp: Inputs, corner: str) -> tuple[str, object]:
    """DC: a first cml_buf (DRV) from an ideal source at level 1, input high then low; the DUT's
    differential output high minus low; its own load buffer and wire capacitance."""
    b = Bench(inp, "cml_buf", corner)
    ports = subckt(b.dut_path("cml_buf"), "cml_buf")[0]
    cm = VDD - SWING / 2
    b.lines += [f"Vd sd 0 0", f"Vcm cm 0 {cm:g}", "Eip in_p cm sd 0 0.5", "Ein in_n cm sd 0 -0.5"]
    for name, i, o, vdd in (("drv", "in", "a", "vdd"), ("dut", "a", "o", "vdut")):
        b.lines.append(inst(name, ports, "cml_buf", {"INP": f"{i}_p", "INN": f"{i}_n", "OUTP": f"{o}_p",
                                                     "OUTN": f"{o}_n", "VBN": "vbn", "VDD": vdd, "VSS": "0"}, corner))
    b.diff("o_p", "o_n")
    b.load("o_p", "o_n")
    meas = [f".meas dc hi FIND v(d_o_p) AT={SWING:g}", f".meas dc lo FIND v(d_o_p) AT={-SWING:g}"]
    return b.text(f".dc Vd {-SWING:g} {SWING:g} {SWING:g}", meas), lambda r: {"diff_swing_pp_mv": (r["hi"] - r["lo"]) * 1e3}


def bias_deck(inp: Inputs, corner: str) -> tuple[str, object]:
    b = Bench(inp, "cml_bias", corner)
    b.lines.append("Vsw sw 0 0")
    return (b.text(".dc Vsw 0 1 1", [".meas dc vbn FIND v(vbn) AT=0", ".meas dc idd FIND i(vdd) AT=0"]),
            lambda r: {"iref_ua": -r["idd"] * 1e6, "vbn_v": r["vbn"] * 1e3})


TERM = {"r_diff_ohm": ("P", "N", "CM"), "r_leg_p_ohm": ("P", "CM", "N"), "r_leg_n_ohm": ("N", "CM", "P")}


def term_deck(inp: Inputs, cell: str, corner: str, q: str) -> tuple[str, object]:
    """0.1 V forced from one pin to ground at the other, the third pin open."""
    path = inp.netlist(cell)
    ports = subckt(path, cell)[0]
    hi, lo, opened = TERM[q]
    _need_pins(cell, corner, ports, [hi, lo])
    conns = {"VSS": "0", hi: "a", lo: "0", opened: "open"}
    deck = "\n".join([spice.header(corner, TEMP).rstrip(), f".include {path}", "Va a 0 0.1",
                      inst("t", ports, cell, conns, corner), ".dc Va 0.1 0.2 0.1", ".meas dc ia FIND i(va) AT=0.1"])
    return deck + "\n", lambda r: {q: 0.1 / abs(r["ia"])}


# --------------------------------------------------------------------------- cml_mux2fb: select gain
def _rf_devices(devs) -> tuple[list, list[str]]:
    """The R_F resistors (rppd on the feedback pair's sources) and those source nets; the feedback
    pair: devices gated by ZP / ZN."""
    fb = [d for d in devs if "nmos" in d[2] and d[1][1].upper() in ("ZP", "ZN")]
    srcs = {n.upper() for d in fb for n in (d[1][0], d[1][2])} - {"ZP", "ZN"}
    return [d for d in devs if d[2] == "rppd" and {n.upper() for n in d[1][:2]} & srcs], sorted(srcs)


def drawn_rf_um(path: Path, cell: str = "cml_mux2fb") -> float:
    devs = [d for d in map(_device, subckt(path, cell)[1]) if d]
    rf, srcs = _rf_devices(devs)
    if not srcs:
        raise SilinkError(f"{cell}: no feedback pair (devices gated by ZP / ZN) in {path}")
    return round(_si(rf[0][3]["l"]) * 1e6, 3) if rf else 0.0


def rf_variant(path: Path, l_um: float, cell: str = "cml_mux2fb") -> tuple[str, list[str]]:
    """The hand schematic with each R_F device `l_um` long (0: shorted), renamed."""
    ports, body = subckt(path, cell)
    rf, _ = _rf_devices([d for d in map(_device, body) if d])
    if not rf:
        raise SilinkError(f"{cell}: no R_F device in its schematic {path}")
    name, names, out = f"{cell}_rf{l_um:g}".replace(".", "p"), {d[0] for d in rf}, []
    for line in body[1:-1]:
        d = _device(line)
        if d and d[0] in names:
            line = (f"V{d[0]} {d[1][0]} {d[1][1]} 0" if l_um == 0 else
                    re.sub(r"\bl=\S+", f"l={l_um:g}u", line, flags=re.I))
        out.append(line)
    return name, [f".subckt {name} " + " ".join(ports), *out, f".ends {name}"]


def gain_deck(inp: Inputs, corner: str, rows: list[str]) -> tuple[str, object]:
    """One DC sweep for every gain row: A high, B low (level 1), S = 0.85 V +- Sdiff / 2 (level 2) from
    -0.15 to +0.15 V; each selector twice, the second copy's Sdiff 2 mV ahead."""
    b = Bench(inp, "cml_mux2fb", corner)
    drawn = drawn_rf_um(b.dut_path("cml_mux2fb"))
    cm, hi, lo = VDD - SHIFT - SWING / 2, VDD, VDD - SWING
    b.lines += [f"Vs sd 0 0", f"Vcm scm 0 {cm:g}", f"Vah ah 0 {hi:g}", f"Val al 0 {lo:g}"]
    sch = inp.netlist("cml_mux2fb").parent.parent / "cml_mux2fb.sp"
    for q in rows:
        if q == "select_dc_gain_conventional":
            name, ports = "cml_mux2", subckt(b.dut_path("cml_mux2"), "cml_mux2")[0]
        else:
            m = re.fullmatch(r"select_dc_gain_rf_([\d.]+)um", q)
            l_um = float(m.group(1))
            if abs(l_um - drawn) < 1e-6:
                name, ports = "cml_mux2fb", subckt(b.dut_path("cml_mux2fb"), "cml_mux2fb")[0]
            else:
                if not sch.is_file():
                    raise SilinkError(f"cml_mux2fb {corner}: {q} needs the hand schematic {sch} (R_F {l_um:g} um is "
                                      f"not the drawn {drawn:g} um)")
                name, lines = rf_variant(sch, l_um)
                b.dut_lines += lines
                ports = subckt_ports(lines)
        tag = re.sub(r"\W", "", q.replace("select_dc_gain_", "")).lower()
        for c, ahead in ((1, 0.0), (2, 0.002)):
            s = f"{tag}{c}"
            b.lines += [f"Esp_{s} sp_{s} scm sd 0 0.5", f"Esn_{s} sn_{s} scm sd 0 -0.5"]
            if ahead:
                b.lines += [f"Vah_{s} sq_{s} sd {ahead:g}", f"Esp_{s}b spb_{s} scm sq_{s} 0 0.5",
                            f"Esn_{s}b snb_{s} scm sq_{s} 0 -0.5"]
            sp, sn = (f"spb_{s}", f"snb_{s}") if ahead else (f"sp_{s}", f"sn_{s}")
            b.lines.append(inst(s, ports, name, {"AP": "ah", "AN": "al", "BP": "al", "BN": "ah", "SP": sp, "SN": sn,
                                                 "ZP": f"zp_{s}", "ZN": f"zn_{s}", "VBN": "vbn", "VDD": "vdd",
                                                 "VSS": "0"}, corner))
        b.lines.append(f"Bg_{tag} g_{tag} 0 V=(v(zp_{tag}2)-v(zn_{tag}2)-v(zp_{tag}1)+v(zn_{tag}1))/0.002")
    tags = {q: re.sub(r"\W", "", q.replace("select_dc_gain_", "")).lower() for q in rows}
    meas = [f".meas dc g_{t} MAX v(g_{t})" for t in tags.values()]
    return b.text(".dc Vs -0.15 0.148 0.001", meas), lambda r: {q: r[f"g_{t}"] for q, t in tags.items()}
