"""klayout.db placement and wiring: devices, vias, wires, guard rings, pins, boundary.

All coordinates are in um at this interface and snapped to the kit grid.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from silink.errors import SilinkError
from silink.kit import tech
from silink.kit.tech import rule, um

GRID = rule("grid")

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")     # the kit's routing metals


def layout_pins(ly: db.Layout, top: db.Cell) -> set[str]:
    """A layout's pins: the labels on a metal's text layer (METALS) that lie on a pin-purpose shape of
    the same metal, in the cell itself (as CellBuilder.pin draws them)."""
    out = set()
    for layer in METALS:
        li, ti = ly.find_layer(*tech.layer(f"{layer}.pin")), ly.find_layer(*tech.layer(f"{layer}.text"))
        if li is None or ti is None:
            continue
        shapes = [s.bbox() for s in top.shapes(li).each()]
        out |= {s.text_string for s in top.shapes(ti).each()
                if s.is_text() and any(b.contains(db.Point(s.text.x, s.text.y)) for b in shapes)}
    return out


def snap(x: float) -> float:
    return round(round(x / GRID) * GRID, 6)


@dataclass(frozen=True)
class Box:
    x1: float
    y1: float
    x2: float
    y2: float

    @property
    def cx(self) -> float:
        return (self.x1 + self.x2) / 2

    @property
    def cy(self) -> float:
        return (self.y1 + self.y2) / 2

    @property
    def w(self) -> float:
        return self.x2 - self.x1

    @property
    def h(self) -> float:
        return self.y2 - self.y1

    def grow(self, dx: float, dy: float | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def moved(self, dx: float, dy: float) -> "Box":
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def union(self, o: "Box") -> "Box":
        return Box(min(self.x1, o.x1), min(self.y1, o.y1), max(self.x2, o.x2), max(self.y2, o.y2))

    def dbox(self) -> db.Box:
        return db.Box(um(snap(self.x1)), um(snap(self.y1)), um(snap(self.x2)), um(snap(self.y2)))

    @staticmethod
    def of(b: db.Box) -> "Box":
        return Box(b.left * tech.DBU, b.bottom * tech.DBU, b.right * tech.DBU, b.top * tech.DBU)


@dataclass
class Placed:
    """A device drawn into a cell: its bounding box and terminal shapes (Metal1), in cell coordinates."""
    name: str
    bbox: Box
    terms: dict[str, list[Box]] = field(default_factory=dict)

    def term(self, name: str, i: int = 0) -> Box:
        try:
            return self.terms[name][i]
        except (KeyError, IndexError):
            raise SilinkError(f"device {self.name} has no terminal {name}[{i}]") from None


# Via1 and its metal pads, from the kit rules
V1 = rule("V1_a")
V1_SPACE = rule("V1_b")
M1_W, M1_S = rule("M1_a"), rule("M1_b")
M2_W, M2_S, M2_AREA = rule("Mn_a"), rule("Mn_b"), rule("Mn_d")
CNT, CNT_S = rule("Cnt_a"), rule("Cnt_b")
V2 = rule("Vn_a")
PAD = snap(V1 + 2 * rule("V1_c1"))        # a square pad encloses Via1 by the end-of-line value on all sides


def extent(ly: db.Layout, layer: str | None = None) -> Box:
    """A generated device's extent (all layers, or one), relative to the centre of its bounding box."""
    top = ly.top_cell()
    c = top.dbbox().center()
    b = top.dbbox() if layer is None else top.dbbox_per_layer(ly.find_layer(*tech.layer(layer)))
    return Box(b.left - c.x, b.bottom - c.y, b.right - c.x, b.top - c.y)


