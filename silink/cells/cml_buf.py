"""cml_buf: MOS current-mode buffer on sg13_lv_nmos with rppd loads.

Swing: tail current x load resistance. The tail is `tail_units` fingers of the bias unit
mirrored from cml_bias (one finger there), so the swing tracks rppd (R_load / R_bias cancels
to first order) and the bias current sets it.
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import bench
from ..cell import Cell, Params
from ..layout import PAD, Box, CellBuilder, extent, snap

RING, MARGIN = 0.36, 0.6


@dataclass(frozen=True)
class CmlBufParams(Params):
    w_pair: float = 8.0      # um, total, per side
    ng_pair: int = 2
    l_pair: float = 0.13
    w_unit: float = 1.5      # um, one finger of the bias mirror (equal to cml_bias's diode)
    l_tail: float = 0.3
    tail_units: int = 6      # tail current = tail_units x the bias reference current
    w_load: float = 1.5
    l_load: float = 4.6


class CmlBuf(Cell):
    name = "cml_buf"
    summary = "CML buffer: nmos pair, rppd loads, mirrored tail"
    Params = CmlBufParams
    pins = {"INP": "input", "INN": "input", "OUTP": "output", "OUTN": "output",
            "VBN": "input", "VDD": "power", "VSS": "ground"}
    # stated performance (the swing check and the toggle-rate search use these):
    # single-ended swing of at least stated_swing_mv at every corner, at most swing_max_mv
    stated_swing_mv = 300.0
    swing_max_mv = 400.0
    wire_cap_ff = 5.0        # per output, beside a fan-out of one identical buffer
    bench_uses = ("cml_bias",)

    def schematic(self) -> str:
        p = self.p
        return f"""\
