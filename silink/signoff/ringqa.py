"""Guard-ring QA of a layout: every break in a ptap or ntap ring, with where it is.

Definitions (layer names are the kit's, from sg13g2.lyp through `tech.layer`; the cell is read
with its hierarchy flattened and every layer merged):

- ptap  = Activ AND pSD, outside NWell;
- ntap  = Activ AND nSD, inside NWell;
- gate  = GatPoly AND Activ; an nmos gate lies outside NWell, a pmos gate inside it;
- a ring is *closed* when a gate lies inside a hole of a tap polygon of its kind (nmos: ptap,
  pmos: ntap).

What is reported (`Break`, coordinates in um in the cell's frame):

- ``gap``: the tap shapes around a group of devices do not form a closed loop. The expected ring
  is the rectangular frame of the nearest tap shapes around the group (found by looking from the
  group outwards in each of the four directions; a direction that finds no tap takes the outer
  edge of the tap shapes that were found and the median width of the other sides); every piece
  of that frame not covered by tap is one gap, reported at its centre. A group is the bounding
  box of the region's devices whose gates are not inside a hole; a hole of a closed ring is its
  own group (no gap can be found there, only strapping).
- ``not enclosed``: a gate is not inside a hole although the frame around it shows no gap (e.g.
  a device outside the ring): reported at the gate.
- ``no ring``: devices of a region with no tap of the region's kind in any direction.
- ``no contact`` / ``no Metal1``: a piece of a ring side (bottom, top, left, right strip of the
  frame; tap pieces cut by a gap counted separately) that is long enough to hold a contact with
  its Activ enclosure (Cnt_a + 2 Cnt_c) but carries no Cont, or whose contacts have no Metal1
  over them: the strip is not strapped. Reported at the piece's centre, naming the side. A
  long gap can leave such unstrapped stubs beside it: they are reported too.

Limits: the expected ring is a rectangle; a cut that removes a whole side *and* the corners
beyond it leaves no trace of where that side was, and the reported gap then sits at the edge of
what remains (measured: a 3 um cut of a 1.83 um side is reported 0.38 um off its centre).

Cells without transistors (tap, fill): each hole of a tap polygon is checked as a ring (strapping).
A tap kind that has no hole and is not one plain rectangle is taken to be a broken ring: its
frame is searched from the centre of its bounding box.

Expected rings (`rings`, the row template's ptap and ntap rings unless the cell is declared
tapless, `TallCell.rings`): a ring kind with no tap at all (a missing layer, an empty cell), or one
whose tap has no hole and nothing else reports on it (no device outside a hole, one plain
rectangle), is a ``no ring`` break, so a layout that cannot show its ring fails. A tapless cell
(fill) reports only on the tap it has (none: nothing).

CLI: ``python -m silink.signoff.ringqa GDS CELL [--tapless]`` prints the breaks; exit status 1 when
there are any. Both rings are expected unless ``--tapless`` (a fill) is given.
Also `plant_ring_gap`, which cuts a gap through one ring strip of a copy of a layout (for tests).
"""
from __future__ import annotations

import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from silink.errors import SilinkError
from silink.kit import tech

RING_OF = {"ptap": "nmos", "ntap": "pmos"}
RINGS = ("ptap", "ntap")         # the row template's rings, both in every cell that is not tapless
LAYERS_OF = {"ptap": ("Activ", "pSD"), "ntap": ("Activ", "nSD", "NWell")}   # what a ring is made of


@dataclass(frozen=True)
class Break:
    ring: str           # "ptap" or "ntap"
    kind: str           # "gap", "no contact", "no Metal1", "not enclosed", "no ring"
    x: float            # um
    y: float            # um
    detail: str = ""

    def __str__(self) -> str:
        return f"{self.ring} ring: {self.kind} at ({self.x:.3f}, {self.y:.3f}) {self.detail}".rstrip()


@dataclass
class Frame:
    """An expected ring: the outer box minus the inner box (database units)."""
    outer: db.Box
    inner: db.Box
    missing_sides: list[str]

    def region(self) -> db.Region:
        return db.Region(self.outer) - db.Region(self.inner)

    def sides(self) -> dict[str, db.Box]:
        o, i = self.outer, self.inner
        return {"bottom": db.Box(o.left, o.bottom, o.right, i.bottom),
                "top": db.Box(o.left, i.top, o.right, o.top),
                "left": db.Box(o.left, i.bottom, i.left, i.top),
                "right": db.Box(i.right, i.bottom, o.right, i.top)}


