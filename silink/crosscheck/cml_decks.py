"""Decks of the independent CML bench (crosscheck.cml_figures), written from the README's definitions ("CML
library"): the cells' ports and Verilog models' logic, the stimulus patterns, the bench (own
supply Vdut, one extracted cml_bias, ideal differential PWL inputs, the standard loads) and the
`.meas` lines that read samples, crossings and currents. No code comes from the characterizer: the
patterns and the models' logic are written after the definitions (the few stimulus parameters they
leave open are the build's: see SEED_B).
"""
from __future__ import annotations

import functools
from dataclasses import dataclass, field
from pathlib import Path

from silink.crosscheck import spice
from silink.crosscheck.inputs import Inputs
from silink.errors import SilinkError
from silink.kit import corners, tech

PS = 1e-12
EDGE = 15e-12                   # 0-100 % edge of every ideal source; its 50 % point is EDGE / 2 after the event
SWING = 0.300                   # the library's stated swing: level 1 = VDD .. VDD - SWING
SHIFT = 0.2                     # level 2 = level 1 shifted down
WIRE = "5f"                     # wire capacitance per output line
CMOS_STATED = 0.95              # a CMOS output's stated swing: 0.95 x the corner's VDD
SETTLE = 0.9                    # rate criterion: every |sample| >= SETTLE x the stated swing
SKIP = 2                        # periods skipped before any sample
# the README's definitions names no seed for a second data input nor the flip-flops' data phase: the bench takes
# the build's (selector B: 0x33, XOR B: 0x5A + 17; flip-flop data changing with the falling clock edge),
# since a rate criterion over 8 periods and a CMOS supply current depend on the data
SEED_B = {"serial": 0x33, "pair": 0x6B}    # the second data input's PRBS7 seed (A's: 0x5A)
BEFORE = 1 * PS                 # a sample is taken this long before the event that ends its interval


@dataclass(frozen=True)
class Port:
    name: str                   # logical name (the Verilog model's)
    p: str                      # true pin
    n: str = ""                 # complement pin; "" for a CMOS pin
    level: int = 1              # 1 or 2 (CML levels); a CMOS pin swings 0 .. VDD


@dataclass(frozen=True)
class Kind:
    """A cell (or kit reference) as the bench sees it."""
    subckt: str                 # the extracted netlist's subckt (also the key of Inputs.netlists)
    inputs: tuple
    outputs: tuple
    model: str                  # latch, dff, mux, xor, bbpd, wire
    pattern: str                # clocked:<phase>, serial, pair, bits
    delay_from: str
    stated_mv: float | None = SWING * 1000      # None: a CMOS output (CMOS_STATED x VDD)
    sample_on: str = "all"      # all (before every event), S (before each S edge), CK+ (each rising CK edge)
    fixed: dict = field(default_factory=dict)    # further pins of the DUT -> net
    cml: bool = True            # CML levels, cml_buf loads; False: kit cell (CMOS levels, itself as its load)
    divider: bool = False       # fmax by the divide-by-two criterion


_D, _CK = Port("D", "DP", "DN"), Port("CK", "CKP", "CKN", 2)
_Q = (Port("Q", "QP", "QN"),)
_MUX_IN = (Port("A", "AP", "AN"), Port("B", "BP", "BN"), Port("S", "SP", "SN", 2))
_Z = (Port("Z", "ZP", "ZN"),)
KINDS = {
    "cml_latch": Kind("cml_latch", (_D, _CK), _Q, "latch", "clocked:0.75", "CK"),
    "cml_dff": Kind("cml_dff", (_D, _CK), _Q, "dff", "clocked:0.5", "CK", divider=True),
    "cml_dffm": Kind("cml_dffm", (_D, _CK), _Q, "dff", "clocked:0.5", "CK", stated_mv=150.0, divider=True),
    "cml_mux2": Kind("cml_mux2", _MUX_IN, _Z, "mux", "serial", "S", sample_on="S"),
    "cml_mux2fb": Kind("cml_mux2fb", _MUX_IN, _Z, "mux", "serial", "S", sample_on="S"),
    "cml_xor2": Kind("cml_xor2", (Port("A", "AP", "AN"), Port("B", "BP", "BN", 2)), _Z, "xor", "pair", "A"),
    "cml_bbpd": Kind("cml_bbpd", (_D, _CK), (Port("EARLY", "EP", "EN"), Port("LATE", "LP", "LN")), "bbpd",
                     "clocked:0.25", "CK", sample_on="CK+"),
    "cml_c2c": Kind("cml_c2c", (Port("IN", "INP", "INN"),), (Port("OUT", "OUT"),), "wire", "bits", "IN",
                    stated_mv=None),
    "cml_buf": Kind("cml_buf", (Port("IN", "INP", "INN"),), (Port("OUT", "OUTP", "OUTN"),), "wire", "bits", "IN"),
    # kit references: the same benches at CMOS levels (mux2: X = S ? A1 : A0)
    "sg13g2_mux2_1": Kind("ref_sg13g2_mux2_1", (Port("A", "A1"), Port("B", "A0"), Port("S", "S")),
                          (Port("Z", "X"),), "mux", "serial", "S", None, "S", cml=False),
    "sg13g2_xor2_1": Kind("ref_sg13g2_xor2_1", (Port("A", "A"), Port("B", "B")), (Port("Z", "X"),), "xor", "pair",
                          "A", None, cml=False),
    "sg13g2_dfrbp_1": Kind("ref_sg13g2_dfrbp_1", (Port("D", "D"), Port("CK", "CLK")), (Port("Q", "Q"),), "dff",
                           "clocked:0.5", "CK", None, fixed={"RESET_B": "vdd", "Q_N": "o_q_n"},
                           cml=False, divider=True),
}


