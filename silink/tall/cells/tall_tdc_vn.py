"""tall_tdc_vn: one stage of a vernier TDC. The start edge runs on the slow line (INS -> OUTS),
the stop edge on the fast line (INF -> OUTF); each stage gains the stop edge the difference of
the two delays (the LSB). The arbiter, fired by the stop edge, says whether the start edge was
still ahead: Q = 1 while OUTS rose before OUTF."""
from __future__ import annotations

from dataclasses import dataclass

from silink.cell import Params
from silink.characterize import tall_timing
from silink.errors import SilinkError
from silink.tall import circuits
from silink.tall.cell import TallBlockCell


@dataclass(frozen=True)
class VnParams(Params):
    wn: float = 0.5
    wp: float = 0.74
    l_slow: float = 0.18        # the slow line's gate length: its extra delay is the LSB


class TallTdcVn(TallBlockCell):
    name = "tall_tdc_vn"
    summary = "vernier TDC stage: slow and fast buffers, sense-amplifier arbiter (Q = start still ahead)"
    Params = VnParams
    pins = {"INS": "input", "INF": "input", "OUTS": "output", "OUTF": "output", "Q": "output",
            "VDD": "power", "VSS": "ground"}
    function = {"OUTS": "INS", "OUTF": "INF", "Q": "IQ"}
    ff = {"clocked_on": "INF", "next_state": "INS"}

    def check(self) -> None:
        if self.p.l_slow <= 0.13:
            raise SilinkError(f"{self.name}: l_slow={self.p.l_slow} um must exceed the fast line's 0.13 um")

    note = "vernier TDC stage: slow line (long gates), fast line; the arbiter, fired by a copy of the fast line, samples a copy of the slow one"

    def net(self):
        sz = circuits.Size(self.p.wn, self.p.wp)
        # each line's middle node drives its output and, through an inverter of its own, the
        # arbiter: both lines see the same load (the arbiter's clock input is the heavier one)
        return circuits.join(circuits.inv("s1", "INS", "sm", sz, self.p.l_slow),
                             circuits.inv("s2", "sm", "OUTS", sz, self.p.l_slow),
                             circuits.inv("s3", "sm", "sd", sz),
                             circuits.inv("f1", "INF", "fm", sz), circuits.inv("f2", "fm", "OUTF", sz),
                             circuits.inv("f3", "fm", "fk", sz),
                             circuits.saff("a", "sd", "fk", "Q", "aqb", sz))

    def extra_measure(self, ctx):
        """The stage's LSB: slow-line minus fast-line delay, in a chain of three (characterize.tall_timing)."""

        def lsb(c):
            d = tall_timing.tdc_stage_delays(ctx, self.name, c, [("INS", "OUTS"), ("INF", "OUTF")], None, "lsb")
            return d["INS"] - d["INF"]
        return tall_timing.lsb_measured(ctx, self.name, lsb)
