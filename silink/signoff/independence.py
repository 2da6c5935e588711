"""Proof that no cell of ours is a kit cell: a KLayout XOR of Activ, GatPoly and Metal1 against
every cell of the kit's sg13g2_stdcell and sg13g2_io libraries, each kit cell in every one of the
eight orientations a placer can give it (ORIENTATIONS). No kit cell is left out for its size: a
size filter would have to hold in every orientation and under any frame, and the bounds below
already skip a kit cell whose area keeps it from coming closer.

The two drawings are aligned by the box around their three layers (other layers, a boundary or a
well, do not move it) at each of its four corners in turn, so that a copy that was moved, or grew
shapes beyond one side, still lands on its kit cell at the opposite corner; and by the cells' own
boxes (lower left). For each of our cells the closest kit cell is reported with its orientation
and the XOR area as a fraction of the union area of the three layers; 0 means the same drawing (a
copy), which is an error: a fraction must exceed gates.INDEPENDENT's minimum. The search skips
only what cannot come closer than the best found so far (_area_bound, _bound).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from silink.errors import SilinkError
from silink.kit import tech
from silink.limits import gate, gates

LAYERS = ("Activ", "GatPoly", "Metal1")
KIT_LIBS = ("sg13g2_stdcell", "sg13g2_io")
COLUMNS = ["cell", "closest_kit_cell", "orientation", "xor_fraction"]
# OpenDB's names of the eight orientations (a DEF's N, W, S, E, FS, FE, FN, FW) as KLayout
# transformations of a kit cell: rotation in quarter turns counter-clockwise, applied after an
# optional mirror about the x axis
ORIENTATIONS = {"R0": db.Trans(0, False, 0, 0), "R90": db.Trans(1, False, 0, 0),
                "R180": db.Trans(2, False, 0, 0), "R270": db.Trans(3, False, 0, 0),
                "MX": db.Trans(0, True, 0, 0),        # (x, y) -> (x, -y)
                "MXR90": db.Trans(1, True, 0, 0),     # (x, y) -> (y, x)
                "MY": db.Trans(2, True, 0, 0),        # (x, y) -> (-x, y)
                "MYR90": db.Trans(3, True, 0, 0)}     # (x, y) -> (-y, -x)


@dataclass
class Match:
    cell: str
    closest: str
    orientation: str
    xor_fraction: float


@dataclass
class Drawing:
    """A cell's three layers, merged, moved so that the box around them starts at (0, 0); frame:
    the cell's own box, moved with them."""
    regions: dict[str, db.Region]
    frame: db.Box
    width: int
    height: int
    areas: dict[str, int]

    @classmethod
    def of(cls, regions: dict[str, db.Region], frame: db.Box) -> "Drawing":
        box = db.Box()
        for r in regions.values():
            box += r.bbox()
        if box.empty():
            return cls({n: db.Region() for n in regions}, frame, 0, 0, {n: 0 for n in regions})
        moved = {n: r.moved(-box.left, -box.bottom) for n, r in regions.items()}
        return cls(moved, frame.moved(-box.left, -box.bottom), box.width(), box.height(),
                   {n: r.area() for n, r in moved.items()})

    def transformed(self, t: db.Trans) -> "Drawing":
        return Drawing.of({n: r.transformed(t) for n, r in self.regions.items()}, self.frame.transformed(t))


def _drawing(ly: db.Layout, cell: db.Cell) -> Drawing:
    regions = {}
    for name in LAYERS:
        li = ly.find_layer(*tech.layer(name))
        regions[name] = db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()
    return Drawing.of(regions, cell.bbox())


def _fraction_from(total: int, common: int) -> float:
    """XOR over union, given the sum of both sides' areas and the area they share."""
    union = total - common
    return (total - 2 * common) / union if union else 0.0


def _offsets(mine: Drawing, kit: Drawing) -> list[db.Vector]:
    """The kit drawing's shifts that put its box's corners on ours (lower left, lower right, upper
    left, upper right) and its cell box's lower left on ours; one shift when they coincide."""
    dx, dy = mine.width - kit.width, mine.height - kit.height
    frames = mine.frame.p1 - kit.frame.p1
    return list(dict.fromkeys([db.Vector(x, y) for x in (0, dx) for y in (0, dy)] + [frames]))


def _total(mine: Drawing, kit: Drawing) -> int:
    """The two drawings' areas summed over the three layers."""
    return sum(mine.areas[n] + kit.areas[n] for n in LAYERS)


