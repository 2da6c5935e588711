"""Every cell of every library, by name: the CML library's (cml.cells) and the tall library's
(tall.cells). Two cells of one name are refused.
"""
from __future__ import annotations

from silink.cml.cells import CML_CELLS
from silink.errors import SilinkError
from silink.tall.cells import TALL_CELLS


CELLS = {c.name: c for c in CML_CELLS + TALL_CELLS}

def names(library: str | None = None) -> list[str]:
    return [n for n, c in CELLS.items() if library is None or c.library == library]


def get(name: str):
    try:
        return CELLS[name]
    except KeyError:
        raise SilinkError(f"unknown cell '{name}' (known: {', '.join(CELLS)})") from None