* CML buffer. INP high pulls OUTN low.
.SUBCKT cml_buf INP INN OUTP OUTN VBN VDD VSS
* loads: swing = I_tail x R_load
RL1 VDD OUTN VSS rppd w={p.w_load}u l={p.l_load}u b=0
RL2 VDD OUTP VSS rppd w={p.w_load}u l={p.l_load}u b=0
* switching pair
M1 OUTN INP TAIL VSS sg13_lv_nmos w={p.w_pair}u l={p.l_pair}u ng={p.ng_pair}
M2 OUTP INN TAIL VSS sg13_lv_nmos w={p.w_pair}u l={p.l_pair}u ng={p.ng_pair}
* tail: tail_units fingers of the cml_bias unit device
M3 TAIL VBN VSS VSS sg13_lv_nmos w={p.w_unit * p.tail_units:g}u l={p.l_tail}u ng={p.tail_units}
.ENDS cml_buf
"""

    def device_options(self) -> dict[str, dict]:
        up, down = {"topc": 1, "botc": 0}, {"topc": 0, "botc": 1}
        return {"M1": up, "M2": up, "M3": down}

    def draw(self, b: CellBuilder, dev) -> None:
        # Column roles. Magic numbers the columns D0 S1 D2 ...; a MOS is symmetric, so the recipe
        # gives the inner ("S") columns to the fast nodes (the outputs, the tail node) and the
        # outer ("D") columns, one more of them, to TAIL on the pair and VSS on the tail device.
        m3 = b.place("M3", dev["M3"], 0, 0)
        tail_cols, vss_cols = m3.terms["S"], m3.terms["D"]
        strap_w = PAD
        top_cols = max(c.y2 for c in tail_cols + vss_cols)
        strap_y = snap(top_cols + b.M1_S + strap_w / 2)
        # switching pair above, its outer columns reaching down to a Metal1 TAIL strap
        pair, pair_m1 = extent(dev["M1"]), extent(dev["M1"], "Metal1")
        yp = snap(max(strap_y + strap_w / 2 + b.M1_S - pair_m1.y1, m3.bbox.y2 + 0.3 - pair.y1))
        xa = snap(max(m3.bbox.w / 2, pair.x2 + 0.6))
        m1 = b.place("M1", dev["M1"], -xa, yp)
        m2 = b.place("M2", dev["M2"], xa, yp)
        b.hwire("Metal1", -xa - pair.x2, xa + pair.x2, strap_y, strap_w)
        for c in tail_cols:
            b.rect("Metal1", Box(c.x1, c.y2 - 0.01, c.x2, strap_y))
        for m in (m1, m2):
            for c in m.terms["D"]:
                b.rect("Metal1", Box(c.x1, strap_y, c.x2, c.y1 + 0.01))
        # outputs: Via1 near the top of the inner columns (a Metal2 strap if several), riser to the load
        risers = {}
        for m, out, inp, side in ((m1, "OUTN", "INP", 0), (m2, "OUTP", "INN", -1)):
            outs = m.terms["S"]
            vy = snap(outs[0].y2 - 0.05 - b.V1 / 2)
            for c in outs:
                b.via1(c.cx, vy, m1=(c.w, PAD), m2=(PAD, b.M2_W))
            if len(outs) > 1:
                b.hwire("Metal2", outs[0].cx, outs[-1].cx, vy, b.M2_W)
            risers[out] = (outs[len(outs) // 2].cx, vy)
            # gate: via above the top gate strap, over the outermost column, pin going up
            g = m.term("G")
            gx = m.terms["D"][side].cx
            gy = snap(max(c.y2 for c in m.terms["D"] + outs) + b.M1_S + PAD / 2)
            b.rect("Metal1", Box(gx - PAD / 2, g.y1, gx + PAD / 2, gy + PAD / 2))
            b.via1(gx, gy)
            b.pin(inp, "Metal2", b.rect("Metal2", Box(gx - PAD / 2, gy - PAD / 2, gx + PAD / 2, gy + 0.6)))
        # loads above the pair, one over each output riser
        yr = snap(max(m1.bbox.y2, m1.term("G").y2 + PAD) + 0.9 - extent(dev["RL1"]).y1)
        tops = []
        for name, out in (("RL1", "OUTN"), ("RL2", "OUTP")):
            x, vy = risers[out]
            r = b.place(name, dev[name], x, yr)
            a = r.term("A")
            b.via1(x, a.cy)
            riser = b.vwire("Metal2", x, vy, a.cy, PAD)
            b.pin(out, "Metal2", Box(riser.x1, vy + 0.3, riser.x2, a.cy - 0.3))
            tops.append(r.term("B"))
        # VBN: tail gate strap carried left to a via and pin
        g = m3.term("G")
        gx = snap(m3.bbox.x1 - 0.4)
        b.rect("Metal1", Box(gx - PAD / 2, g.y1, g.x1 + 0.01, g.y2))
        b.rect("Metal1", Box(gx - PAD / 2, g.cy - PAD / 2, gx + PAD / 2, g.cy + PAD / 2))
        b.via1(gx, g.cy)
        b.pin("VBN", "Metal2", b.rect("Metal2", Box(gx - PAD / 2, g.cy - PAD / 2, gx + PAD / 2, g.cy + 0.6)))
        # ring, rails
        outer = b.ring(MARGIN, RING)
        for t in tops:
            b.via1(t.cx, t.cy)
        vdd = b.rect("Metal2", Box(outer.x1, min(t.cy for t in tops) - PAD / 2, outer.x2, outer.y2))
        b.pin("VDD", "Metal2", vdd)
        vss = b.rect("Metal2", Box(outer.x1, outer.y1, outer.x2, outer.y1 + RING))
        b.via1_row(outer.x1 + RING, outer.x2 - RING, outer.y1 + RING / 2)
        for c in vss_cols:
            vy = snap(c.y1 + 0.05 + b.V1 / 2)
            b.via1(c.cx, vy, m1=(c.w, PAD))
            b.vwire("Metal2", c.cx, outer.y1 + RING / 2, vy, PAD)
        b.pin("VSS", "Metal2", vss)
        b.boundary(outer)

    def measure(self, ctx) -> list[dict]:
        return bench.cml_buffer(ctx, self)