class Shapes:
    """The flat merged shapes of one cell and the derived tap and gate regions."""

    def __init__(self, gds: Path, cell: str):
        ly = db.Layout()
        ly.read(str(gds))
        top = ly.cell(cell)
        if top is None:
            raise SilinkError(f"{gds}: no cell '{cell}'")
        self.dbu = ly.dbu
        self.bbox = top.bbox()
        self.missing: list[str] = []        # layers the layout does not hold (read as empty)

        def get(name: str) -> db.Region:
            li = ly.find_layer(*tech.layer(name))
            if li is None:
                self.missing.append(name)
                return db.Region()
            return db.Region(top.begin_shapes_rec(li)).merged()
        act, psd, nsd, nw, poly = (get(n) for n in ("Activ", "pSD", "nSD", "NWell", "GatPoly"))
        self.cont, self.m1 = get("Cont"), get("Metal1")
        self.tap = {"ptap": ((act & psd) - nw).merged(), "ntap": ((act & nsd) & nw).merged()}
        gates = (poly & act).merged()
        self.gates = {"ptap": (gates - nw).merged(), "ntap": (gates & nw).merged()}
        self.act = act
        self.poly = poly

    def um(self, v: int) -> float:
        return round(v * self.dbu, 4)


def _holes(tap: db.Region) -> list[db.Region]:
    out = []
    for p in tap.each():
        for k in range(p.holes()):
            out.append(db.Region(db.Polygon(list(p.each_point_hole(k)))))
    return out


def _frame(tap: db.Region, seed: db.Box) -> Frame | None:
    """The nearest tap on each side of `seed`, as a rectangular frame; None if no tap at all."""
    if tap.is_empty():
        return None
    far = tap.bbox() + seed
    far = db.Box(far.left - 10, far.bottom - 10, far.right + 10, far.top + 10)
    bands = {"left": db.Box(far.left, seed.bottom, seed.left, seed.top),
             "right": db.Box(seed.right, seed.bottom, far.right, seed.top),
             "bottom": db.Box(seed.left, far.bottom, seed.right, seed.bottom),
             "top": db.Box(seed.left, seed.top, seed.right, far.top)}
    inner, outer, width, hits = {}, {}, {}, db.Region()
    for side, band in bands.items():
        if band.empty() or band.width() <= 0 or band.height() <= 0:
            continue
        pieces = [p.bbox() for p in (tap & db.Region(band)).merged().each()]
        if not pieces:
            continue
        if side == "left":
            e = max(b.right for b in pieces)
            o = min(b.left for b in pieces if b.right == e)
        elif side == "right":
            e = min(b.left for b in pieces)
            o = max(b.right for b in pieces if b.left == e)
        elif side == "bottom":
            e = max(b.top for b in pieces)
            o = min(b.bottom for b in pieces if b.top == e)
        else:
            e = min(b.bottom for b in pieces)
            o = max(b.top for b in pieces if b.bottom == e)
        inner[side], outer[side], width[side] = e, o, abs(e - o)
        hits += tap & db.Region(band)
    if not inner:
        return None
    comp = tap.interacting(hits).bbox()
    w = int(statistics.median(width.values()))
    edge = {"left": comp.left, "right": comp.right, "bottom": comp.bottom, "top": comp.top}
    sign = {"left": 1, "bottom": 1, "right": -1, "top": -1}
    missing = [s for s in bands if s not in inner]
    for s in missing:
        outer[s] = edge[s]
        inner[s] = edge[s] + sign[s] * w
    return Frame(db.Box(outer["left"], outer["bottom"], outer["right"], outer["top"]),
                 db.Box(inner["left"], inner["bottom"], inner["right"], inner["top"]), missing)


