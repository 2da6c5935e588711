"""cml_latch: CML D latch, transparent while CK is high.

Read pair (M1, M2) and cross-coupled latch pair (M3, M4) share the loads; the clock pair (M5, M6)
steers the tail into one or the other. The clock is a level-2 CML input (see silink.cml.levels).
"""
from __future__ import annotations

from dataclasses import dataclass

from silink.characterize import cml_function, stimuli
from silink.characterize.cml_function import Port
from silink.cml.cell import CmlCell, CmlParams, loads, tail


@dataclass(frozen=True)
class CmlLatchParams(CmlParams):
    w_read: float = 6.0
    w_latch: float = 8.0
    w_clock: float = 8.0


def core(p: CmlLatchParams, sfx: str, dp: str, dn: str, ck_read: str, ck_hold: str, qp: str, qn: str,
         top: str = "VDD") -> str:
    """The latch's devices, for cml_latch and the cells built of latches: reads while `ck_read`
    is high, holds while `ck_hold` is high. `sfx` keeps device and internal net names apart;
    `top` is where the loads hang (VDD, or a level-shift node for level-2 outputs)."""
    mos = f"l={p.l}u ng={p.ng}"
    return f"""\
{loads(p, sfx, top, qp, qn)}
* read pair
M1{sfx} {qn} {dp} NR{sfx} VSS sg13_lv_nmos w={p.w_read}u {mos}
M2{sfx} {qp} {dn} NR{sfx} VSS sg13_lv_nmos w={p.w_read}u {mos}
* latch pair, cross-coupled
M3{sfx} {qn} {qp} NL{sfx} VSS sg13_lv_nmos w={p.w_latch}u {mos}
M4{sfx} {qp} {qn} NL{sfx} VSS sg13_lv_nmos w={p.w_latch}u {mos}
* clock pair (level-2 inputs)
M5{sfx} NR{sfx} {ck_read} TAIL{sfx} VSS sg13_lv_nmos w={p.w_clock}u {mos}
M6{sfx} NL{sfx} {ck_hold} TAIL{sfx} VSS sg13_lv_nmos w={p.w_clock}u {mos}
{tail(p, sfx, "TAIL" + sfx)}"""


def rows(sfx: str) -> list[list[str]]:
    """The latch's stack rows (tail, clock pair, read and latch pairs, loads) for suffix sfx."""
    return [[f"M7{sfx}"], [f"M5{sfx}", f"M6{sfx}"], [f"M1{sfx}", f"M2{sfx}", f"M3{sfx}", f"M4{sfx}"],
            [f"RL1{sfx}", f"RL2{sfx}"]]


class CmlLatch(CmlCell):
    name = "cml_latch"
    summary = "CML D latch (read pair + latch pair on a clocked tail), transparent while CK high"
    Params = CmlLatchParams
    inputs = (Port("D", "DP", "DN"), Port("CK", "CKP", "CKN", level=2))
    outputs = (Port("Q", "QP", "QN"),)
    delay_from = "CK"
    rows = rows("")

    def schematic(self) -> str:
        return f"""\
* CML latch: transparent while CK high (QP follows DP), holds while CK low.
.SUBCKT cml_latch DP DN CKP CKN QP QN VBN VDD VSS
{core(self.p, "", "DP", "DN", "CKP", "CKN", "QP", "QN")}
.ENDS cml_latch
"""

    @staticmethod
    def stimulus(period: float, n: int = cml_function.CYCLES) -> stimuli.Stimulus:
        """Clock from t = 0 (rising at k T); D changes at (k + 3/4) T, while the latch holds."""
        return stimuli.clocked(period, n, 0.75)
