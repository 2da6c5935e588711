"""cml_buf: MOS current-mode buffer on sg13_lv_nmos with rppd loads.

Swing: tail current x load resistance. The tail is `tail_units` fingers of the bias unit
mirrored from cml_bias (one finger there), so the swing tracks rppd (R_load / R_bias cancels
to first order) and the bias current sets it.
"""
from __future__ import annotations

from dataclasses import dataclass

from silink.characterize import cml_bench, cml_function
from silink.cml.cell import CmlCell, CmlParams, loads, tail


@dataclass(frozen=True)
class CmlBufParams(CmlParams):
    w_pair: float = 8.0      # um, total, per side
    l_load: float = 4.6      # one stage, no latch or select pair under it: a little less load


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
{loads(p, "", "VDD", "OUTP", "OUTN")}
* switching pair
M1 OUTN INP TAIL VSS sg13_lv_nmos w={p.w_pair}u l={p.l}u ng={p.ng}
M2 OUTP INN TAIL VSS sg13_lv_nmos w={p.w_pair}u l={p.l}u ng={p.ng}
{tail(p, "", "TAIL")}
.ENDS cml_buf
"""

    rows = [["M7"], ["M1", "M2"], ["RL1", "RL2"]]     # tail, pair, loads

    def measure(self, ctx) -> list[dict]:
        return cml_bench.cml_buffer(ctx, self)

    def resim_delay_ps(self, ctx, corner: str) -> float:
        return max(cml_bench.buffer_delay(ctx, self, corner, f=1 / cml_function.RESIM_PERIOD).values())
