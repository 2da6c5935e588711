"""cml_xor2: CML exclusive-or, Z = A ^ B.

The selector structure with B on the lower (level-2) pair choosing between A and not-A:
the second upper pair's drains are crossed.
"""
from __future__ import annotations

from silink.characterize import cml_function, stimuli
from silink.characterize.cml_function import Port
from silink.cml.cell import tail
from silink.cml.cells.cml_mux2 import CmlMux2, core


class CmlXor2(CmlMux2):
    name = "cml_xor2"
    summary = "CML XOR, Z = A ^ B (B is the lower-level input)"
    inputs = (Port("A", "AP", "AN"), Port("B", "BP", "BN", level=2))
    delay_from = "A"

    def schematic(self) -> str:
        # B high selects A, B low selects not-A (the second pair's inputs swapped)
        return f"""\
* CML XOR: Z = A ^ B = B ? not A : A
.SUBCKT {self.name} AP AN BP BN ZP ZN VBN VDD VSS
{core(self.p, "", ("AN", "AP"), ("AP", "AN"), ("BP", "BN"), ("ZP", "ZN"), "TAIL")}
{tail(self.p, "", "TAIL")}
.ENDS {self.name}
"""

    @staticmethod
    def stimulus(period: float, n: int = cml_function.CYCLES) -> stimuli.Stimulus:
        """A and B take new bits half a period apart: the output may toggle every half period."""
        return stimuli.alternating(period, ["A", "B"], n)

    function_stimulus = stimulus          # every combination occurs in it already
