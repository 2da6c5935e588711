"""Proof that no cell of ours is a kit cell: a KLayout XOR of Activ, GatPoly and Metal1 against
every cell of the kit's sg13g2_stdcell library, origins aligned at the lower-left corners.

For each of our cells the closest kit cell is reported with the XOR area as a fraction of the
union area of the three layers; 0 means the same drawing (a copy), which is an error.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import pdk

LAYERS = ("Activ", "GatPoly", "Metal1")
SAME = 1e-6             # an XOR fraction at or below this is the same drawing
COLUMNS = ["cell", "closest_kit_cell", "xor_fraction"]


@dataclass
class Match:
    cell: str
    closest: str
    xor_fraction: float


def _regions(ly: db.Layout, cell: db.Cell) -> dict[str, db.Region]:
    out = {}
    for name in LAYERS:
        li = ly.find_layer(*pdk.layer(name))
        out[name] = db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()
    bb = cell.bbox()
    for r in out.values():
        r.move(-bb.left, -bb.bottom)
    return out


def _fraction(a: dict[str, db.Region], b: dict[str, db.Region]) -> float:
    xor = sum((a[n] ^ b[n]).area() for n in LAYERS)
    union = sum((a[n] + b[n]).merged().area() for n in LAYERS)
    return xor / union if union else 0.0


def kit_cells() -> tuple[db.Layout, list[db.Cell]]:
    ly = db.Layout()
    ly.read(str(pdk.kit_path("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")))
    return ly, [c for c in ly.each_cell() if c.name.startswith("sg13g2_")]


def closest(gds: dict[str, Path]) -> list[Match]:
    """Our cell name -> its GDS; the closest kit cell of each, at 1 nm."""
    kly, kcells = kit_cells()
    kit = {c.name: _regions(kly, c) for c in kcells}
    out = []
    for name, path in sorted(gds.items()):
        ly = db.Layout()
        ly.read(str(path))
        cell = ly.cell(name)
        if cell is None:
            raise pdk.SilinkError(f"{path.name}: no cell {name}")
        if abs(ly.dbu - kly.dbu) > 1e-12:
            raise pdk.SilinkError(f"{path.name}: database unit {ly.dbu} differs from the kit's {kly.dbu}")
        mine = _regions(ly, cell)
        best = min(((_fraction(mine, k), kn) for kn, k in kit.items()), key=lambda x: (x[0], x[1]))
        out.append(Match(name, best[1], best[0]))
    return out
