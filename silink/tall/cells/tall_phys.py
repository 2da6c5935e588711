"""tall_tap and tall_fill_1/2/4: the row's physical cells (no transistors).

The tap cell is the row template's two rings alone; fill cells are tapless: rails, NWell and
the reserved tracks only, so that they sit between cells that carry their own rings.
"""
from __future__ import annotations

from dataclasses import dataclass

from silink.cell import Params
from silink.layout.builder import Box, CellBuilder
from silink.tall import frame, row
from silink.tall.cell import TallCell


@dataclass(frozen=True)
class PhysParams(Params):
    sites: int = 3          # two ring sides and a pSD space between them


class TallTap(TallCell):
    name = "tall_tap"
    summary = "tap cell: the ptap and ntap rings of the row, empty"
    Params = PhysParams
    pins = {"VDD": "power", "VSS": "ground"}

    def schematic(self) -> str:
        return ".SUBCKT tall_tap VDD VSS\n.ENDS tall_tap\n"

    def draw(self, b: CellBuilder, dev) -> None:
        w = self.p.sites * row.SITE_W
        frame.frame(b, w)
        b.boundary(Box(0.0, 0.0, w, row.HEIGHT))


class _Fill(TallCell):
    summary = "fill cell (tapless): rails, NWell, reserved tracks"
    pins = {"VDD": "power", "VSS": "ground"}
    sites = 1
    rings = ()

    def schematic(self) -> str:
        return f".SUBCKT {self.name} VDD VSS\n.ENDS {self.name}\n"

    def draw(self, b: CellBuilder, dev) -> None:
        frame.fill_frame(b, self.sites * row.SITE_W)


class TallFill1(_Fill):
    name = "tall_fill_1"
    sites = 1


class TallFill2(_Fill):
    name = "tall_fill_2"
    sites = 2


class TallFill4(_Fill):
    name = "tall_fill_4"
    sites = 4