# =========================================================================== patterns and models
def prbs7(n: int, seed: int = 0x5A) -> list[int]:
    """The first n bits of x^7 + x^6 + 1 from `seed`."""
    s, out = seed, []
    for _ in range(n):
        bit = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | bit) & 0x7F
        out.append(bit)
    return out


def clock(T: float, n: int) -> list[tuple[float, int]]:
    """Low from 0, rising at k T, falling at (k + 1/2) T, for k = 1 .. n - 1 (the run ends at n T)."""
    return [(0.0, 0)] + [e for k in range(1, n) for e in ((k * T, 1), ((k + 0.5) * T, 0))]


def _bits(T: float, n: int, phase: float, seed: int = 0x5A) -> list[tuple[float, int]]:
    """PRBS7 bit k from (k + phase) T (bit 0 from 0)."""
    return [(0.0 if k == 0 else (k + phase) * T, b) for k, b in enumerate(prbs7(n, seed))]


@dataclass
class Pattern:
    events: dict                # input -> [(time, bit)], the first at t = 0; a slot whose bit repeats is no edge
    period: float
    stop: float
    samples: list               # sample times (after the skip), just before the end of each unit interval
    checks: list                # every slot boundary (stable points of the outputs), for crossing counting


def pattern(kind: Kind, T: float, n: int) -> Pattern:
    """The cell's function / rate pattern over n periods of T (the README's definitions: latch and flip-flops: clock
    at f, PRBS7 data changing at the given phase; selectors: S a clock, A changes at 3/4 T, B at 1/4 T;
    XOR: A at 0, B at T/2; buffer, c2c: one bit per T)."""
    p = kind.pattern
    if p.startswith("clocked:"):
        ev = {"CK": clock(T, n), "D": _bits(T, n, float(p.split(":")[1]))}
    elif p == "serial":
        ev = {"S": clock(T, n), "A": _bits(T, n, 0.75), "B": _bits(T, n, 0.25, SEED_B["serial"])}
    elif p == "pair":
        ev = {"A": _bits(T, n, 0.0), "B": _bits(T, n, 0.5, SEED_B["pair"])}
    elif p == "bits":
        ev = {"IN": _bits(T, n, 0.0)}
    else:
        raise SilinkError(f"{kind.subckt}: unknown pattern {p}")
    slots = sorted({t for e in ev.values() for t, _ in e[1:]} | {n * T})
    if kind.sample_on == "S":
        ends = sorted({t for t, _ in ev["S"][1:]} | {n * T})
    elif kind.sample_on == "CK+":
        ends = sorted({t for t, v in ev["CK"][1:] if v} | {n * T})
    else:
        ends = slots
    return Pattern(ev, T, n * T, [t - BEFORE for t in ends if t > SKIP * T + PS], [t - BEFORE for t in slots])