class CellBuilder:
    # kit rules, for recipes
    V1, M1_W, M1_S, M2_W, M2_S = V1, M1_W, M1_S, M2_W, M2_S

    def __init__(self, name: str):
        self.ly = db.Layout()
        self.ly.dbu = tech.DBU
        self.name = name
        self.top = self.ly.create_cell(name)
        self._li: dict[str, int] = {}
        self.devices: dict[str, Placed] = {}
        self.pins: dict[str, list[tuple[str, Box]]] = {}

    # -- primitives ---------------------------------------------------------
    def li(self, name: str) -> int:
        if name not in self._li:
            l, d = tech.layer(name)
            self._li[name] = self.ly.layer(l, d)
        return self._li[name]

    def rect(self, layer: str, b: Box) -> Box:
        if b.w <= 0 or b.h <= 0:
            raise SilinkError(f"{self.name}: empty {layer} rectangle {b}")
        self.top.shapes(self.li(layer)).insert(b.dbox())
        return b

    def hwire(self, layer: str, x1: float, x2: float, y: float, w: float) -> Box:
        return self.rect(layer, Box(min(x1, x2), y - w / 2, max(x1, x2), y + w / 2))

    def vwire(self, layer: str, x: float, y1: float, y2: float, w: float) -> Box:
        return self.rect(layer, Box(x - w / 2, min(y1, y2), x + w / 2, max(y1, y2)))

    def via1(self, x: float, y: float, m1: tuple[float, float] = (PAD, PAD),
             m2: tuple[float, float] = (PAD, PAD)) -> Box:
        self.rect("Via1", Box(x - V1 / 2, y - V1 / 2, x + V1 / 2, y + V1 / 2))
        self.rect("Metal1", Box(x - m1[0] / 2, y - m1[1] / 2, x + m1[0] / 2, y + m1[1] / 2))
        return self.rect("Metal2", Box(x - m2[0] / 2, y - m2[1] / 2, x + m2[0] / 2, y + m2[1] / 2))

    def via2(self, x: float, y: float, m2: tuple[float, float] = (M2_W, PAD),
             m3: tuple[float, float] = (PAD, M2_W)) -> None:
        """Via2 with its Metal2 and Metal3 pads (default: a vertical Metal2 end, a horizontal Metal3 track)."""
        self.rect("Via2", Box(x - V2 / 2, y - V2 / 2, x + V2 / 2, y + V2 / 2))
        self.rect("Metal2", Box(x - m2[0] / 2, y - m2[1] / 2, x + m2[0] / 2, y + m2[1] / 2))
        self.rect("Metal3", Box(x - m3[0] / 2, y - m3[1] / 2, x + m3[0] / 2, y + m3[1] / 2))

    def pin(self, net: str, layer: str, b: Box) -> None:
        """Pin purpose shape plus a text label on the kit's text purpose of the same metal."""
        self.rect(f"{layer}.pin", b)
        self.top.shapes(self.li(f"{layer}.text")).insert(
            db.Text(net, db.Trans(db.Vector(um(snap(b.cx)), um(snap(b.cy))))))
        self.pins.setdefault(net, []).append((layer, b))

    # -- devices ------------------------------------------------------------
    def place(self, name: str, dev_ly: db.Layout, x: float, y: float, rot: int = 0,
              mirror: bool = False) -> Placed:
        """Flatten one generated device into the cell, the centre of its bounding box at (x, y).

        Generator labels are dropped (LVS sees only our pins); they name the terminal shapes.
        """
        src = dev_ly.top_cell()
        t = db.ICplxTrans(dev_ly.dbu / tech.DBU, rot, mirror, 0, 0)
        c = (t * src.bbox()).center()
        t = db.ICplxTrans(um(x) - c.x, um(y) - c.y) * t
        # generator labels and pin shapes are dropped: the cell's pins are ours alone
        dropped = {tech.layer(n) for n in tech.layers() if n.endswith((".text", ".label", ".pin"))}
        dropped.add(tech.layer("TEXT"))
        labels: list[tuple[str, db.Point]] = []
        m1 = dev_ly.find_layer(*tech.layer("Metal1"))
        m1_shapes: list[db.Box] = []
        for li in dev_ly.layer_indexes():
            info = dev_ly.get_info(li)
            for sh in src.begin_shapes_rec(li):
                shape = sh.shape()
                tr = t * sh.trans()
                if (info.layer, info.datatype) in dropped or shape.is_text():
                    if shape.is_text() and info.layer == tech.layer("Metal1")[0]:
                        txt = tr * shape.text
                        labels.append((shape.text_string, db.Point(txt.x, txt.y)))
                    continue
                self.top.shapes(self.li_num(info.layer, info.datatype)).insert(shape, tr)
                if li == m1:
                    m1_shapes.append(tr * shape.bbox())
        bbox = Box.of(t * src.bbox())
        placed = Placed(name, bbox, _terminals(name, m1_shapes, labels))
        self.devices[name] = placed
        return placed

    def li_num(self, layer: int, datatype: int) -> int:
        return self.ly.layer(layer, datatype)

    # -- rings and boundary -------------------------------------------------
    def tap_ring(self, outer: Box, width: float, kind: str = "ptap") -> Box:
        """A closed substrate (ptap, pSD) or well (ntap, nSD + NWell) tap ring.

        Returns the inner edge of its Metal1. Contacts sit on the kit's contact pitch.
        """
        if kind not in ("ptap", "ntap"):
            raise SilinkError(f"unknown tap kind '{kind}'")
        inner = outer.grow(-width)
        impl = "pSD" if kind == "ptap" else "nSD"
        enc = rule("pSD_c1")
        self.frame("Activ", outer, inner)
        self.frame("Metal1", outer, inner)
        self.frame(impl, outer.grow(enc), inner.grow(-enc))
        if kind == "ntap":
            self.frame("NWell", outer.grow(rule("NW_e")), inner.grow(-rule("NW_e")))
        self._ring_contacts(outer, inner, width)
        return inner

    def frame(self, layer: str, outer: Box, inner: Box) -> None:
        """A rectangular ring of one layer: outer box minus inner box, as four rectangles."""
        self.rect(layer, Box(outer.x1, outer.y1, outer.x2, inner.y1))
        self.rect(layer, Box(outer.x1, inner.y2, outer.x2, outer.y2))
        self.rect(layer, Box(outer.x1, inner.y1, inner.x1, inner.y2))
        self.rect(layer, Box(inner.x2, inner.y1, outer.x2, inner.y2))

    def _ring_contacts(self, outer: Box, inner: Box, width: float) -> None:
        pitch = CNT + CNT_S + 0.02
        c = CNT / 2

        def row(x1: float, x2: float, y: float, horizontal: bool) -> None:
            n = int((x2 - x1 - CNT) / pitch + 1e-9) + 1
            start = (x1 + x2) / 2 - (n - 1) * pitch / 2
            for i in range(n):
                p = snap(start + i * pitch)
                b = Box(p - c, y - c, p + c, y + c) if horizontal else Box(y - c, p - c, y + c, p + c)
                self.rect("Cont", b)

        m = width / 2
        edge = rule("Cnt_c") + 0.02
        row(outer.x1 + edge, outer.x2 - edge, snap(outer.y1 + m), True)
        row(outer.x1 + edge, outer.x2 - edge, snap(outer.y2 - m), True)
        gap = width + CNT_S + 0.02
        row(outer.y1 + gap, outer.y2 - gap, snap(outer.x1 + m), False)
        row(outer.y1 + gap, outer.y2 - gap, snap(outer.x2 - m), False)

    def content_bbox(self) -> Box:
        return Box.of(self.top.bbox())

    def ring(self, margin: float, width: float, kind: str = "ptap") -> Box:
        """Close everything drawn so far in a tap ring, `margin` clear of it; returns the outer edge."""
        outer = self.content_bbox().grow(margin + width)
        outer = Box(snap(outer.x1), snap(outer.y1), snap(outer.x2), snap(outer.y2))
        self.tap_ring(outer, width, kind)
        return outer

    def via1_row(self, x1: float, x2: float, y: float, m1h: float = PAD, m2h: float = PAD) -> None:
        """Via1 along a horizontal run from x1 to x2 (via centres), at the kit's via pitch."""
        pitch = V1 + V1_SPACE + 0.02
        n = max(1, int((x2 - x1) / pitch + 1e-9) + 1)
        x0 = (x1 + x2) / 2 - (n - 1) * pitch / 2
        for i in range(n):
            self.via1(snap(x0 + i * pitch), y, (PAD, m1h), (PAD, m2h))

    def vdd_rail(self, outer: Box, low: float) -> Box:
        """The VDD rail: Metal2 from `low` to the top edge, held back from the side edges by half the
        Metal2 spacing, so that abutting cells of other heights never join rails of two widths
        (the VSS rail along the bottom edge has one height in every cell and does abut)."""
        inset = snap(M2_S / 2 + GRID)
        rail = self.rect("Metal2", Box(outer.x1 + inset, low, outer.x2 - inset, outer.y2))
        self.pin("VDD", "Metal2", rail)
        return rail

    def boundary(self, b: Box) -> None:
        self.rect("prBoundary.boundary", b)
        self.bbox = b

    def to_origin(self) -> None:
        """Move the whole drawing (every shape and label, the pins, the placed devices and the
        boundary) so that the prBoundary's lower left is the cell's origin: the frame in which a
        LEF macro (ORIGIN 0 0, FOREIGN <cell> 0 0) and a DEF placement put the layout."""
        dx, dy = -self.bbox.x1, -self.bbox.y1
        if (dx, dy) == (0, 0):
            return
        if abs(snap(dx) - dx) > 1e-9 or abs(snap(dy) - dy) > 1e-9:
            raise SilinkError(f"{self.name}: prBoundary corner ({-dx}, {-dy}) is off the {GRID} um grid")
        self.top.transform(db.Trans(db.Vector(um(dx), um(dy))))
        self.bbox = self.bbox.moved(dx, dy)
        self.pins = {n: [(layer, b.moved(dx, dy)) for layer, b in shapes] for n, shapes in self.pins.items()}
        for p in self.devices.values():
            p.bbox = p.bbox.moved(dx, dy)
            p.terms = {k: [b.moved(dx, dy) for b in v] for k, v in p.terms.items()}

    # -- output -------------------------------------------------------------
    def write(self, path: Path) -> None:
        opt = db.SaveLayoutOptions()
        opt.format = "GDS2"
        opt.gds2_write_timestamps = False
        self.ly.write(str(path), opt)


