"""cml_mux2: conventional source-coupled 2:1 selector, Z = S ? A : B.

Data pairs A (M1, M2) and B (M3, M4) share the loads; the select pair (M5, M6, level-2 inputs)
steers the tail into one of them.
"""
from __future__ import annotations

from dataclasses import dataclass

from silink.characterize import cml_function, stimuli
from silink.characterize.cml_function import Port
from silink.cml.cell import CmlCell, CmlParams, loads, tail


@dataclass(frozen=True)
class CmlMux2Params(CmlParams):
    w_data: float = 8.0
    w_sel: float = 8.0


def core(p, sfx: str, a: tuple[str, str], b: tuple[str, str], s: tuple[str, str], z: tuple[str, str],
         tail: str) -> str:
    """Two upper pairs on a select pair: Z = S ? A : B. Shared by cml_mux2, cml_mux2fb, cml_xor2
    (which crosses the second pair's drains). `tail` is the select pair's source node."""
    mos = f"l={p.l}u ng={p.ng}"
    return f"""\
{loads(p, sfx, "VDD", z[0], z[1])}
* A pair, on while S
M1{sfx} {z[1]} {a[0]} NA{sfx} VSS sg13_lv_nmos w={p.w_data}u {mos}
M2{sfx} {z[0]} {a[1]} NA{sfx} VSS sg13_lv_nmos w={p.w_data}u {mos}
* B pair, on while not S
M3{sfx} {z[1]} {b[0]} NB{sfx} VSS sg13_lv_nmos w={p.w_data}u {mos}
M4{sfx} {z[0]} {b[1]} NB{sfx} VSS sg13_lv_nmos w={p.w_data}u {mos}
* select pair (level-2 inputs)
M5{sfx} NA{sfx} {s[0]} {tail} VSS sg13_lv_nmos w={p.w_sel}u {mos}
M6{sfx} NB{sfx} {s[1]} {tail} VSS sg13_lv_nmos w={p.w_sel}u {mos}"""


class CmlMux2(CmlCell):
    name = "cml_mux2"
    summary = "CML 2:1 selector, conventional source-coupled, Z = S ? A : B"
    Params = CmlMux2Params
    inputs = (Port("A", "AP", "AN"), Port("B", "BP", "BN"), Port("S", "SP", "SN", level=2))
    outputs = (Port("Z", "ZP", "ZN"),)
    delay_from = "S"
    rows = [["M7"], ["M5", "M6"], ["M1", "M2", "M3", "M4"], ["RL1", "RL2"]]

    def schematic(self) -> str:
        return f"""\
* CML 2:1 selector: Z = S ? A : B
.SUBCKT {self.name} AP AN BP BN SP SN ZP ZN VBN VDD VSS
{core(self.p, "", ("AP", "AN"), ("BP", "BN"), ("SP", "SN"), ("ZP", "ZN"), "TAIL")}
{tail(self.p, "", "TAIL")}
.ENDS {self.name}
"""

    @staticmethod
    def stimulus(period: float, n: int = cml_function.CYCLES) -> stimuli.Stimulus:
        """The toggle rate is measured as a 2:1 multiplexer works: S is the clock, the output carries
        two bits per period."""
        return stimuli.serializer(period, "S", "A", "B", n)

    @staticmethod
    def function_stimulus(period: float, n: int = cml_function.CYCLES) -> stimuli.Stimulus:
        """The function is checked with every input changing on its own (every combination occurs,
        every event is compared): in the serializer pattern a select-data swap can go unseen."""
        return stimuli.alternating(period, ["A", "B", "S"], n)
