"""tall_div2: divide-by-two, the sampling flip-flop with its inverted state fed back."""
from __future__ import annotations

from silink.tall import circuits
from silink.tall.cells.tall_dff_samp import TallDffSamp


class TallDiv2(TallDffSamp):
    name = "tall_div2"
    summary = "divide-by-two: DFF with D = !Q (Q toggles on every rising CLK)"
    pins = {"CLK": "input", "Q": "output", "VDD": "power", "VSS": "ground"}
    ff = {"clocked_on": "CLK", "next_state": "!IQ"}

    note = "divide by two: master input = QB = !Q"

    def net(self):
        # the slave's inverted state (QB, = !Q) is the master's input
        return circuits.dff("", "QB", "CLK", "Q", qb="QB", sz=circuits.Size(self.p.wn, self.p.wp))
