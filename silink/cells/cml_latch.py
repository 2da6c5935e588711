"""cml_latch: CML D latch, transparent while CK is high.

Read pair (M1, M2) and cross-coupled latch pair (M3, M4) share the loads; the clock pair (M5, M6)
steers the tail into one or the other. The clock is a level-2 CML input (see silink.cml).
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import logic, stack
from ..cell import Params
from ..cml import CmlCell
from ..layout import CellBuilder
from ..logic import Port


@dataclass(frozen=True)
class CmlLatchParams(Params):
    w_read: float = 6.0
    w_latch: float = 8.0
    w_clock: float = 8.0
    ng: int = 2
    l: float = 0.13
    w_unit: float = 1.5      # the cml_bias mirror unit
    l_tail: float = 0.3
    tail_units: int = 6
    w_load: float = 1.5
    l_load: float = 5.2      # a little above cml_buf's: the hold state loses ~10 % to D feed-through


def core(p: CmlLatchParams, sfx: str, dp: str, dn: str, ck_read: str, ck_hold: str, qp: str, qn: str) -> str:
    """The latch's devices, for cml_latch and the cells built of latches: reads while `ck_read`
    is high, holds while `ck_hold` is high. `sfx` keeps device and internal net names apart."""
    mos = f"l={p.l}u ng={p.ng}"
    return f"""\
RL1{sfx} VDD {qn} VSS rppd w={p.w_load}u l={p.l_load}u b=0
RL2{sfx} VDD {qp} VSS rppd w={p.w_load}u l={p.l_load}u b=0
* read pair
M1{sfx} {qn} {dp} NR{sfx} VSS sg13_lv_nmos w={p.w_read}u {mos}
M2{sfx} {qp} {dn} NR{sfx} VSS sg13_lv_nmos w={p.w_read}u {mos}
* latch pair, cross-coupled
M3{sfx} {qn} {qp} NL{sfx} VSS sg13_lv_nmos w={p.w_latch}u {mos}
M4{sfx} {qp} {qn} NL{sfx} VSS sg13_lv_nmos w={p.w_latch}u {mos}
* clock pair (level-2 inputs)
M5{sfx} NR{sfx} {ck_read} TAIL{sfx} VSS sg13_lv_nmos w={p.w_clock}u {mos}
M6{sfx} NL{sfx} {ck_hold} TAIL{sfx} VSS sg13_lv_nmos w={p.w_clock}u {mos}
* tail: tail_units fingers of the cml_bias unit
M7{sfx} TAIL{sfx} VBN VSS VSS sg13_lv_nmos w={p.w_unit * p.tail_units:g}u l={p.l_tail}u ng={p.tail_units}"""


def rows(sfx: str) -> list[list[str]]:
    """The latch's stack rows (tail, clock pair, read and latch pairs, loads) for suffix sfx."""
    return [[f"M7{sfx}"], [f"M5{sfx}", f"M6{sfx}"], [f"M1{sfx}", f"M2{sfx}", f"M3{sfx}", f"M4{sfx}"],
            [f"RL1{sfx}", f"RL2{sfx}"]]


class CmlLatch(CmlCell):
    name = "cml_latch"
    summary = "CML D latch (read pair + latch pair on a clocked tail), transparent while CK high"
    Params = CmlLatchParams
    pins = {"DP": "input", "DN": "input", "CKP": "input", "CKN": "input", "QP": "output", "QN": "output",
            "VBN": "input", "VDD": "power", "VSS": "ground"}
    inputs = (Port("D", "DP", "DN"), Port("CK", "CKP", "CKN", level=2))
    outputs = (Port("Q", "QP", "QN"),)
    bench_uses = ("cml_bias", "cml_buf")
    delay_from = "CK"
    rows = rows("")

    def schematic(self) -> str:
        return f"""\
* CML latch: transparent while CK high (QP follows DP), holds while CK low.
.SUBCKT cml_latch DP DN CKP CKN QP QN VBN VDD VSS
{core(self.p, "", "DP", "DN", "CKP", "CKN", "QP", "QN")}
.ENDS cml_latch
"""

    def device_options(self) -> dict[str, dict]:
        return stack.device_options(self.rows, self.sch)

    def draw(self, b: CellBuilder, dev) -> None:
        stack.draw(b, self.sch, dev, self.rows, self.pins)

    @staticmethod
    def rate_to_period(f: float) -> float:
        return 1 / f

    @staticmethod
    def stimulus(period: float) -> logic.Stimulus:
        """Clock from t = 0 (rising at k T); D changes at (k + 3/4) T, while the latch holds."""
        n = 12
        return logic.Stimulus({"CK": logic.clock(period, n), "D": logic.bits(period, 0.75, logic.prbs7(n + 1))},
                               stop=(n + 0.95) * period, period=period, skip=2 * period)

    def measure(self, ctx):
        return logic.measure(ctx, self)
