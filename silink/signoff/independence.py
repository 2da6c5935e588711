"""Proof that no cell of ours is a kit cell: a KLayout XOR of Activ, GatPoly and Metal1 against
every cell of the kit's sg13g2_stdcell library and, where sizes allow (both sides within a factor
SIZE_FACTOR of ours), of its sg13g2_io library, origins aligned at the lower-left corners.

For each of our cells the closest kit cell is reported with the XOR area as a fraction of the
union area of the three layers; 0 means the same drawing (a copy), which is an error: a fraction
must exceed gates.INDEPENDENT's minimum.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from silink.errors import SilinkError
from silink.kit import tech
from silink.limits import gate, gates

LAYERS = ("Activ", "GatPoly", "Metal1")
SIZE_FACTOR = 2.0       # an IO cell is compared when its width and height are within this of ours
KIT_LIBS = ("sg13g2_stdcell", "sg13g2_io")
COLUMNS = ["cell", "closest_kit_cell", "xor_fraction"]


@dataclass
class Match:
    cell: str
    closest: str
    xor_fraction: float


def _regions(ly: db.Layout, cell: db.Cell) -> dict[str, db.Region]:
    out = {}
    for name in LAYERS:
        li = ly.find_layer(*tech.layer(name))
        out[name] = db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()
    bb = cell.bbox()
    for r in out.values():
        r.move(-bb.left, -bb.bottom)
    return out


def _fraction(a: dict[str, db.Region], b: dict[str, db.Region]) -> float:
    xor = sum((a[n] ^ b[n]).area() for n in LAYERS)
    union = sum((a[n] + b[n]).merged().area() for n in LAYERS)
    return xor / union if union else 0.0


def kit_cells() -> list[tuple[str, db.Layout, db.Cell]]:
    """(library, layout, cell) of every kit cell compared against."""
    out = []
    for lib in KIT_LIBS:
        ly = db.Layout()
        ly.read(str(tech.kit_path("libs.ref", lib, "gds", f"{lib}.gds")))
        out += [(lib, ly, c) for c in ly.each_cell() if c.name.startswith("sg13g2_")]
    return out


def _comparable(a: db.Box, b: db.Box) -> bool:
    return all(max(x, y) <= SIZE_FACTOR * min(x, y) for x, y in ((a.width(), b.width()), (a.height(), b.height()))
               if min(x, y) > 0)


def closest(gds: dict[str, Path]) -> list[Match]:
    """Our cell name -> its GDS; the closest kit cell of each, at 1 nm (stdcells always, IO cells
    of a comparable size)."""
    kit = [(lib, c.name, c.bbox(), _regions(ly, c), ly.dbu) for lib, ly, c in kit_cells()]
    out = []
    for name, path in sorted(gds.items()):
        ly = db.Layout()
        ly.read(str(path))
        cell = ly.cell(name)
        if cell is None:
            raise SilinkError(f"{path.name}: no cell {name}")
        cands = []
        mine = _regions(ly, cell)
        for lib, kn, kbox, kreg, kdbu in kit:
            if abs(ly.dbu - kdbu) > 1e-12:
                raise SilinkError(f"{path.name}: database unit {ly.dbu} differs from the kit's {kdbu}")
            if lib == "sg13g2_io" and not _comparable(cell.bbox(), kbox):
                continue
            cands.append((_fraction(mine, kreg), kn))
        best = min(cands, key=lambda x: (x[0], x[1]))
        out.append(Match(name, best[1], best[0]))
    return out


def check(m: Match) -> gate.Check:
    """A cell's independence check: its XOR fraction against the closest kit cell, by gates.INDEPENDENT."""
    ok = gates.INDEPENDENT.passes(m.xor_fraction)
    return gates.INDEPENDENT.check("independence", f"closest kit cell {m.closest}, XOR fraction {m.xor_fraction:.4g}"
                                   + ("" if ok else f": its Activ/GatPoly/Metal1 equal kit cell {m.closest}"),
                                   m.xor_fraction)
