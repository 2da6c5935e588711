"""tall_inv_1 and tall_buf_1: the tall row's inverter and buffer."""
from __future__ import annotations

from dataclasses import dataclass

from silink.cell import Params
from silink.tall.cell import TallCell


@dataclass(frozen=True)
class InvParams(Params):
    wn: float = 0.74
    wp: float = 1.12
    l: float = 0.13


class TallInv1(TallCell):
    name = "tall_inv_1"
    summary = "CMOS inverter, tall row"
    Params = InvParams
    pins = {"A": "input", "Y": "output", "VDD": "power", "VSS": "ground"}
    columns = [("MN", "MP")]
    function = {"Y": "!A"}

    def schematic(self) -> str:
        p = self.p
        return f"""\
.SUBCKT tall_inv_1 A Y VDD VSS
MN Y A VSS VSS sg13_lv_nmos w={p.wn}u l={p.l}u ng=1
MP Y A VDD VDD sg13_lv_pmos w={p.wp}u l={p.l}u ng=1
.ENDS tall_inv_1
"""


@dataclass(frozen=True)
class BufParams(Params):
    wn1: float = 0.5
    wp1: float = 0.74
    wn2: float = 0.74
    wp2: float = 1.12
    l: float = 0.13


class TallBuf1(TallCell):
    name = "tall_buf_1"
    summary = "CMOS buffer (two inverters), tall row"
    Params = BufParams
    pins = {"A": "input", "Y": "output", "VDD": "power", "VSS": "ground"}
    columns = [("MN1", "MP1"), ("MN2", "MP2")]
    function = {"Y": "A"}

    def schematic(self) -> str:
        p = self.p
        return f"""\
.SUBCKT tall_buf_1 A Y VDD VSS
MN1 AB A VSS VSS sg13_lv_nmos w={p.wn1}u l={p.l}u ng=1
MP1 AB A VDD VDD sg13_lv_pmos w={p.wp1}u l={p.l}u ng=1
MN2 Y AB VSS VSS sg13_lv_nmos w={p.wn2}u l={p.l}u ng=1
MP2 Y AB VDD VDD sg13_lv_pmos w={p.wp2}u l={p.l}u ng=1
.ENDS tall_buf_1
"""
