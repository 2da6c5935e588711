"""The row template drawn into a cell (tall.row holds its numbers): the ptap and ntap rings, the
rails, the NWell and the reserved Metal3 tracks; `fill_frame` for tapless cells.
"""
from __future__ import annotations

from silink.kit.tech import rule
from silink.layout.builder import Box, CellBuilder, GRID, snap
from silink.tall import row


# ---------------------------------------------------------------------------------------------
def frame(b: CellBuilder, width: float, used: set[str] = frozenset()) -> None:
    """The row template drawn into a cell of `width`: rings, rails, NWell, reserved tracks."""
    h, t = row.HEIGHT, row.TAP_W
    _strip(b, Box(0, -t / 2, width, t / 2), "ptap", contacts_x=True)
    _strip(b, Box(0, row.PTAP_MID, width, row.PTAP_MID + t), "ptap", contacts_x=True)
    _strip(b, Box(0, row.NTAP_MID, width, row.NTAP_MID + t), "ntap", contacts_x=True)
    _strip(b, Box(0, h - t / 2, width, h + t / 2), "ntap", contacts_x=True)
    for x1 in (0.0, width - row.SIDE_W):
        _strip(b, Box(x1, t / 2 - 0.01, x1 + row.SIDE_W, row.PTAP_MID + 0.01), "ptap", contacts_x=False)
        _strip(b, Box(x1, row.NTAP_MID + t - 0.01, x1 + row.SIDE_W, h - t / 2 + 0.01), "ntap", contacts_x=False)
    b.rect("NWell", Box(-row.NWELL_SIDE, row.NWELL_Y, width + row.NWELL_SIDE, row.NWELL_TOP))
    b.pin("VSS", "Metal1", Box(0, -t / 2, width, t / 2))
    b.pin("VDD", "Metal1", Box(0, h - t / 2, width, h + t / 2))
    reserved_tracks(b, width, used)


def reserved_tracks(b: CellBuilder, width: float, used) -> None:
    """The row-wide Metal3 tracks. In a cell too narrow for the Metal3 area rule on its own
    (tall_fill_1) they reach past the side edges, over the neighbours' identical tracks."""
    over = max(0.0, snap((rule("Mn_d") / row.M3_TRACK_W - width) / 2 + GRID))
    for net, k in row.RESERVED.items():
        y = row.track_y(k)
        box = b.rect("Metal3", Box(-over, y - row.M3_TRACK_W / 2, width + over, y + row.M3_TRACK_W / 2))
        if net in used:
            b.pin(net, "Metal3", box)


def _strip(b: CellBuilder, box: Box, kind: str, contacts_x: bool) -> None:
    """One straight piece of a tap ring: Activ, implant, Metal1 and contacts on the row's grids."""
    enc = rule("pSD_c1")
    b.rect("Activ", box)
    b.rect("Metal1", box)
    b.rect("pSD" if kind == "ptap" else "nSD", box.grow(enc))
    c = rule("Cnt_a") / 2
    if contacts_x:       # along a strip: on the site grid, so abutting and flipped cells agree
        y = snap(box.cy)
        n = int(round(box.w / row.SITE_W))
        for i in range(n):
            x = snap(box.x1 + row.pin_x(i))
            b.rect("Cont", Box(x - c, y - c, x + c, y + c))
    else:                # a side: a column at the side's centre, clear of the strips' contacts
        x = snap(box.cx)
        pitch = 0.36
        y1, y2 = box.y1 + 0.26, box.y2 - 0.26
        n = int((y2 - y1) / pitch + 1e-9) + 1
        y0 = (y1 + y2) / 2 - (n - 1) * pitch / 2
        for i in range(n):
            y = snap(y0 + i * pitch)
            b.rect("Cont", Box(x - c, y - c, x + c, y + c))


def fill_frame(b: CellBuilder, width: float) -> None:
    """A tapless cell: the Metal1 rails, the NWell and the reserved tracks; its boundary."""
    h, t = row.HEIGHT, row.TAP_W
    b.rect("NWell", Box(-row.NWELL_SIDE, row.NWELL_Y, width + row.NWELL_SIDE, row.NWELL_TOP))
    b.pin("VSS", "Metal1", b.rect("Metal1", Box(0, -t / 2, width, t / 2)))
    b.pin("VDD", "Metal1", b.rect("Metal1", Box(0, h - t / 2, width, h + t / 2)))
    reserved_tracks(b, width, set())
    b.boundary(Box(0.0, 0.0, width, h))