def _strapping(sh: Shapes, ring: str, fr: Frame) -> list[Break]:
    out = []
    tap = sh.tap[ring]
    min_len = tech.um(tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c"))
    for side, box in fr.sides().items():
        if box.width() <= 0 or box.height() <= 0:
            continue
        for piece in (tap & db.Region(box)).merged().each():
            b = piece.bbox()
            if max(b.width(), b.height()) < min_len or min(b.width(), b.height()) < tech.um(tech.rule("Cnt_a")):
                continue
            pr = db.Region(piece)
            conts = sh.cont.interacting(pr)
            c = b.center()
            where = f"{side} strip {sh.um(b.left):.3f}..{sh.um(b.right):.3f} x {sh.um(b.bottom):.3f}..{sh.um(b.top):.3f}"
            if conts.is_empty():
                out.append(Break(ring, "no contact", sh.um(c.x), sh.um(c.y), f"({where} is not strapped: no Cont)"))
            elif conts.inside(sh.m1).is_empty():
                out.append(Break(ring, "no Metal1", sh.um(c.x), sh.um(c.y),
                                 f"({where} is not strapped: no Metal1 over its contacts)"))
    return out


def _gaps(sh: Shapes, ring: str, fr: Frame) -> list[Break]:
    out = []
    for p in (fr.region() - sh.tap[ring]).merged().each():
        c = p.bbox().center()
        sides = [s for s, b in fr.sides().items() if db.Region(b).interacting(db.Region(p)).count()]
        out.append(Break(ring, "gap", sh.um(c.x), sh.um(c.y),
                         f"(missing {sh.um(p.bbox().width()):.3f} x {sh.um(p.bbox().height()):.3f} um "
                         f"in the {'/'.join(sides)} side)"))
    return out


def _absent(sh: Shapes, ring: str) -> str:
    """The layers of `ring` the layout does not hold, as words ("" when it holds them all)."""
    missing = [n for n in LAYERS_OF[ring] if n in sh.missing]
    return f"layout has no {', '.join(missing)} layer" if missing else ""


def _no_ring(sh: Shapes, ring: str) -> Break:
    """An expected ring of which the layout shows no closed loop, at the cell's centre."""
    c = sh.bbox.center()
    why = _absent(sh, ring) or (f"no {ring} shapes" if sh.tap[ring].is_empty() else
                                f"the {ring} shapes enclose nothing")
    return Break(ring, "no ring", sh.um(c.x), sh.um(c.y), f"(the cell must carry its {ring} ring: {why})")


def ring_breaks(gds: Path, cell: str, rings: tuple[str, ...] = RINGS) -> list[Break]:
    """Every break of the ptap and ntap rings of `cell` in `gds` (see the module docstring); `rings`
    are the kinds the cell must carry (none for a tapless cell)."""
    bad = [r for r in rings if r not in RING_OF]
    if bad:
        raise SilinkError(f"unknown ring kind(s) {bad}: of {sorted(RING_OF)}")
    sh = Shapes(Path(gds), cell)
    out: list[Break] = []
    for ring in ("ptap", "ntap"):
        tap, gates = sh.tap[ring], sh.gates[ring]
        holes = _holes(tap)
        open_gates = gates
        for h in holes:
            open_gates = open_gates - gates.inside(h)
        seeds: list[tuple[db.Box, bool]] = []      # (seed box, closed ring)
        for h in holes:
            seeds.append((h.bbox(), True))
        if not open_gates.is_empty():
            devs = sh.act.interacting(open_gates) + sh.poly.interacting(open_gates)
            seeds.append((devs.bbox(), False))
        elif gates.is_empty() and not holes and not tap.is_empty():
            if tap.count() > 1 or not tap.bbox() == next(tap.each()).bbox() or \
                    next(tap.each()).num_points() != 4:
                c = tap.bbox().center()
                seeds.append((db.Box(c.x - 1, c.y - 1, c.x + 1, c.y + 1), False))
        if ring in rings and not seeds:
            out.append(_no_ring(sh, ring))
        for seed, closed in seeds:
            fr = _frame(tap, seed)
            if fr is None:
                c = seed.center()
                why = _absent(sh, ring)
                out.append(Break(ring, "no ring", sh.um(c.x), sh.um(c.y),
                                 f"(no {ring} around the {RING_OF[ring]} devices{': ' + why if why else ''})"))
                continue
            gaps = [] if closed else _gaps(sh, ring, fr)
            out += gaps
            if not closed and not gaps:
                unenc = open_gates.not_inside(db.Region(fr.inner)) if not open_gates.is_empty() else db.Region()
                for g in (unenc if not unenc.is_empty() else open_gates).each():
                    c = g.bbox().center()
                    out.append(Break(ring, "not enclosed", sh.um(c.x), sh.um(c.y),
                                     f"({RING_OF[ring]} gate not inside a hole of a {ring} polygon)"))
            out += _strapping(sh, ring, fr)
    return out


# --------------------------------------------------------------------------------------------
PLANT_WHERE = {   # ring, frame side, position along the side (0..1)
    "ptap_side": ("ptap", "left", 0.5), "ptap_right": ("ptap", "right", 0.5),
    "ptap_rail": ("ptap", "bottom", 0.5), "ptap_mid": ("ptap", "top", 0.5),
    "ntap_side": ("ntap", "left", 0.5), "ntap_right": ("ntap", "right", 0.5),
    "ntap_mid": ("ntap", "bottom", 0.5), "ntap_top": ("ntap", "top", 0.5),
}


def plant_ring_gap(src_gds: Path, cell: str, dst_gds: Path, where: str = "ptap_side",
                   gap: float = 0.5) -> tuple[float, float]:
    """Copy `cell` of `src_gds` to `dst_gds` (flattened) with a `gap` um cut across one ring strip
    (Activ, the strip's implant, Metal1 and Cont; `gap` on the kit grid, down to one grid step).
    `where` is one of PLANT_WHERE: the strip is found on the clean layout's frame; the cut sits at
    the middle of the strip (on the side's inner span), its edges on the grid. Returns the gap's
    centre (x, y) in um."""
    if where not in PLANT_WHERE:
        raise SilinkError(f"unknown ring place '{where}': one of {sorted(PLANT_WHERE)}")
    ring, side, pos = PLANT_WHERE[where]
    sh = Shapes(Path(src_gds), cell)
    tap, gates = sh.tap[ring], sh.gates[ring]
    holes = [h for h in _holes(tap)]
    if not holes:
        raise SilinkError(f"{cell}: no closed {ring} ring to cut")
    hole = max(holes, key=lambda h: h.area()) if gates.is_empty() else \
        next((h for h in holes if not gates.inside(h).is_empty()), holes[0])
    fr = _frame(tap, hole.bbox())
    box = fr.sides()[side]
    g = tech.um(gap)
    margin = tech.um(tech.rule("pSD_c1")) + 10     # the implant's enclosure of the strip, and a little
    i = fr.inner
    grid = tech.um(tech.rule("grid"))
    on_grid = lambda v: grid * int(round(v / grid))     # the cut's first edge, on the kit grid
    if side in ("left", "right"):
        y1 = on_grid(i.bottom + pos * (i.top - i.bottom) - g / 2)
        cut = db.Box(box.left - margin, y1, box.right + margin, y1 + g)
    else:
        x1 = on_grid(i.left + pos * (i.right - i.left) - g / 2)
        cut = db.Box(x1, box.bottom - margin, x1 + g, box.top + margin)
    ly = db.Layout()
    ly.read(str(src_gds))
    top = ly.cell(cell)
    top.flatten(True)
    cut_r = db.Region(cut)
    for name in ("Activ", "pSD" if ring == "ptap" else "nSD", "Metal1", "Cont"):
        li = ly.find_layer(*tech.layer(name))
        if li is None:
            continue
        reg = db.Region(top.shapes(li))
        if name == "Cont":
            reg = reg.not_interacting(cut_r)          # a contact is whole or gone
        else:
            reg = reg - cut_r
        top.shapes(li).clear()
        top.shapes(li).insert(reg)
    for c in [c for c in ly.each_cell() if c.cell_index() != top.cell_index()]:
        if c.is_top():
            c.prune_cell()
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    opt.add_cell(top.cell_index())
    ly.write(str(dst_gds), opt)
    c = (cut_r & db.Region(box)).bbox().center()
    return round(c.x * ly.dbu, 4), round(c.y * ly.dbu, 4)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3) or argv[2:] not in ([], ["--tapless"]):
        print("usage: python -m silink.signoff.ringqa GDS CELL [--tapless]", file=sys.stderr)
        return 2
    try:
        breaks = ring_breaks(Path(argv[0]), argv[1], () if argv[2:] else RINGS)
    except SilinkError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for b in breaks:
        print(b)
    print(f"{argv[1]}: {len(breaks)} ring break(s)")
    return 1 if breaks else 0


if __name__ == "__main__":
    sys.exit(main())
