"""cml_term100: 100 ohm differential termination, two 50 ohm rsil legs to a centre tap CM.

Tie CM to VDD for a DC-coupled CML receiver (the usual case) or to a bias for AC coupling.
rsil is chosen for its low sheet resistance (7 ohm/sq): a 50 ohm leg stays a short, wide bar.
"""
from __future__ import annotations

from dataclasses import dataclass

from silink.cell import Cell, Params
from silink.characterize import bench, cml_bench
from silink.layout.builder import Box, CellBuilder, PAD, extent, snap

RING, MARGIN = 0.36, 0.6


@dataclass(frozen=True)
class CmlTermParams(Params):
    w: float = 2.0           # um; wide for current (CML output stages run mA)
    l: float = 13.15         # um; 50 ohm per leg at res_typ including the end contacts


class CmlTerm100(Cell):
    """Resistor legs R1, R2, ... from the leg pins to a common CM, side by side."""
    legs = ("P", "N")
    name = "cml_term100"
    summary = "100 ohm differential termination (2 x 50 ohm rsil, centre tap)"
    Params = CmlTermParams
    pins = {"P": "inout", "N": "inout", "CM": "inout", "VSS": "ground"}
    stated_ohm = {"r_diff_ohm": 100.0, "r_leg_p_ohm": 50.0, "r_leg_n_ohm": 50.0}
    ohm_tol = 0.05           # stated: each resistance within 5 % at tt

    def schematic(self) -> str:
        p = self.p
        return f"""\
* 100 ohm differential termination with centre tap
.SUBCKT cml_term100 P N CM VSS
R1 P CM VSS rsil w={p.w}u l={p.l}u b=0
R2 N CM VSS rsil w={p.w}u l={p.l}u b=0
.ENDS cml_term100
"""

    def draw(self, b: CellBuilder, dev) -> None:
        pitch = snap(extent(dev["R1"]).w + 0.6)
        rs = [b.place(f"R{i + 1}", dev[f"R{i + 1}"], i * pitch, 0) for i in range(len(self.legs))]
        t1, t2 = rs[0].term("B"), rs[-1].term("B")
        b.rect("Metal1", Box(t1.x1, t1.y1, t2.x2, t1.y2))
        b.via1_row(t1.cx, t2.cx, t1.cy, m1h=t1.h)
        b.pin("CM", "Metal2", b.rect("Metal2", Box(t1.x1, t1.cy - PAD / 2, t2.x2, t1.cy + PAD / 2)))
        for r, net in zip(rs, self.legs):
            a = r.term("A")
            b.via1_row(a.x1 + PAD / 2, a.x2 - PAD / 2, a.cy, m1h=a.h)
            b.pin(net, "Metal2", b.rect("Metal2", Box(a.x1, a.cy - PAD / 2, a.x2, a.cy + PAD / 2)))
        outer = b.ring(MARGIN, RING)
        b.pin("VSS", "Metal2", b.rect("Metal2", Box(outer.x1, outer.y1, outer.x2, outer.y1 + RING)))
        b.via1_row(outer.x1 + RING, outer.x2 - RING, outer.y1 + RING / 2)
        b.boundary(outer)

    def measure(self, ctx) -> bench.Measured:
        return cml_bench.termination(ctx, self)


class CmlTerm50(CmlTerm100):
    """One 50 ohm rsil leg from P to CM: a single-ended 50 ohm termination (or one side of a
    differential line terminated per side)."""
    legs = ("P",)
    name = "cml_term50"
    summary = "50 ohm single-ended termination (one rsil leg, P to CM)"
    pins = {"P": "inout", "CM": "inout", "VSS": "ground"}
    stated_ohm = {"r_leg_p_ohm": 50.0}

    def schematic(self) -> str:
        p = self.p
        return f"""\
* 50 ohm termination, single-ended (P to CM)
.SUBCKT cml_term50 P CM VSS
R1 P CM VSS rsil w={p.w}u l={p.l}u b=0
.ENDS cml_term50
"""
