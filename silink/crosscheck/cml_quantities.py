"""The independent bench of reports/cml_dc.csv: every row at tt and ss measured again by decks
written here (own stimuli, loads, `.meas` lines) and compared with the file's value.

The CML bench (the README's definitions, "CML library"): the extracted cell on its own source `Vdut` at the
corner's VDD (kit.corners.CML: 1.2 V at tt, 1.08 V at ss), VBN from one extracted cml_bias, ideal differential
PWL inputs (level 1: VDD / VDD - 0.3 V, level 2: 0.2 V lower, 15 ps edges), a differential output loaded
by one extracted cml_buf + 5 fF per line, a CMOS output by 4 kit sg13g2_inv_1 + 5 fF; vP - vN read through
an E-source, a CMOS output at VDD / 2.
Delays (delay_meas): input zero crossing (the cause of an expected output change) to the output's,
rise and fall apart (the buffer's: cml_figures' run); probed dffm currents; R_F sweep: cml_select.
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from silink.crosscheck import cml_figures, cml_select, spice
from silink.crosscheck.cml_common import SHIFT, SWING, Bench, inst, subckt, x_device
from silink.crosscheck.cml_decks import prbs7
from silink.crosscheck.compare import Comparison
from silink.crosscheck.inputs import DC_COLUMNS, Inputs, number
from silink.errors import SilinkError
from silink.kit import corners
from silink.limits import gates

SOURCE = "reports/cml_dc.csv"
T = 1e-9
STEP, SIGN_STEP = 10e-12, 25e-12        # largest time step: timed runs, sign runs (read at settled samples)
BBPD_PHASE = {"data_early": 0.35, "data_late": 0.65}      # D changes at this fraction of the period
DCO_STOP, DCO_FROM = 8e-9, 4e-9                             # DCO run, and the start of its read window

# cell -> inputs (name, P pin, N pin, level), outputs (name, P pin, N pin or "" for CMOS)
_LATCH = ([("D", "DP", "DN", 1), ("CK", "CKP", "CKN", 2)], [("Q", "QP", "QN")])
_MUX = ([("A", "AP", "AN", 1), ("B", "BP", "BN", 1), ("S", "SP", "SN", 2)], [("Z", "ZP", "ZN")])
PORTS = {"cml_latch": _LATCH, "cml_dff": _LATCH, "cml_dffm": _LATCH, "cml_mux2": _MUX, "cml_mux2fb": _MUX,
         "cml_xor2": ([("A", "AP", "AN", 1), ("B", "BP", "BN", 2)], [("Z", "ZP", "ZN")]),
         "cml_bbpd": (_LATCH[0], [("EARLY", "EP", "EN"), ("LATE", "LP", "LN")]),
         "cml_c2c": ([("IN", "INP", "INN", 1)], [("OUT", "OUT", "")])}
# clocked cells: D's phase in the period, periods, periods skipped
CLOCKED = {"cml_latch": (0.75, 12, 2), "cml_dff": (0.5, 12, 2), "cml_dffm": (0.5, 12, 2), "cml_bbpd": (0.25, 14, 3)}
SIGN = {(1, 0): "EARLY only", (0, 1): "LATE only", (1, 1): "EARLY and LATE", (0, 0): "neither"}   # (EARLY, LATE)
TERM = {"r_diff_ohm": ("P", "N", "CM"), "r_leg_p_ohm": ("P", "CM", "N"), "r_leg_n_ohm": ("N", "CM", "P")}


# --------------------------------------------------------------------------- stimuli and the function
def _clock(n: int, per: float = T) -> list[tuple[float, int]]:
    return [(0.0, 0)] + [e for k in range(1, n + 1) for e in ((k * per, 1), ((k + 0.5) * per, 0))]


def stimulus(cell: str, phase: float | None = None) -> tuple[dict, float, float]:
    """The function pattern at a 1 ns unit interval: (input -> [(t, bit)], stop, skip). Clocked cells:
    CK rising at k T, D a PRBS7 bit per period at (k + phase) T; combinational: input i a PRBS7 bit
    (seed 0x5A + 17 i) per period at phase i / inputs."""
    data = lambda ph, seq: [(0.0 if k == 0 else (k + ph) * T, b) for k, b in enumerate(seq)]
    if cell in CLOCKED:
        ph, n, skip = CLOCKED[cell]
        return {"CK": _clock(n), "D": data(ph if phase is None else phase, prbs7(n + 1))}, (n + 0.95) * T, skip * T
    names = [i[0] for i in PORTS[cell][0]]
    return {nm: data(i / len(names), prbs7(13, 0x5A + 17 * i)) for i, nm in enumerate(names)}, 12.95 * T, T


def _function(cell: str, prev: dict, cur: dict, st: dict) -> dict:
    """Outputs after one group of simultaneous input events (None: not yet defined)."""
    rise, fall = (prev.get("CK"), cur.get("CK")) == (0, 1), (prev.get("CK"), cur.get("CK")) == (1, 0)
    if cell in ("cml_latch", "cml_dff", "cml_dffm"):          # transparent while CK high; rising edge
        if (cur["CK"] == 1) if cell == "cml_latch" else rise:
            st["Q"] = cur["D"] if cell == "cml_latch" else prev["D"]
        return {"Q": st.get("Q")}
    if cell == "cml_bbpd":
        if rise or fall:            # q1, q3, q4 at the rising edge, q2 (the edge sample) at the falling one
            st.update({"q1": prev["D"], "q3": st.get("q1"), "q4": st.get("q2")} if rise else {"q2": prev["D"]})
        x = lambda a, b: None if a is None or b is None else a ^ b
        return {"EARLY": x(st.get("q4"), st.get("q1")), "LATE": x(st.get("q3"), st.get("q4"))}
    if cell in ("cml_mux2", "cml_mux2fb"):
        return {"Z": cur["A"] if cur["S"] else cur["B"]}
    return {"Z": cur["A"] ^ cur["B"]} if cell == "cml_xor2" else {"OUT": cur["IN"]}


def expected_changes(cell: str, events: dict, skip: float) -> list[tuple[float, str, int, str, int]]:
    """(time, cause input, its new bit, output, the output's new bit) for every output change from
    `skip` on; the cause is CK where it moved, else the (first) input that moved."""
    cur, st, out, res = {}, {}, {}, []
    for t in sorted({t for ev in events.values() for t, _ in ev}):
        prev = dict(cur)
        cur.update({nm: b for nm, ev in events.items() for te, b in ev if te == t})
        new = _function(cell, prev, cur, st) if len(cur) == len(events) else {}
        moved = [nm for nm in cur if prev.get(nm) is not None and prev[nm] != cur[nm]]
        for o, v in new.items():
            if t >= skip and moved and None not in (v, out.get(o)) and v != out[o]:
                cause = "CK" if "CK" in moved else moved[0]
                res.append((t, cause, cur[cause], o, v))
        out.update(new)
    return res


def logic_bench(inp: Inputs, cell: str, corner: str, events: dict, dut=None) -> Bench:
    """The function bench of a logic cell; `dut` = (subckt name, its ports, its lines, extra pin -> net)
    replaces the extracted netlist (cml_dffm's probed copy)."""
    b = Bench(inp, cell, corner)
    name, ports = (dut[0], dut[1]) if dut else (cell, b.include(cell))
    b.dut = dut[2] if dut else []
    ins, outs = PORTS[cell]
    conns = {"VBN": "vbn", "VDD": "vdut", "VSS": "0", **(dut[3] if dut else {})}
    for nm, p, n, lv in ins:
        hi = b.vdd - (SHIFT if lv == 2 else 0.0)
        b.pwl(f"i_{p}", events[nm], hi, hi - SWING)
        b.pwl(f"i_{n}", [(t, 1 - v) for t, v in events[nm]], hi, hi - SWING)
        b.diff(f"i_{p}", f"i_{n}")
        conns[p], conns[n] = f"i_{p}", f"i_{n}"
    for nm, p, n in outs:
        conns[p] = f"o_{p}"
        if n:
            conns[n] = f"o_{n}"
            b.diff(f"o_{p}", f"o_{n}")
        b.load(f"o_{p}", f"o_{n}" if n else "")
    pins = [x for i in ins for x in i[1:3]] + [x for o in outs for x in o[1:] if x]
    b.lines.append(inst("dut", ports, name, conns, corner, need=pins))
    return b


def delay_meas(cell: str, changes, vdd: float):
    """A TRIG/TARG `.meas` per expected output change, and the reader of their results:
    delay_<in>_rise_ps and delay_<in>_fall_ps (means)."""
    ins, outs = {i[0]: i[1] for i in PORTS[cell][0]}, {o[0]: o for o in PORTS[cell][1]}
    meas, keys = [], []
    for j, (t, cause, cbit, out, obit) in enumerate(changes):
        _, p, n = outs[out]
        node, th = (f"d_o_{p}", 0.0) if n else (f"o_{p}", vdd / 2)
        meas.append(f".meas tran dl{j} TRIG v(d_i_{ins[cause]}) VAL=0 TD={t:.6g} {'RISE' if cbit else 'FALL'}=1 "
                    f"TARG v({node}) VAL={th:g} TD={t:.6g} {'RISE' if obit else 'FALL'}=1")
        keys.append((f"dl{j}", f"delay_{cause}", "rise" if obit else "fall"))

    def read(res: dict) -> dict[str, float]:
        per: dict[str, list[float]] = {}
        for name, d, way in keys:
            per.setdefault(f"{d}_{way}_ps", []).append(res[name] * 1e12)
        return {k: float(np.mean(v)) for k, v in per.items()}
    return meas, read


def dffm_probed(path: Path, cell: str = "cml_dffm"):
    """A copy of the extracted flip-flop with the source terminals of each pair (MR: gates on D, SL: on
    Q, ML / SR: on the master outputs, drains on them / on Q) on a net of their own, joined to the pair's
    common source by a 0 V probe outside the cell: (subckt name, ports, lines, extra pin -> net, probes)."""
    ports, body = subckt(path, cell)
    devs = [d for d in map(x_device, body[1:-1]) if d and "nmos" in d[2] and len(d[1]) >= 3]
    ends = lambda d: {d[1][0], d[1][2]}
    common = lambda ds: set.intersection(*[ends(d) for d in ds]) if ds else set()
    q, mr = {"QP", "QN"}, [d for d in devs if d[1][1] in ("DP", "DN")]
    master = sorted({n for d in mr for n in ends(d)} - common(mr))
    pairs = {"MR": mr, "SL": [d for d in devs if d[1][1] in q],
             "ML": [d for d in devs if d[1][1] in master and ends(d) & set(master)],
             "SR": [d for d in devs if d[1][1] in master and ends(d) & q]}
    src = {k: common(v) for k, v in pairs.items()}
    if len(master) != 2 or any(len(s) != 1 for s in src.values()) or src["SL"] != src["MR"] or src["SR"] != src["ML"]:
        raise SilinkError(f"{cell}: cannot find its MR, SL (sharing a source) and ML, SR (sharing another) in {path}")
    src = {k: next(iter(s)) for k, s in src.items()}
    names, lines = {d[0]: k for k, v in pairs.items() for d in v}, []
    for line in body[1:-1]:
        d = x_device(line)
        if d and d[0] in names:
            t, k = line.split(), names[d[0]]
            t[1:4] = [f"PS_{k}" if n.upper() == src[k] else n for n in t[1:4]]
            line = " ".join(t)
        lines.append(line)
    nodes = {**{f"PS_{k}": f"ps_{k}" for k in pairs}, src["MR"]: "pn_a", src["ML"]: "pn_b", master[0]: "m1",
             master[1]: "m2"}
    probes = [f"Vpr_{k} ps_{k} pn_{'a' if k in ('MR', 'SL') else 'b'} 0" for k in pairs]
    ports += list(nodes)
    return f"{cell}_probed", ports, [f".subckt {cell}_probed " + " ".join(ports), *lines, ".ends"], nodes, probes


# --------------------------------------------------------------------------- the decks
def logic_deck(inp: Inputs, cell: str, corner: str, label: str = ""):
    """The function run: delays per input (rise, fall); cml_dffm also its branch currents and swings.
    cml_bbpd's sign run `label` (D moved early or late): which of EARLY / LATE is high at a sample
    (every rising clock edge after 3 periods, and the end)."""
    events, stop, skip = stimulus(cell, BBPD_PHASE.get(label))
    if label:
        ts = [t for t, v in events["CK"][1:] if v == 1 and t > skip] + [stop - 1e-12]
        meas = [f".meas tran s{o}{j} FIND v(d_o_{o}P) AT={t:.6g}" for j, t in enumerate(ts) for o in "EL"]
        return (logic_bench(inp, cell, corner, events).text(f".tran 1p {stop:.6g} 0 {SIGN_STEP:g}", meas),
                lambda r: {f"{label}_sign": SIGN[tuple(any(r[f"s{o}{j}"] > 0 for j in range(len(ts))) for o in "el")]})
    meas, delays = delay_meas(cell, expected_changes(cell, events, skip), corners.cml(corner).vdd)
    tran = f".tran 1p {stop:.6g} 0 {STEP:g}"
    if cell != "cml_dffm":
        return logic_bench(inp, cell, corner, events).text(tran, meas), delays
    name, ports, lines, nodes, probes = dffm_probed(inp.netlist(cell), cell)
    b = logic_bench(inp, cell, corner, events, (name, ports, lines, nodes))
    b.lines += probes + ["Ed_m d_m 0 m1 m2 1"]
    edges = {w: [t for t, v in events["CK"][1:] if v == (w == "r") and t > skip] for w in "rf"}
    probe = [(f"i{k}", f"i(vpr_{k})") for k in ("mr", "sl", "ml", "sr")] + [("vm", "v(d_m)"), ("vq", "v(d_o_QP)")]
    meas += [f".meas tran {x}{w}{j} FIND {v} AT={t - 2e-12:.6g}" for w, ts in edges.items() for j, t in enumerate(ts)
             for x, v in probe]

    def post(r):
        at = lambda x, w: [abs(r[f"{x}{w}{j}"]) for j in range(len(edges[w]))]
        return {**delays(r), "I1_MR_ua": np.mean(at("imr", "r")) * 1e6, "I2_SL_ua": np.mean(at("isl", "r")) * 1e6,
                "I3_ML_ua": np.mean(at("iml", "f")) * 1e6, "I4_SR_ua": np.mean(at("isr", "f")) * 1e6,
                "master_swing_mv": min(at("vm", "r") + at("vm", "f")) * 1e3,
                "slave_hold_swing_mv": min(at("vq", "r")) * 1e3, "slave_read_swing_mv": min(at("vq", "f")) * 1e3}
    return b.text(tran, meas), post


def duty_deck(inp: Inputs, corner: str, ghz: float):
    """cml_c2c: high time of OUT (VDD / 2 crossings) over the period for a 50 % clock on IN, 10
    periods, the highs that start at the 3rd rising edge and later."""
    per, n = 1e-9 / ghz, 10
    ks, th = range(3, n + 1), f"{corners.cml(corner).vdd / 2:g}"
    meas = [f".meas tran h{k} TRIG v(o_OUT) VAL={th} TD={k * per:.6g} RISE=1 TARG v(o_OUT) VAL={th} "
            f"TD={(k + 0.5) * per:.6g} FALL=1" for k in ks]
    return (logic_bench(inp, "cml_c2c", corner, {"IN": _clock(n, per)}).text(
        f".tran 1p {(n + 0.9) * per:.6g} 0 {min(STEP, per / 100):.4g}", meas),
        lambda r: {f"duty_cycle_at_{ghz:g}ghz": float(np.mean([r[f"h{k}"] for k in ks])) / per})


def dco_deck(inp: Inputs, corner: str, ua: float, label: str):
    """cml_dco4 at a control current, started from unequal outputs (.ic), read from DCO_FROM to the
    end: frequency from its rising differential zero crossings, OUTP peak-to-peak, mean supply."""
    b = Bench(inp, "cml_dco4", corner)
    b.lines += [f"Ictl vdd ictl DC {ua:g}u",
                inst("dut", b.include("cml_dco4"), "cml_dco4", {"OUTP": "o_p", "OUTN": "o_n", "ICTL": "ictl",
                                                                "VBN": "vbn", "VDD": "vdut", "VSS": "0"}, corner),
                f".ic v(o_p)={b.vdd:g} v(o_n)={b.vdd - SWING / 2:g}"]
    b.diff("o_p", "o_n")
    b.load("o_p", "o_n")
    w, td = f"FROM={DCO_FROM:.6g} TO={DCO_STOP:.6g}", f"TD={DCO_FROM:.6g}"
    meas = [f".meas tran t1 WHEN v(d_o_p)=0 {td} RISE=1", f".meas tran t2 WHEN v(d_o_p)=0 {td} RISE=2",
            ".meas tran tl WHEN v(d_o_p)=0 RISE=LAST", f".meas tran vmax MAX v(o_p) {w}",
            f".meas tran vmin MIN v(o_p) {w}", f".meas tran idd AVG i(vdut) {w}"]

    def post(r):
        span = r["tl"] - r["t1"]
        return {f"freq_ghz_{label}": round(span / (r["t2"] - r["t1"])) / span / 1e9,
                f"swing_mv_{label}": (r["vmax"] - r["vmin"]) * 1e3, f"supply_ua_{label}": -r["idd"] * 1e6}
    return b.text(f".tran 1p {DCO_STOP:.6g} 0 {STEP:g}", meas), post


def buf_deck(inp: Inputs, corner: str):
    """DC: an ideal level-1 source on the DUT, held high then low; the DUT's differential output,
    high minus low; its load buffer and wire capacitance."""
    b = Bench(inp, "cml_buf", corner)
    ports = b.include("cml_buf")
    b.lines += ["Vd sd 0 0", f"Vcm cm 0 {b.vdd - SWING / 2:g}", "Eip in_p cm sd 0 0.5", "Ein in_n cm sd 0 -0.5"]
    b.lines.append(inst("dut", ports, "cml_buf", {"INP": "in_p", "INN": "in_n", "OUTP": "o_p", "OUTN": "o_n",
                                                  "VBN": "vbn", "VDD": "vdut", "VSS": "0"}, corner))
    b.diff("o_p", "o_n")
    b.load("o_p", "o_n")
    meas = [f".meas dc hi FIND v(d_o_p) AT={SWING:g}", f".meas dc lo FIND v(d_o_p) AT={-SWING:g}"]
    return (b.text(f".dc Vd {-SWING:g} {SWING:g} {SWING:g}", meas),
            lambda r: {"diff_swing_pp_mv": (r["hi"] - r["lo"]) * 1e3})


def bias_deck(inp: Inputs, corner: str):
    """The extracted cml_bias alone on VDD: its current and VBN (in mV)."""
    b = Bench(inp, "cml_bias", corner)
    b.lines.append("Vsw sw 0 0")
    return (b.text(".dc Vsw 0 1 1", [".meas dc vbn FIND v(vbn) AT=0", ".meas dc idd FIND i(vdd) AT=0"]),
            lambda r: {"iref_ua": -r["idd"] * 1e6, "vbn_v": r["vbn"] * 1e3})


def term_deck(inp: Inputs, cell: str, corner: str, q: str):
    """0.1 V forced from one pin to the other (at ground), the third pin open; VSS at ground."""
    path = inp.netlist(cell)
    hi, lo, opened = TERM[q]
    line = inst("t", subckt(path, cell)[0], cell, {"VSS": "0", hi: "a", lo: "0", opened: "open"}, corner, (hi, lo))
    pvt = corners.cml(corner)
    deck = [spice.header(pvt.models, pvt.temp).rstrip(), f".include {path}", "Va a 0 0.1", line, ".dc Va 0.1 0.2 0.1",
            ".meas dc ia FIND i(va) AT=0.1"]
    return "\n".join(deck) + "\n", lambda r: {q: 0.1 / abs(r["ia"])}


# --------------------------------------------------------------------------- the comparisons
GATES = ((r"delay_\w+_ps", gates.XC_DELAY), (r"iref_ua|I\d_\w+_ua|supply_ua_\w+", gates.XC_CURRENT),
         (r"vbn_v|\w*swing\w*_mv\w*", gates.XC_LEVEL), (r"r_\w+_ohm", gates.XC_RESISTANCE),
         (r"freq_ghz_\w+", gates.XC_FREQUENCY), (r"select_dc_gain_[\w.]+|duty_cycle_at_[\d.]+ghz", gates.XC_RATIO),
         (r"data_(early|late)_(early|late)_pulses|select_hysteresis_mv_[\w.]+", gates.XC_AGREES))


def gate_of(cell: str, corner: str, q: str):
    g = next((g for pat, g in GATES if re.fullmatch(pat, q)), None)
    if g:
        return g
    raise SilinkError(f"{cell} {corner}: the independent bench has no measurement of {SOURCE}'s quantity '{q}'")


def plan(inp: Inputs, cell: str, corner: str, qs: list[str]) -> list[tuple]:
    """(tag, deck, reader of its results) of every run the quantities `qs` of one cell and corner need."""
    out = [("buf_dc", *buf_deck(inp, corner))] if cell == "cml_buf" else []
    if cell == "cml_buf" and any(q.startswith("delay_IN_") for q in qs):    # cml_figures' buffer delay run
        j = cml_figures.buf_delay_job(inp, corner)
        out.append(("buf_delay", j.deck, lambda r, j=j: {f"delay_IN_{e}_ps": v for e, v in j.read(r).items()}))
    out += [("bias_op", *bias_deck(inp, corner))] if cell == "cml_bias" else []
    out += [(f"term_{q}", *term_deck(inp, cell, corner, q)) for q in qs if q in TERM]
    if cell in PORTS and any(q.startswith("delay_") or re.match(r"I\d_|\w+swing_mv$", q) for q in qs):
        out.append(("function", *logic_deck(inp, cell, corner)))
    labels = [lb for lb in BBPD_PHASE if cell == "cml_bbpd" and any(q.startswith(lb) for q in qs)]
    out += [(f"sign_{lb}", *logic_deck(inp, cell, corner, lb)) for lb in labels]
    ghz = [m.group(1) for q in qs if (m := re.fullmatch(r"duty_cycle_at_([\d.]+)ghz", q))]
    out += [(f"duty_{f}", *duty_deck(inp, corner, float(f))) for f in ghz]
    ctl = sorted({m.groups() for q in qs if (m := re.fullmatch(r"\w+?_(ctl_\w+?_([\d.]+)ua)", q))})
    out += [(f"dco_{lb}", *dco_deck(inp, corner, float(ua), lb)) for lb, ua in ctl]
    gains = [q for q in qs if q.startswith("select_dc_gain_")]
    out += [("select_gain", *cml_select.gain_deck(inp, corner, gains))] if gains else []
    out += [(f"select_{q[7:]}", *cml_select.hysteresis_deck(inp, corner, q)) for q in qs
            if q.startswith("select_hysteresis_mv_")]
    return out


def _values(cell: str, corner: str, q: str, value: str, table: dict, got: dict) -> tuple:
    """(the file's value, the bench's) in the gate's unit; a phase detector's row: the sign of its pair; a
    selector's hysteresis: free of it or latching."""
    m, k = re.fullmatch(r"(data_early|data_late)_\w+_pulses", q), 1000 if q == "vbn_v" or q.startswith("freq_") else 1
    try:
        if m:
            n = [float(table[(cell, corner, f"{m.group(1)}_{o}_pulses")]) > 0 for o in ("early", "late")]
            return SIGN[tuple(n)], got.get(f"{m.group(1)}_sign")
        if q.startswith("select_hysteresis_mv_"):      # the file's verdict (gates.HYSTERESIS) and the bench's
            free = gates.HYSTERESIS.passes(number(value, f"{SOURCE} {cell} {corner} {q}"))
            return cml_select.FREE if free else cml_select.LATCHES, got.get(q)
        v, mine = got.get(q), number(value, f"{SOURCE} {cell} {corner} {q}")     # empty: not measured, fails
        return None if mine is None else mine * k, None if v is None else float(v) * (1 if q == "vbn_v" else k)
    except (KeyError, ValueError):
        raise SilinkError(f"{cell} {corner}: {SOURCE} has no number for {q} (or its pair)") from None


def comparisons(inp: Inputs, corners=("tt", "ss")) -> list[Comparison]:
    """One Comparison per row of reports/cml_dc.csv at `corners`: the file's value against the
    independent bench's, in the gate's unit (an entry whose run failed is none: it fails)."""
    rows = [r for r in inp.rows(SOURCE, DC_COLUMNS) if r["corner"] in corners]
    if not rows:
        raise SilinkError(f"{SOURCE} holds no row at {', '.join(corners)}")
    table = {(r["cell"], r["corner"], r["quantity"]): r["value"] for r in rows}
    wanted: dict[tuple[str, str], list[str]] = {}
    for r in rows:
        gate_of(r["cell"], r["corner"], r["quantity"])
        wanted.setdefault((r["cell"], r["corner"]), []).append(r["quantity"])
    jobs = []
    for (cell, corner), qs in wanted.items():
        try:
            jobs += [(cell, corner, *job) for job in plan(inp, cell, corner, qs)]
        except SilinkError as e:           # name the cell and corner of what is missing
            raise SilinkError(str(e) if str(e).startswith(f"{cell} {corner}") else f"{cell} {corner}: {e}") from None

    def one(job):
        cell, corner, tag, deck, post = job
        try:
            return (cell, corner), post(spice.run(deck, inp.workdir / f"{cell}_{corner}_{tag}", tag))
        except SilinkError:        # the run failed (toolrun.ToolError, its log in the run folder)
            return (cell, corner), {}
    got: dict[tuple[str, str], dict] = {}
    with ThreadPoolExecutor(max_workers=max(1, inp.jobs)) as ex:
        for key, res in ex.map(one, sorted(jobs, key=lambda j: -len(j[3]))):
            got.setdefault(key, {}).update(res)
    return [Comparison(SOURCE, c, k, q, *_values(c, k, q, v, table, got.get((c, k), {})), gate_of(c, k, q))
            for c, k, q, v in ((r["cell"], r["corner"], r["quantity"], r["value"]) for r in rows)]
