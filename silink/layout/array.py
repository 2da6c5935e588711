"""Abutment arrays: cells placed edge to edge, as a block would place them, for one DRC run.

Each cell's prBoundary touches its neighbour's; bottom edges (the VSS rails) line up. A second
row, apart from the first (the CML cells differ in height, so rows do not share rails), holds
every cell mirrored left-right, so each cell also meets its neighbours with its other side.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from silink.kit import tech

ROW_GAP = 2.0      # um between the two rows


def abutment(gds: dict[str, Path], out: Path, top: str = "abut_array") -> Path:
    """Write a GDS whose top cell holds the given cells abutted in two rows (as drawn, mirrored)."""
    ly = db.Layout()
    ly.dbu = tech.DBU
    root = ly.create_cell(top)
    cells, sizes = {}, {}
    for name, path in gds.items():
        src = db.Layout()
        src.read(str(path))
        c = ly.create_cell(name)
        c.copy_tree(src.cell(name))
        li = ly.find_layer(*tech.layer("prBoundary.boundary"))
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
        y += max(s.height() for s in sizes.values()) + tech.um(ROW_GAP)
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(str(out), opt)
    return out


# --------------------------------------------------------------------------- the tall CMOS row
def pair_sequence(names: list[str]) -> list[str]:
    """A sequence in which every ordered pair (a, b) of `names`, a == b included, stands side by
    side exactly once: an Eulerian circuit of the complete digraph with loops (Hierholzer, edges
    taken in name order, so the sequence is fixed). It starts and ends with names[0]."""
    if not names:
        return []
    out_edges = {a: list(reversed(names)) for a in names}    # pop() takes them in name order
    stack, seq = [names[0]], []
    while stack:
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            seq.append(stack.pop())
    return seq[::-1]


def _load_cells(ly: db.Layout, gds: dict[str, Path]) -> tuple[dict, dict]:
    cells, sizes = {}, {}
    li = ly.layer(*tech.layer("prBoundary.boundary"))
    for name, path in gds.items():
        src = db.Layout()
        src.read(str(path))
        c = ly.create_cell(name)
        c.copy_tree(src.cell(name))
        cells[name], sizes[name] = c, c.bbox_per_layer(li)
    return cells, sizes


def tall_abutment(gds: dict[str, Path], order: list[str], out: Path, row_height: float,
                  top: str = "tall_abut_array", tap_cells: set[str] | None = None) -> tuple[Path, list[str]]:
    """The tall cells as OpenROAD places them: four rows of one sequence in which every cell stands
    beside every other (and itself) once (`pair_sequence`), in the orientations of alternating
    rows that share their rails: R0; MX (flipped onto the first row's VDD rail); MY (mirrored,
    on the second row's VSS rail); R180 (= MX mirrored, on the third row's VDD rail). So each
    cell meets every cell with both of its sides, upright and flipped. A sequence that starts
    or ends with a cell outside `tap_cells` (a tapless fill) is refused: fills stand between
    cells that carry their rings. Returns the GDS and the sequence."""
    seq = pair_sequence(order)
    if tap_cells is not None and seq and (seq[0] not in tap_cells or seq[-1] not in tap_cells):
        raise ValueError(f"the abutment row would start or end with a tapless cell: {seq[0]}, {seq[-1]}")
    ly = db.Layout()
    ly.dbu = tech.DBU
    root = ly.create_cell(top)
    cells, sizes = _load_cells(ly, gds)
    h = tech.um(row_height)
    for name, b in sizes.items():
        if b.height() != h or b.bottom != 0:
            raise ValueError(f"{name}: boundary {b} is not one row ({row_height} um) from y = 0")
    rows = [(db.Trans.R0, 0, False), (db.Trans.M0, 2 * h, False), (db.Trans.M90, 2 * h, True),
            (db.Trans.R180, 4 * h, True)]
    for rot, y, mirrored in rows:
        x = 0
        for name in seq:
            b = sizes[name]
            dx = x + b.right if mirrored else x - b.left
            root.insert(db.CellInstArray(cells[name].cell_index(), db.Trans(rot, dx, y)))
            x += b.width()
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(str(out), opt)
    return out, seq


def lvs_wrapper(cell_gds: Path, cell: str, inv_gds: Path, inv: str, inv_cdl: str, out_dir: Path,
                cell_cdl: str, cell_pins: list[str]) -> tuple[Path, Path, str]:
    """A device-less cell between two inverters, for the kit LVS (which cannot compare an empty
    circuit): one flat GDS `inv | cell | inv` (abutted) in which the inverters' supply labels are
    removed and their signal labels renamed A1/Y1, A2/Y2, so that VDD and VSS are named only on
    the cell under test; and the CDL of the two inverters on VDD/VSS beside one instance of the
    cell's own schematic `cell_cdl`, connected by position in the order of `cell_pins` (its pins
    are the wrapper's supplies), so that whatever that schematic holds is compared too. LVS passes
    only if the cell's rails carry VDD and VSS from one inverter to the other and keep them apart.
    Returns (gds, cdl, top cell name)."""
    top = f"lvs_{cell}"
    out_dir.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.dbu = tech.DBU
    root = ly.create_cell(top)
    text_layers = {tech.layer(n) for n in tech.layers() if n.endswith((".text", ".label"))}
    x = 0
    pieces = [(inv_gds, inv, {"A": "A1", "Y": "Y1", "VDD": None, "VSS": None}), (cell_gds, cell, {}),
              (inv_gds, inv, {"A": "A2", "Y": "Y2", "VDD": None, "VSS": None})]
    for path, name, rename in pieces:
        src = db.Layout()
        src.read(str(path))
        sc = src.cell(name)
        bnd = sc.bbox_per_layer(src.layer(*tech.layer("prBoundary.boundary")))
        t = db.Trans(x - bnd.left, -bnd.bottom)
        for li in src.layer_indexes():
            info = src.get_info(li)
            dst = ly.layer(info.layer, info.datatype)
            is_text = (info.layer, info.datatype) in text_layers
            it = sc.begin_shapes_rec(li)
            while not it.at_end():
                s = it.shape()
                tt = db.ICplxTrans(t) * it.trans()
                if s.is_text() and is_text:
                    net = rename.get(s.text_string, s.text_string)
                    if net is not None:
                        tx = s.text.transformed(tt)
                        tx.string = net
                        root.shapes(dst).insert(tx)
                elif not s.is_text():
                    root.shapes(dst).insert(s.polygon.transformed(tt))
                it.next()
        x += bnd.width()
    gds = out_dir / f"{top}.gds"
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(str(gds), opt)
    lines = [f".SUBCKT {top} A1 Y1 A2 Y2 VDD VSS"]
    for k in (1, 2):
        for line in inv_cdl.splitlines():
            tok = line.split()
            if tok and tok[0][0] in "Mm":
                nets = [{"A": f"A{k}", "Y": f"Y{k}"}.get(n, n) for n in tok[1:5]]
                lines.append(" ".join([f"{tok[0]}_{k}", *nets, *tok[5:]]))
    lines += [f"X{cell} {' '.join(cell_pins)} {cell}", f".ENDS {top}", cell_cdl.rstrip()]
    cdl = out_dir / f"{top}.cdl"
    cdl.write_text("\n".join(lines) + "\n")
    return gds, cdl, top
