"""The row template of the tall CMOS library `silink_tall`: every number of the row, once.

Coordinates in um, in the frame of a cell placed R0 (origin at the prBoundary's lower left).
A row is 15 Metal1/Metal3 tracks of 0.42 um = 6.30 um tall on a 0.48 um site.

From bottom to top:

- the VSS rail: a ptap strip (Activ, pSD, contacts, Metal1) centred on the bottom edge, so that
  rows flipped about their VSS edge share it;
- the nmos region, closed by a ptap ring: the rail strip, a strip at `PTAP_MID` and a side at
  each cell edge;
- the NWell from `NWELL_Y` up, past the top edge (rows flipped about their VDD edge share it);
- the pmos region, closed by an ntap ring: a strip at `NTAP_MID`, the VDD rail strip centred on
  the top edge and a side at each cell edge;
- Metal3 tracks reserved for the whole row: `VBN` (the DCO's tail bias, track 0, over the VSS
  rail) and `VDDQ` (the quiet supply, track 14, over the VDD rail). They run through every cell
  so that they join by abutment; cells that use them pin them, the others carry them as metal.
- Signal pins are Metal2, centred on the 0.48 um pin grid (`pin_x`), long enough to cross the
  Metal3 tracks left free for the router (`ROUTER_TRACKS_N` over the nmos, `ROUTER_TRACKS_P`
  over the pmos).

Cell-edge side strips lie inside the cell (their contacts keep the contact spacing to a
neighbour's); the rails, NWell and reserved tracks run edge to edge.
"""
from __future__ import annotations

from silink.kit.tech import rule
from silink.layout.builder import snap

LIBRARY = "silink_tall"
SITE = "silink_tall_site"
SITE_W = 0.48
TRACK = 0.42
TRACKS = 15
HEIGHT = round(TRACKS * TRACK, 3)          # 6.30

TAP_W = 0.34                # every ring strip: Activ width (contact centred, enclosure 0.09)
RAIL_W = TAP_W              # Metal1 rails = the rail strips' Metal1, centred on the edges
SIDE_W = TAP_W              # the ring sides at the left and right cell edges, inside the cell

PTAP_MID = 2.00             # bottom of the nmos ring's upper strip (Activ)
NWELL_Y = snap(PTAP_MID + TAP_W + rule("NW_f"))          # NWell edge, ptap kept clear by NW_f
NTAP_MID = snap(NWELL_Y + rule("NW_e"))                  # bottom of the pmos ring's lower strip
NWELL_TOP = snap(HEIGHT + TAP_W / 2 + rule("NW_e"))       # past the VDD strip by its enclosure
NWELL_SIDE = rule("NW_e")                                # NWell past the side edges

# device bands: where the nmos and pmos Activ may lie (the generator keeps the rules in them)
NMOS_ACT_Y1 = 0.55          # nmos Activ bottom (above the VSS strip, pSD and poly end clear)
PMOS_ACT_Y2 = 5.75          # pmos Activ top (below the VDD strip, pSD and poly end clear)


def track_y(k: int) -> float:
    """Centre of Metal1/Metal3 track k (0 at the bottom)."""
    if not 0 <= k < TRACKS:
        raise ValueError(f"track {k} is outside the row (0..{TRACKS - 1})")
    return snap(TRACK / 2 + k * TRACK)


RESERVED = {"VBN": 0, "VDDQ": 14}          # row-wide Metal3 tracks
ROUTER_TRACKS_N = (1, 2)                    # Metal3 tracks over the nmos left to the router
ROUTER_TRACKS_P = (11, 12, 13)              # Metal3 tracks over the pmos left to the router
M3_TRACK_W = rule("Mn_a")


def pin_x(i: int) -> float:
    """Centre of pin column i: the middle of site i."""
    return snap(SITE_W / 2 + i * SITE_W)


def sites(width: float) -> int:
    n = round(width / SITE_W)
    if abs(n * SITE_W - width) > 1e-6:
        raise ValueError(f"width {width} is not a whole number of {SITE_W} um sites")
    return n


def lef_site() -> str:
    return (f"SITE {SITE}\n  CLASS CORE ;\n  SYMMETRY X Y ;\n"
            f"  SIZE {SITE_W:.3f} BY {HEIGHT:.3f} ;\nEND {SITE}\n")
