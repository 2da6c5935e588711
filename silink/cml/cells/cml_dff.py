"""cml_dff: conventional master-slave CML D flip-flop, positive edge.

Two cml_latch cores with separate clock pairs and tails: the master reads while CK is low,
the slave while CK is high, so Q takes D at the rising edge of CK.
"""
from __future__ import annotations

from silink.characterize import cml_function, stimuli
from silink.cml.cells import cml_latch
from silink.cml.cells.cml_latch import CmlLatch


class CmlDff(CmlLatch):
    """The latch's pins, ports and parameters; two latch cores."""
    name = "cml_dff"
    summary = "CML master-slave D flip-flop (two latches, separate clock pairs), rising edge"
    rows = [a + b for a, b in zip(cml_latch.rows("M"), cml_latch.rows("S"))]
    divide_fed = {"DP": "o_QN", "DN": "o_QP"}     # toggle rate: divide-by-two, D fed from QN

    def schematic(self) -> str:
        return f"""\
* CML master-slave DFF: master reads while CK low, slave while CK high.
.SUBCKT cml_dff DP DN CKP CKN QP QN VBN VDD VSS
* master
{cml_latch.core(self.p, "M", "DP", "DN", "CKN", "CKP", "MP", "MN")}
* slave
{cml_latch.core(self.p, "S", "MP", "MN", "CKP", "CKN", "QP", "QN")}
.ENDS cml_dff
"""

    @staticmethod
    def stimulus(period: float, n: int = cml_function.CYCLES) -> stimuli.Stimulus:
        """Rising clock edges at k T; D changes at the falling edges, (k + 1/2) T."""
        return stimuli.clocked(period, n, 0.5)