def expected(kind: Kind, events: dict, times: list[float]) -> dict[str, list]:
    """The Verilog model's outputs (1, 0 or None for unknown) at each time, by events in order."""
    steps = sorted({t for e in events.values() for t, _ in e})
    val = {name: None for name in events}
    st: dict = {"Q": None, "q1": None, "q2": None, "q3": None, "q4": None}
    out = {o.name: [] for o in kind.outputs}
    ti, todo = 0, sorted(times)

    def outputs() -> dict:
        if kind.model in ("latch", "dff"):
            return {"Q": st["Q"]}
        if kind.model == "mux":
            s = val["S"]
            return {"Z": None if s is None else (val["A"] if s else val["B"])}
        if kind.model == "xor":
            return {"Z": val["A"] ^ val["B"]}
        if kind.model == "wire":
            return {kind.outputs[0].name: val["IN"]}
        x = lambda a, b: None if a is None or b is None else a ^ b
        return {"LATE": x(st["q3"], st["q4"]), "EARLY": x(st["q4"], st["q1"])}

    for t in steps + [float("inf")]:
        while ti < len(todo) and todo[ti] < t:
            for k, v in outputs().items():
                out[k].append(v)
            ti += 1
        if t == float("inf"):
            break
        old = dict(val)
        for name, e in events.items():
            for te, v in e:
                if te == t:
                    val[name] = v
        ck_up = "CK" in val and old["CK"] == 0 and val["CK"] == 1
        ck_dn = "CK" in val and old["CK"] == 1 and val["CK"] == 0
        if kind.model == "latch" and val["CK"]:
            st["Q"] = val["D"]
        elif kind.model == "dff" and ck_up:
            st["Q"] = old["D"]
        elif kind.model == "bbpd":
            if ck_up:
                st["q1"], st["q3"], st["q4"] = old["D"], st["q1"], st["q2"]
            if ck_dn:
                st["q2"] = old["D"]
    return out


def edges(events: dict) -> list[tuple[float, str, int]]:
    """Every input transition: (time of its 50 % point, input, new bit), in time order."""
    out = []
    for name, e in events.items():
        for (_, v0), (t, v) in zip(e, e[1:]):
            if v != v0:
                out.append((t + EDGE / 2, name, v))
    return sorted(out)


