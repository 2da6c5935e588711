"""cml_buf: MOS current-mode buffer on sg13_lv_nmos with rppd loads.

Swing: tail current x load resistance. The tail is `tail_units` fingers of the bias unit
mirrored from cml_bias (one finger there), so the swing tracks rppd (R_load / R_bias cancels
to first order) and the bias current sets it.
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import bench, stack
from ..cell import Params
from ..cml import CmlCell
from ..layout import CellBuilder


@dataclass(frozen=True)
class CmlBufParams(Params):
    w_pair: float = 8.0      # um, total, per side
    ng_pair: int = 2
    l_pair: float = 0.13
    w_unit: float = 1.5      # um, one finger of the bias mirror (equal to cml_bias's diode)
    l_tail: float = 0.3
    tail_units: int = 6      # tail current = tail_units x the bias reference current
    w_load: float = 1.5
    l_load: float = 4.6


class CmlBuf(CmlCell):
    name = "cml_buf"
    summary = "CML buffer: nmos pair, rppd loads, mirrored tail"
    Params = CmlBufParams
    pins = {"INP": "input", "INN": "input", "OUTP": "output", "OUTN": "output",
            "VBN": "input", "VDD": "power", "VSS": "ground"}
    bench_uses = ("cml_bias",)

    def schematic(self) -> str:
        p = self.p
        return f"""\
* CML buffer. INP high pulls OUTN low.
.SUBCKT cml_buf INP INN OUTP OUTN VBN VDD VSS
* loads: swing = I_tail x R_load
RL1 VDD OUTN VSS rppd w={p.w_load}u l={p.l_load}u b=0
RL2 VDD OUTP VSS rppd w={p.w_load}u l={p.l_load}u b=0
* switching pair
M1 OUTN INP TAIL VSS sg13_lv_nmos w={p.w_pair}u l={p.l_pair}u ng={p.ng_pair}
M2 OUTP INN TAIL VSS sg13_lv_nmos w={p.w_pair}u l={p.l_pair}u ng={p.ng_pair}
* tail: tail_units fingers of the cml_bias unit device
M3 TAIL VBN VSS VSS sg13_lv_nmos w={p.w_unit * p.tail_units:g}u l={p.l_tail}u ng={p.tail_units}
.ENDS cml_buf
"""

    rows = [["M3"], ["M1", "M2"], ["RL1", "RL2"]]     # tail, pair, loads

    def device_options(self) -> dict[str, dict]:
        return stack.device_options(self.rows, self.sch)

    def draw(self, b: CellBuilder, dev) -> None:
        stack.draw(b, self.sch, dev, self.rows, self.pins)

    def measure(self, ctx) -> list[dict]:
        return bench.cml_buffer(ctx, self)
