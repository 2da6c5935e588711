"""The cell library: one module per cell, registered here by name."""
from __future__ import annotations

from ..pdk import SilinkError
from .cml_bbpd import CmlBbpd
from .cml_bias import CmlBias
from .cml_dco4 import CmlDco4
from .cml_buf import CmlBuf
from .cml_c2c import CmlC2c
from .cml_dff import CmlDff
from .cml_dffm import CmlDffm
from .cml_latch import CmlLatch
from .cml_mux2 import CmlMux2
from .cml_mux2fb import CmlMux2Fb
from .cml_term100 import CmlTerm50, CmlTerm100
from .cml_xor2 import CmlXor2

CELLS = {c.name: c for c in (CmlBuf, CmlBias, CmlTerm100, CmlTerm50, CmlLatch, CmlDff, CmlDffm, CmlMux2, CmlMux2Fb, CmlXor2, CmlBbpd, CmlDco4, CmlC2c)}


def names() -> list[str]:
    return list(CELLS)


def get(name: str):
    try:
        return CELLS[name]
    except KeyError:
        raise SilinkError(f"unknown cell '{name}' (known: {', '.join(CELLS)})") from None
