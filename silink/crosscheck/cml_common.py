"""What the independent CML decks share (crosscheck.cml_quantities, crosscheck.cml_select): the
netlist reader, instance lines by pin name, and the common bench (the README's definitions: the
cell on its own source `Vdut` at the corner's VDD, VBN from one extracted cml_bias, ideal PWL inputs
with 15 ps edges, an output loaded by one extracted cml_buf + 5 fF per line, a CMOS output by 4 kit
sg13g2_inv_1 + 5 fF).
"""
from __future__ import annotations

from pathlib import Path

from silink.crosscheck import spice
from silink.crosscheck.inputs import Inputs
from silink.errors import SilinkError
from silink.kit import corners, tech

SWING, SHIFT, EDGE, WIRE_F = 0.3, 0.2, 15e-12, 5e-15     # level 1 swing, level 2 shift, edge, wire C per line
CMOS_LOADS = 4


# --------------------------------------------------------------------------- netlists
def subckt(path: Path, name: str) -> tuple[list[str], list[str]]:
    """(ports, the lines from .subckt to .ends, continuations joined) of subcircuit `name` in `path`."""
    if not path.is_file():
        raise SilinkError(f"{name}: netlist {path} is missing")
    lines: list[str] = []
    for raw in path.read_text().splitlines():
        lines[-1:] = [lines[-1] + " " + raw[1:]] if raw.startswith("+") and lines else lines[-1:] + [raw]
    key = lambda l: [w.lower() for w in l.split()[:2]]
    head = next((i for i, l in enumerate(lines) if key(l) == [".subckt", name.lower()]), None)
    end = next((j for j in range(head or 0, len(lines)) if key(lines[j])[:1] == [".ends"]), None)
    if head is None or end is None:
        raise SilinkError(f"{name}: no complete .subckt {name} in {path}")
    return [p for p in lines[head].split()[2:] if "=" not in p], lines[head:end + 1]


def x_device(line: str) -> tuple[str, list[str], str, dict] | None:
    """An X line as (name, nets, model, parameters); None for anything else."""
    t = line.split()
    if not t or not t[0].upper().startswith("X"):
        return None
    pos = [w for w in t[1:] if "=" not in w]
    return t[0], [n.upper() for n in pos[:-1]], pos[-1].lower(), dict(w.lower().split("=", 1) for w in t if "=" in w)


def inst(name: str, ports: list[str], cell: str, conns: dict, corner: str = "", need=()) -> str:
    """An instance line by pin name; every port needs a net and every pin of `need` must be a port."""
    missing = [p for p in ports if p.upper() not in conns] + sorted(set(need) - {p.upper() for p in ports})
    if missing:
        raise SilinkError(f"{cell} {corner}: pin(s) {', '.join(missing)} missing from the bench or the netlist")
    return f"X{name} " + " ".join(conns[p.upper()] for p in ports) + f" {cell}"


# --------------------------------------------------------------------------- the common bench
class Bench:
    """Supplies, bias, stimuli and loads of one deck; `lines` collects the circuit."""

    def __init__(self, inp: Inputs, cell: str, corner: str):
        self.inp, self.cell, self.corner, self.files, self.k, self.dut = inp, cell, corner, set(), 0, []
        self.pvt = corners.cml(corner)         # the corner's models, supply and temperature
        self.vdd = self.pvt.vdd
        self.lines = [f"Vdd vdd 0 {self.vdd:g}", f"Vdut vdut 0 {self.vdd:g}",
                      inst("bias", self.include("cml_bias"), "cml_bias", {"VBN": "vbn", "VDD": "vdd", "VSS": "0"})]

    def include(self, cell: str) -> list[str]:
        """Include the extracted `cell`; its ports."""
        ports = subckt(p := self.inp.netlist(cell), cell)[0]
        self.files.add(p)
        return ports

    def pwl(self, node: str, events: list[tuple[float, int]], hi: float, lo: float) -> None:
        lv = lambda b: hi if b else lo
        pts = [(0.0, lv(events[0][1]))]
        for (_, b0), (t, b) in zip(events, events[1:]):
            pts += [(t, lv(b0)), (t + EDGE, lv(b))] if b != b0 else []
        self.lines.append(f"V{node} {node} 0 PWL(" + " ".join(f"{t:.6g} {v:.4f}" for t, v in pts) + ")")

    def diff(self, p: str, n: str) -> None:
        """An E-source reading vP - vN on node d_<p>."""
        self.lines.append(f"Ed_{p} d_{p} 0 {p} {n} 1")

    def load(self, p: str, n: str = "") -> None:
        """A differential output's cml_buf, or a CMOS output's inverters; 5 fF per line."""
        self.k += 1
        if n:
            self.lines += [inst(f"load{self.k}", self.include("cml_buf"), "cml_buf",
                                {"INP": p, "INN": n, "OUTP": f"lp{self.k}", "OUTN": f"ln{self.k}", "VBN": "vbn",
                                 "VDD": "vdd", "VSS": "0"}), f"Cw{self.k}n {n} 0 {WIRE_F:g}"]
        else:
            lib = tech.kit_path("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
            self.files.add(lib)
            ports = subckt(lib, "sg13g2_inv_1")[0]
            self.lines += [inst(f"inv{self.k}_{i}", ports, "sg13g2_inv_1", {"A": p, "Y": f"y{self.k}_{i}", "VDD": "vdd",
                                                                            "VSS": "0"}) for i in range(CMOS_LOADS)]
        self.lines.append(f"Cw{self.k}p {p} 0 {WIRE_F:g}")

    def text(self, analysis: str, meas: list[str]) -> str:
        head = [spice.header(self.pvt.models, self.pvt.temp).rstrip()]
        head += [f".include {f}" for f in sorted(map(str, self.files))]
        return "\n".join([*head, *self.dut, *self.lines, analysis, *meas]) + "\n"
