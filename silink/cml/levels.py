"""The CML library's conventions: one place for the signal levels every CML cell meets.

Level 1 (upper-level inputs and every output): high = VDD, low = VDD - swing.
Level 2 (lower-level inputs of a two-level stack: clock, select, the XOR's B): level 1 shifted
down by LEVEL2_SHIFT, so that the lower pair keeps drain-source headroom at VDD = 1.2 V
(cml_ls makes level 2 from level 1).
"""
from __future__ import annotations

from silink.characterize.sim import VDD

STATED_SWING_MV = 300.0     # single-ended, guaranteed minimum at tt, ss and ff
SWING_MAX_MV = 400.0        # headroom limit: the next stage's pair must stay out of triode
LEVEL2_SHIFT = 0.2          # V
WIRE_CAP_FF = 5.0           # per output, beside a fan-out of one cml_buf
EDGE_PS = 15.0              # 0-100 % transition time of ideal stimulus sources
SETTLE_FRACTION = 0.9       # toggle-rate criterion: eye at the sample >= 90 % of the stated swing
CMOS_SWING_MV = 0.95 * VDD * 1000   # a CMOS output's stated swing: within 5 % of the rails


def levels(level: int, swing_v: float = STATED_SWING_MV / 1000) -> tuple[float, float]:
    """(high, low) voltage of a level-1 or level-2 CML signal."""
    if level not in (1, 2):
        raise ValueError(f"CML level must be 1 or 2, got {level}")
    shift = 0.0 if level == 1 else LEVEL2_SHIFT
    return VDD - shift, VDD - swing_v - shift
