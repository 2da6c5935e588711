"""tall_tiehi and tall_tielo: constants through a gate, never a supply straight onto a pin."""
from __future__ import annotations

from dataclasses import dataclass

from silink.cell import Params
from silink.tall.cell import TallCell


@dataclass(frozen=True)
class TieParams(Params):
    wn: float = 0.5
    wp: float = 0.74
    l: float = 0.13


class TallTiehi(TallCell):
    name = "tall_tiehi"
    summary = "tie high: pmos on, gated by an nmos diode"
    Params = TieParams
    pins = {"HI": "output", "VDD": "power", "VSS": "ground"}
    columns = [("MN", "MP")]
    function = {"HI": "1"}

    def schematic(self) -> str:
        p = self.p
        return f"""\
.SUBCKT tall_tiehi HI VDD VSS
MN G G VSS VSS sg13_lv_nmos w={p.wn}u l={p.l}u ng=1
MP HI G VDD VDD sg13_lv_pmos w={p.wp}u l={p.l}u ng=1
.ENDS tall_tiehi
"""


class TallTielo(TallCell):
    name = "tall_tielo"
    summary = "tie low: nmos on, gated by a pmos diode"
    Params = TieParams
    pins = {"LO": "output", "VDD": "power", "VSS": "ground"}
    columns = [("MN", "MP")]
    function = {"LO": "0"}

    def schematic(self) -> str:
        p = self.p
        return f"""\
.SUBCKT tall_tielo LO VDD VSS
MN LO G VSS VSS sg13_lv_nmos w={p.wn}u l={p.l}u ng=1
MP G G VDD VDD sg13_lv_pmos w={p.wp}u l={p.l}u ng=1
.ENDS tall_tielo
"""