# =========================================================================== netlists and the bench
@functools.lru_cache(maxsize=None)
def kit_spice() -> Path:
    return tech.kit_path("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


class Deck:
    """One deck: includes, circuit lines, one .tran, .meas lines."""

    def __init__(self, inp: Inputs, cell: str, corner: str):
        self.inp, self.cell, self.corner = inp, cell, corner
        self.pvt = corners.cml(corner)         # models, supply and temperature of the corner
        self.vdd = self.pvt.vdd
        self.includes: list[str] = []
        self.lines: list[str] = [f"Vdd vdd 0 {self.vdd:g}", f"Vdut vdut 0 {self.vdd:g}"]
        self.meas: list[str] = []

    def netlist(self, subckt: str) -> Path:
        key = subckt[4:] if subckt.startswith("ref_") and subckt not in self.inp.netlists else subckt
        if subckt not in self.inp.netlists and key not in self.inp.netlists:
            raise SilinkError(f"{self.cell} {self.corner}: the independent bench needs the extracted netlist of "
                              f"{subckt}, which the inputs do not name")
        path = self.inp.netlists.get(subckt) or self.inp.netlists[key]
        if not Path(path).is_file():
            raise SilinkError(f"{self.cell} {self.corner}: extracted netlist {path} of {subckt} is missing")
        return Path(path)

    def inst(self, name: str, subckt: str, conns: dict, path: Path | None = None, opened: bool = False) -> None:
        """An instance, every port by name; `opened`: ports not named are left open (own nets)."""
        path = path or self.netlist(subckt)
        if str(path) not in self.includes:
            self.includes.append(str(path))
        ports = spice.subckt_ports(path, subckt)
        missing = [p for p in conns if p not in ports]
        if missing:
            raise SilinkError(f"{self.cell} {self.corner}: {subckt} in {path} has no pin {', '.join(missing)} "
                              f"(its pins: {' '.join(ports)})")
        if not opened and set(ports) - set(conns):
            raise SilinkError(f"{self.cell} {self.corner}: the bench does not connect pin(s) "
                              f"{', '.join(sorted(set(ports) - set(conns)))} of {subckt}")
        self.lines.append(f"X{name} " + " ".join(conns.get(p, f"{name}_{p.lower()}") for p in ports) + f" {subckt}")

    def bias(self) -> None:
        self.inst("bias", "cml_bias", {"VBN": "vbn", "VDD": "vdd", "VSS": "0"})

    def load(self, port: Port, k: int, kind: Kind | None = None) -> None:
        """Differential output: one cml_buf + 5 fF per line; CMOS output of a CML cell: 4 x sg13g2_inv_1
        + 5 fF; a kit cell: one identical kit cell (on its first input, the others low) + 5 fF."""
        op, on = f"o_{port.p.lower()}", f"o_{port.n.lower()}"
        if port.n:
            self.lines.append(f"Ed_{port.p.lower()} d_{port.p.lower()} 0 {op} {on} 1")
            self.inst(f"ld{k}", "cml_buf", {"INP": op, "INN": on, "VBN": "vbn", "VDD": "vdd", "VSS": "0"}, opened=True)
            self.lines += [f"Cw{k}p {op} 0 {WIRE}", f"Cw{k}n {on} 0 {WIRE}"]
        elif kind is None or kind.cml:
            for i in range(4):
                self.inst(f"ld{k}_{i}", "sg13g2_inv_1", {"A": op, "VDD": "vdd", "VSS": "0"}, kit_spice(), True)
            self.lines.append(f"Cw{k}p {op} 0 {WIRE}")
        else:
            held = {p.p: "0" for p in kind.inputs[1:]}
            held.update({pin: "0" for pin in kind.fixed if pin not in ("Q_N",)})
            self.inst(f"ld{k}", kind.subckt, {kind.inputs[0].p: op, **held, "VDD": "vdd", "VSS": "0"}, opened=True)
            self.lines.append(f"Cw{k}p {op} 0 {WIRE}")

    def source(self, port: Port, cml: bool, events: list[tuple[float, int]], node: str = "i") -> None:
        v = self.vdd
        hi, lo = (v - (port.level - 1) * SHIFT, v - SWING - (port.level - 1) * SHIFT) if cml else (v, 0.0)
        for pin, inv in ((port.p, False), (port.n, True)):
            if pin:
                lvl = lambda b: (lo if b else hi) if inv else (hi if b else lo)
                pts = [(0.0, lvl(events[0][1]))]
                for (_, b0), (t, b) in zip(events, events[1:]):
                    if b != b0:
                        pts += [(t, lvl(b0)), (t + EDGE, lvl(b))]
                self.lines.append(f"V{node}_{pin.lower()} {node}_{pin.lower()} 0 PWL(" +
                                  " ".join(f"{t:.6g} {v:.4f}" for t, v in pts) + ")")

    def dut(self, kind: Kind, ins: dict | None = None) -> None:
        """The cell on its own supply: inputs on i_<pin> (or `ins`: pin -> net), outputs on o_<pin>."""
        conns = {"VDD": "vdut", "VSS": "0", **kind.fixed}
        if kind.cml:
            conns["VBN"] = "vbn"
        for port in kind.inputs:
            for pin in (port.p, port.n):
                if pin:
                    conns[pin] = f"i_{pin.lower()}"
        for port in kind.outputs:
            for pin in (port.p, port.n):
                if pin:
                    conns[pin] = f"o_{pin.lower()}"
        conns.update(ins or {})
        self.inst("dut", kind.subckt, conns)

    def logic(self, kind: Kind, events: dict, ins: dict | None = None) -> None:
        """The common bench: bias, input sources (those not fed back by `ins`), the cell, its loads."""
        if kind.cml:
            self.bias()
        for port in kind.inputs:
            if port.name in events and not (ins and port.p in ins):
                self.source(port, kind.cml, events[port.name])
        self.dut(kind, ins)
        for k, port in enumerate(kind.outputs):
            self.load(port, k, kind)

    def text(self, step: float, stop: float) -> str:
        if not self.meas:
            raise SilinkError(f"{self.cell} {self.corner}: a deck without .meas")
        # the run ends a fraction of a step after `stop`: a stop on the grid of maximum steps can leave a
        # last step of rounding size (ngspice: "Timestep too small" at the stop time)
        head = spice.header(self.pvt.models, self.pvt.temp).rstrip()
        return "\n".join([head] + [f".include {p}" for p in self.includes] + self.lines
                         + [f".tran {step:.4g} {stop + 0.37 * step:.6g}"] + self.meas) + "\n"


def vout(port: Port) -> str:
    """The output as read: vP - vN (the node an E source of `Deck.load` makes), or a CMOS pin's voltage
    (read as 2 (v - VDD/2) by `level`)."""
    return f"v(d_{port.p.lower()})" if port.n else f"v(o_{port.p.lower()})"


def zero(port: Port, vdd: float) -> float:
    return 0.0 if port.n else vdd / 2


def level(port: Port, v: float, vdd: float) -> float:
    """A read output in volts on the differential scale (a CMOS output as 2 (v - VDD/2))."""
    return v if port.n else 2 * (v - vdd / 2)


def stated_mv(kind: Kind, vdd: float) -> float:
    """The stated swing of the cell's outputs (mV) on a supply of `vdd` volts."""
    return CMOS_STATED * vdd * 1000 if kind.stated_mv is None else kind.stated_mv
