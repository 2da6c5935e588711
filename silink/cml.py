"""The CML library's conventions: one place for the signal levels every CML cell meets.

Level 1 (upper-level inputs and every output): high = VDD, low = VDD - swing.
Level 2 (lower-level inputs of a two-level stack: clock, select, the XOR's B): level 1 shifted
down by LEVEL2_SHIFT, so that the lower pair keeps drain-source headroom at VDD = 1.2 V
(cml_ls makes level 2 from level 1).
"""
from __future__ import annotations

from pathlib import Path
from typing import ClassVar

from .cell import Cell
from .pdk import SilinkError
from .sim import VDD

STATED_SWING_MV = 300.0     # single-ended, guaranteed minimum at tt, ss and ff
SWING_MAX_MV = 400.0        # headroom limit: the next stage's pair must stay out of triode
LEVEL2_SHIFT = 0.2          # V
WIRE_CAP_FF = 5.0           # per output, beside a fan-out of one cml_buf
EDGE_PS = 15.0              # 0-100 % transition time of ideal stimulus sources
SETTLE_FRACTION = 0.9       # toggle-rate criterion: eye at the sample >= 90 % of the stated swing


def levels(level: int, swing_v: float = STATED_SWING_MV / 1000) -> tuple[float, float]:
    """(high, low) voltage of a level-1 or level-2 CML signal."""
    if level not in (1, 2):
        raise ValueError(f"CML level must be 1 or 2, got {level}")
    shift = 0.0 if level == 1 else LEVEL2_SHIFT
    return VDD - shift, VDD - swing_v - shift


class CmlCell(Cell):
    """A cell of the CML library: its stated swing and load are the library's unless it says otherwise.

    Logic cells also name their differential ports (logic.Port) and carry a Verilog model
    `<name>.v` beside their module.
    """
    stated_swing_mv: ClassVar[float] = STATED_SWING_MV
    swing_max_mv: ClassVar[float] = SWING_MAX_MV
    wire_cap_ff: ClassVar[float] = WIRE_CAP_FF
    inputs: ClassVar[tuple] = ()
    outputs: ClassVar[tuple] = ()
    bench_pins: ClassVar[dict[str, str]] = {}      # extra pin -> bench net (beyond VBN, VDD, VSS)

    def verilog_path(self) -> Path:
        path = Path(__file__).parent / "cells" / f"{self.name}.v"
        if not path.exists():
            raise SilinkError(f"{self.name}: no Verilog model {path.name}")
        return path
