"""Abutment arrays: cells placed edge to edge, as a block would place them, for one DRC run.

Each cell's prBoundary touches its neighbour's; bottom edges (the VSS rails) line up. A second
row, apart from the first (the CML cells differ in height, so rows do not share rails), holds
every cell mirrored left-right, so each cell also meets its neighbours with its other side.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from . import pdk

ROW_GAP = 2.0      # um between the two rows


def abutment(gds: dict[str, Path], out: Path, top: str = "abut_array") -> Path:
    """Write a GDS whose top cell holds the given cells abutted in two rows (as drawn, mirrored)."""
    ly = db.Layout()
    ly.dbu = pdk.DBU
    root = ly.create_cell(top)
    cells, sizes = {}, {}
    for name, path in gds.items():
        src = db.Layout()
        src.read(str(path))
        c = ly.create_cell(name)
        c.copy_tree(src.cell(name))
        li = ly.find_layer(*pdk.layer("prBoundary.boundary"))
        cells[name], sizes[name] = c, c.bbox_per_layer(li)
    y = 0
    for mirrored in (False, True):
        x = 0
        for name in gds:
            b = sizes[name]
            if mirrored:          # mirror about the y axis, then put the boundary's left edge at x
                t = db.Trans(db.Trans.M90, x + b.right, y - b.bottom)
            else:
                t = db.Trans(x - b.left, y - b.bottom)
            root.insert(db.CellInstArray(cells[name].cell_index(), t))
            x += b.width()
        y += max(s.height() for s in sizes.values()) + pdk.um(ROW_GAP)
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(str(out), opt)
    return out
