"""cml_bias: tail-bias reference for the CML cells.

An rppd resistor from VDD into a diode-connected sg13_lv_nmos unit sets I_ref = (VDD - V_GS)/R_b;
the CML tails mirror it with `tail_units` fingers of the same unit. Because the loads are rppd too,
the CML swing I_tail x R_load follows R_load/R_b and is first-order independent of the rppd corner.
The resistor is drawn as an odd number of straight segments in series (snake on Metal1).
"""
from __future__ import annotations

from dataclasses import dataclass

from silink.cell import Cell, Params
from silink.characterize import bench, cml_bench
from silink.errors import SilinkError
from silink.layout.builder import Box, CellBuilder, PAD, extent, snap

RING, MARGIN = 0.36, 0.6


@dataclass(frozen=True)
class CmlBiasParams(Params):
    w_unit: float = 1.5      # um, the mirror unit (cml_buf's tail fingers are this size)
    l_unit: float = 0.3
    w_res: float = 1.0
    l_seg: float = 9.0       # um per resistor segment
    segments: int = 3        # odd, so the chain ends at the bottom, next to the diode


class CmlBias(Cell):
    name = "cml_bias"
    summary = "CML tail-bias reference: rppd into a diode-connected nmos unit"
    Params = CmlBiasParams
    pins = {"VBN": "output", "VDD": "power", "VSS": "ground"}
    stated_iref_ua = 75.0
    iref_tol = 0.20          # plain resistor reference: +-20 % over corners, stated

    def check(self) -> None:
        if self.p.segments < 1 or self.p.segments % 2 == 0:
            raise SilinkError(f"{self.name}: segments must be odd and >= 1, got {self.p.segments}")

    def schematic(self) -> str:
        p = self.p
        nodes = ["VDD"] + [f"N{i}" for i in range(1, p.segments)] + ["VBN"]
        res = "\n".join(f"RB{i + 1} {nodes[i]} {nodes[i + 1]} VSS rppd w={p.w_res}u l={p.l_seg}u b=0"
                        for i in range(p.segments))
        return f"""\
* CML bias reference: I_ref = (VDD - VGS(MB)) / R_b
.SUBCKT cml_bias VBN VDD VSS
* R_b in {p.segments} series segments
{res}
* diode-connected mirror unit
MB VBN VBN VSS VSS sg13_lv_nmos w={p.w_unit}u l={p.l_unit}u ng=1
.ENDS cml_bias
"""

    def device_options(self) -> dict[str, dict]:
        return {"MB": {"topc": 1, "botc": 0}}

    def draw(self, b: CellBuilder, dev) -> None:
        p = self.p
        r_ext = extent(dev["RB1"])
        pitch = snap(r_ext.w + 0.6)
        rs = [b.place(f"RB{i + 1}", dev[f"RB{i + 1}"], i * pitch, 0) for i in range(p.segments)]
        # snake: bottoms of 1-2, tops of 2-3, ...
        for i in range(p.segments - 1):
            end = "A" if i % 2 == 0 else "B"
            t1, t2 = rs[i].term(end), rs[i + 1].term(end)
            b.rect("Metal1", Box(t1.x1, t1.y1, t2.x2, t1.y2))
        # diode under the last segment's bottom end
        last = rs[-1]
        d_ext = extent(dev["MB"])
        mb = b.place("MB", dev["MB"], last.bbox.cx, snap(last.bbox.y1 - 0.9 - d_ext.y2))
        g, dcol, scol = mb.term("G"), mb.term("D"), mb.term("S")
        gy = snap(max(dcol.y2, scol.y2) + b.M1_S + PAD / 2)
        cx = mb.bbox.cx
        b.rect("Metal1", Box(cx - PAD / 2, g.y1, cx + PAD / 2, gy + PAD / 2))
        b.via1(cx, gy)
        vy = snap(dcol.y2 - 0.05 - b.V1 / 2)
        b.via1(dcol.cx, vy, m1=(dcol.w, PAD))
        b.rect("Metal2", Box(dcol.cx - PAD / 2, vy - PAD / 2, cx + PAD / 2, gy + PAD / 2))
        a = last.term("A")
        b.via1(cx, a.cy)
        vbn = b.vwire("Metal2", cx, gy, a.cy, PAD)
        b.pin("VBN", "Metal2", vbn)
        # ring; source column down to the ring's bottom side; rails
        outer = b.ring(MARGIN, RING)
        b.rect("Metal1", Box(scol.x1, outer.y1 + RING - 0.01, scol.x2, scol.y1 + 0.01))
        top = rs[0].term("B")
        b.via1(top.cx, top.cy)
        b.vdd_rail(outer, top.cy - PAD / 2)
        b.pin("VSS", "Metal2", b.rect("Metal2", Box(outer.x1, outer.y1, outer.x2, outer.y1 + RING)))
        b.via1_row(outer.x1 + RING, outer.x2 - RING, outer.y1 + RING / 2)
        b.boundary(outer)

    def measure(self, ctx) -> bench.Measured:
        return cml_bench.cml_bias(ctx, self)
