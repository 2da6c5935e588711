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
    rows = [["M7"], ["M5", "M6"], ["M1", "M2", "M3", "M4"], ["RL1", "RL2"]]

    def schematic(self) -> str:
        p = self.p
        mos = f"l={p.l}u ng={p.ng}"
        return f"""\
* CML latch: transparent while CK high (QP follows DP), holds while CK low.
.SUBCKT cml_latch DP DN CKP CKN QP QN VBN VDD VSS
RL1 VDD QN VSS rppd w={p.w_load}u l={p.l_load}u b=0
RL2 VDD QP VSS rppd w={p.w_load}u l={p.l_load}u b=0
* read pair
M1 QN DP NR VSS sg13_lv_nmos w={p.w_read}u {mos}
M2 QP DN NR VSS sg13_lv_nmos w={p.w_read}u {mos}
* latch pair, cross-coupled
M3 QN QP NL VSS sg13_lv_nmos w={p.w_latch}u {mos}
M4 QP QN NL VSS sg13_lv_nmos w={p.w_latch}u {mos}
* clock pair (level-2 inputs)
M5 NR CKP TAIL VSS sg13_lv_nmos w={p.w_clock}u {mos}
M6 NL CKN TAIL VSS sg13_lv_nmos w={p.w_clock}u {mos}
* tail: tail_units fingers of the cml_bias unit
M7 TAIL VBN VSS VSS sg13_lv_nmos w={p.w_unit * p.tail_units:g}u l={p.l_tail}u ng={p.tail_units}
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