def _area_bound(mine: Drawing, kit: Drawing) -> float:
    """No alignment in any orientation gives a smaller fraction: a layer shares at most the smaller
    of its two areas."""
    return _fraction_from(_total(mine, kit), sum(min(mine.areas[n], kit.areas[n]) for n in LAYERS))


def _bound(mine: Drawing, kit: Drawing, shift: db.Vector) -> float:
    """No smaller fraction is possible with the kit drawing moved by shift: the shapes the two share
    lie where their boxes overlap, so a layer shares at most the smaller of their areas there."""
    total = _total(mine, kit)
    overlap = db.Box(0, 0, mine.width, mine.height) & db.Box(0, 0, kit.width, kit.height).moved(shift)
    if overlap.empty():
        return _fraction_from(total, 0)
    return _fraction_from(total, sum(min(mine.regions[n].area(overlap), kit.regions[n].area(overlap.moved(-shift)))
                                     for n in LAYERS))


def _fraction(mine: Drawing, kit: Drawing, shift: db.Vector) -> float:
    """The XOR fraction with the kit drawing moved by shift."""
    return _fraction_from(_total(mine, kit),
                          sum((mine.regions[n] & kit.regions[n].moved(shift)).area() for n in LAYERS))


def kit_cells() -> list[tuple[str, db.Layout, db.Cell]]:
    """(library, layout, cell) of every kit cell compared against."""
    out = []
    for lib in KIT_LIBS:
        ly = db.Layout()
        ly.read(str(tech.kit_path("libs.ref", lib, "gds", f"{lib}.gds")))
        out += [(lib, ly, c) for c in ly.each_cell() if c.name.startswith("sg13g2_")]
    return out


def closest(gds: dict[str, Path]) -> list[Match]:
    """Our cell name -> its GDS; the closest kit cell of each over the eight orientations and the
    alignments of _offsets, at 1 nm, over every cell of KIT_LIBS."""
    kit = []
    for _, ly, c in kit_cells():
        r0 = _drawing(ly, c)
        kit.append((c.name, ly.dbu, {o: r0.transformed(t) for o, t in ORIENTATIONS.items()}))
    out = []
    for name, path in sorted(gds.items()):
        ly = db.Layout()
        ly.read(str(path))
        cell = ly.cell(name)
        if cell is None:
            raise SilinkError(f"{path.name}: no cell {name}")
        mine = _drawing(ly, cell)
        if not any(mine.areas.values()):
            raise SilinkError(f"{path.name}: cell {name} has no shape on {', '.join(LAYERS)}")
        cands = []
        for kn, kdbu, drawn in kit:
            if abs(ly.dbu - kdbu) > 1e-12:
                raise SilinkError(f"{path.name}: database unit {ly.dbu} differs from the kit's {kdbu}")
            cands.append((_area_bound(mine, drawn["R0"]), kn, drawn))
        best = (float("inf"), "", 0)
        for bound, kn, drawn in sorted(cands, key=lambda x: (x[0], x[1])):
            if bound > best[0]:
                break               # no kit cell from here on can come closer
            for i, k in enumerate(drawn.values()):
                for shift in _offsets(mine, k):
                    if _bound(mine, k, shift) <= best[0]:
                        best = min(best, (_fraction(mine, k, shift), kn, i))
        if not best[1]:
            raise SilinkError(f"{path.name}: no kit cell to compare {name} with (kit libraries {', '.join(KIT_LIBS)})")
        out.append(Match(name, best[1], list(ORIENTATIONS)[best[2]], best[0]))
    return out


def row(m: Match) -> dict:
    """m as a row of reports/independence.csv (COLUMNS)."""
    return {"cell": m.cell, "closest_kit_cell": m.closest, "orientation": m.orientation, "xor_fraction": m.xor_fraction}


def check(m: Match) -> gate.Check:
    """A cell's independence check: its XOR fraction against the closest kit cell, by gates.INDEPENDENT."""
    ok = gates.INDEPENDENT.passes(m.xor_fraction)
    return gates.INDEPENDENT.check("independence", f"closest kit cell {m.closest} in {m.orientation}, XOR fraction "
                                   f"{m.xor_fraction:.4g}" + ("" if ok else f": its Activ/GatPoly/Metal1 equal kit "
                                                              f"cell {m.closest} in {m.orientation}"), m.xor_fraction)
