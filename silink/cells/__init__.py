"""The cell library: one module per cell, registered here by name."""
from __future__ import annotations

from ..pdk import SilinkError
from .cml_bias import CmlBias
from .cml_buf import CmlBuf
from .cml_dff import CmlDff
from .cml_latch import CmlLatch
from .cml_mux2 import CmlMux2
from .cml_term100 import CmlTerm100
from .cml_xor2 import CmlXor2

CELLS = {c.name: c for c in (CmlBuf, CmlBias, CmlTerm100, CmlLatch, CmlDff, CmlMux2, CmlXor2)}


def names() -> list[str]:
    return list(CELLS)


def get(name: str):
    try:
        return CELLS[name]
    except KeyError:
        raise SilinkError(f"unknown cell '{name}' (known: {', '.join(CELLS)})") from None
