"""The cell library: one module per cell, registered here by name."""
from __future__ import annotations

from ..pdk import SilinkError
from .cml_bias import CmlBias
from .cml_buf import CmlBuf
from .cml_dff import CmlDff
from .cml_latch import CmlLatch
from .cml_term100 import CmlTerm100

CELLS = {c.name: c for c in (CmlBuf, CmlBias, CmlTerm100, CmlLatch, CmlDff)}


def names() -> list[str]:
    return list(CELLS)


def get(name: str):
    try:
        return CELLS[name]
    except KeyError:
        raise SilinkError(f"unknown cell '{name}' (known: {', '.join(CELLS)})") from None
