"""What every tall cell shares: the row's library, LEF class and site, its device columns and
cap bank, and the layout (tall.layout). `TallBlockCell` builds its schematic and columns from
the blocks of tall.circuits.
"""
from __future__ import annotations

from typing import ClassVar

from silink.cell import Cell
from silink.layout.builder import CellBuilder
from silink.tall import circuits, row
from silink.tall.columns import device_options
from silink.tall.layout import draw


class TallCell(Cell):
    """A cell of the tall CMOS library. Recipes give `columns`; pins are declared per cell."""
    library: ClassVar[str] = row.LIBRARY
    lef_class: ClassVar[str] = "CORE"
    lef_site: ClassVar[str | None] = row.SITE
    columns: ClassVar[list[tuple[str | None, str | None]]] = []
    # cap_cmim devices, left to right, in one bank over the cell (all top plates on one net)
    caps: ClassVar[list[str]] = []
    # pins pinned on a reserved row track rather than the pin grid
    min_sites: ClassVar[int] = 1
    # the row template's rings the cell carries (guard-ring QA, ringqa.ring_breaks): () = tapless
    rings: ClassVar[tuple[str, ...]] = ("ptap", "ntap")

    def device_options(self) -> dict[str, dict]:
        return device_options(self.sch, self.columns)

    def draw(self, b: CellBuilder, dev) -> None:
        draw(b, self.sch, dev, self.columns, self.pins, self.min_sites, self.caps)


class TallBlockCell(TallCell):
    """A tall cell built from silink.tall.circuits blocks: it writes `net()`, its device lines and their
    (nmos, pmos) columns, and `note`, its schematic's comment; the columns and the schematic
    (ports in pin order) follow from them."""
    note: ClassVar[str] = ""

    def net(self) -> tuple[list[str], list]:
        raise NotImplementedError

    @property
    def columns(self):
        return self.net()[1]

    def schematic(self) -> str:
        return circuits.subckt(self.name, list(self.pins), self.net()[0], self.note)
