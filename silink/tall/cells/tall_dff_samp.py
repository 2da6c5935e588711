"""tall_dff_samp: the sampling flip-flop of the TDC (positive edge, clocked-inverter master-slave)."""
from __future__ import annotations

from dataclasses import dataclass

from silink.cell import Params
from silink.tall import circuits
from silink.tall.cell import TallBlockCell


@dataclass(frozen=True)
class DffParams(Params):
    wn: float = 0.5
    wp: float = 0.74


class TallDffSamp(TallBlockCell):
    name = "tall_dff_samp"
    summary = "sampling DFF: positive edge, C2MOS master-slave, local clock buffers"
    Params = DffParams
    pins = {"D": "input", "CLK": "input", "Q": "output", "VDD": "power", "VSS": "ground"}
    function = {"Q": "IQ"}
    ff = {"clocked_on": "CLK", "next_state": "D"}

    note = "positive-edge DFF: master = !D while CLK = 0, slave follows on CLK rising"

    def net(self):
        return circuits.dff("", "D", "CLK", "Q", sz=circuits.Size(self.p.wn, self.p.wp))
