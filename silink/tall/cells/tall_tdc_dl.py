"""tall_tdc_dl: one stage of a delay-line TDC: a buffer delay element and the flip-flop that
samples the line at this stage when CLK (the stop edge) rises."""
from __future__ import annotations

from dataclasses import dataclass

from silink.cell import Params
from silink.characterize import tall_timing
from silink.tall import circuits
from silink.tall.cell import TallBlockCell


@dataclass(frozen=True)
class DlParams(Params):
    wn: float = 0.5
    wp: float = 0.74


class TallTdcDl(TallBlockCell):
    name = "tall_tdc_dl"
    summary = "delay-line TDC stage: buffer IN -> OUT (the LSB), DFF samples OUT on CLK rising"
    Params = DlParams
    pins = {"IN": "input", "CLK": "input", "OUT": "output", "Q": "output", "VDD": "power", "VSS": "ground"}
    function = {"OUT": "IN", "Q": "IQ"}
    ff = {"clocked_on": "CLK", "next_state": "IN"}

    note = "delay-line TDC stage: OUT = IN delayed by two inverters; Q = OUT at CLK rising"

    def net(self):
        sz = circuits.Size(self.p.wn, self.p.wp)
        return circuits.join(circuits.inv("d1", "IN", "dm", sz), circuits.inv("d2", "dm", "OUT", sz),
                             circuits.dff("f", "OUT", "CLK", "Q", sz=sz))

    def extra_measure(self, ctx):
        """The stage's LSB: its IN -> OUT delay in a chain of three (characterize.tall_timing)."""
        return tall_timing.lsb_measured(ctx, self.name, lambda c: tall_timing.tdc_stage_delays(
            ctx, self.name, c, [("IN", "OUT")], "CLK", "lsb")["IN"])