def _terminals(name: str, m1: list[db.Box], labels: list[tuple[str, db.Point]]) -> dict[str, list[Box]]:
    """Name the Metal1 shapes of a generated device from the generator's own labels.

    Shapes are merged first (a guard ring is drawn as four boxes). MOS: labelled gate straps -> G;
    diffusion columns, left to right, alternate D, S, D ... (Magic labels D0 S1 D2 ... and leaves
    the last column of an even finger count bare); a guard ring, labelled B, -> B as its four
    sides, bottom, top, left, right. Two-terminal devices without labels (PCell resistors): A is
    the lower (or left) end, B the other.
    """
    if not labels and len(m1) == 2:
        a, b = sorted(m1, key=lambda b: (b.center().y, b.center().x))
        return {"A": [Box.of(a)], "B": [Box.of(b)]}
    region = db.Region()
    for b in m1:
        region.insert(b)
    named: dict[str, list[db.Polygon]] = {}
    bare: list[db.Box] = []
    for poly in region.merged().each():
        hits = [s for s, p in labels if poly.inside(p) or poly.bbox().contains(p) and poly.is_box()]
        if hits:
            base = hits[0].rstrip("0123456789") if hits[0] not in ("R1", "R2") else hits[0]
            named.setdefault(base, []).append(poly)
        else:
            bare.append(poly.bbox())
    if "D" in named or "S" in named:
        boxes = {k: [p.bbox() for p in v] for k, v in named.items() if k != "B"}
        # an unlabelled strap (the generator labels one gate strap only) lies across the columns
        boxes.setdefault("G", []).extend(b for b in bare if b.width() > b.height())
        bare = [b for b in bare if b.width() <= b.height()]
        cols = sorted(boxes.get("D", []) + boxes.get("S", []) + bare, key=lambda b: b.center().x)
        out = {"G": [Box.of(b) for b in sorted(boxes.get("G", []), key=lambda b: b.center().y)],
               "D": [Box.of(b) for b in cols[0::2]], "S": [Box.of(b) for b in cols[1::2]]}
        for b in boxes.get("D", []):
            if Box.of(b) not in out["D"]:
                raise SilinkError(f"device {name}: drain/source columns do not alternate as expected")
        if "B" in named:
            ring = named["B"][0]
            bb = Box.of(ring.bbox())
            hole = Box.of(db.Polygon(list(ring.each_point_hole(0))).bbox()) if ring.holes() else bb
            out["B"] = [Box(bb.x1, bb.y1, bb.x2, hole.y1), Box(bb.x1, hole.y2, bb.x2, bb.y2),
                        Box(bb.x1, bb.y1, hole.x1, bb.y2), Box(hole.x2, bb.y1, bb.x2, bb.y2)]
        return out
    return {k: [Box.of(p.bbox()) for p in v] for k, v in named.items()}
