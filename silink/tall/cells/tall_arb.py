"""tall_arb: the sense-amplifier arbiter of the vernier TDC.

A StrongARM latch fired by the rising edge of A compares B with its complement; a NAND
set-reset latch holds the decision until the next edge. Q = 1 when B was already high at A's
edge (B's edge came first), QB its complement.
"""
from __future__ import annotations

from dataclasses import dataclass

from silink.cell import Params
from silink.tall import circuits
from silink.tall.cell import TallBlockCell


@dataclass(frozen=True)
class ArbParams(Params):
    wn: float = 0.5
    wp: float = 0.74


class TallArb(TallBlockCell):
    name = "tall_arb"
    summary = "sense-amplifier arbiter: StrongARM latch fired by A, NAND latch; Q = B came first"
    Params = ArbParams
    pins = {"A": "input", "B": "input", "Q": "output", "QB": "output", "VDD": "power", "VSS": "ground"}
    function = {"Q": "IQ", "QB": "IQN"}
    ff = {"clocked_on": "A", "next_state": "B"}

    note = "sense-amplifier arbiter: A fires the StrongARM latch, B is compared"

    def net(self):
        return circuits.saff("", "B", "A", "Q", "QB", circuits.Size(self.p.wn, self.p.wp))
