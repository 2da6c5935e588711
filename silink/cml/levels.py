"""The CML library's conventions: one place for the signal levels every CML cell meets.

Level 1 (upper-level inputs and every output): high = VDD, low = VDD - swing, at the corner's VDD
(kit.corners.CML: 1.2 V, 1.08 V at ss).
Level 2 (lower-level inputs of a two-level stack: clock, select, the XOR's B): level 1 shifted
down by LEVEL2_SHIFT, so that the lower pair keeps drain-source headroom (cml_ls makes level 2
from level 1).
"""
from __future__ import annotations

STATED_SWING_MV = 300.0     # single-ended, the stated minimum at tt, ss and ff
SWING_MAX_MV = 400.0        # headroom limit: the next stage's pair must stay out of triode
LEVEL2_SHIFT = 0.2          # V
WIRE_CAP_FF = 5.0           # per output, beside a fan-out of one cml_buf
EDGE_PS = 15.0              # 0-100 % transition time of ideal stimulus sources
SETTLE_FRACTION = 0.9       # toggle-rate criterion: eye at the sample >= 90 % of the stated swing
CMOS_SWING = 0.95           # a CMOS output's stated swing: within 5 % of the rails, x VDD


def cmos_swing_mv(vdd: float) -> float:
    """A CMOS output's stated swing (mV) on a supply of `vdd` volts (read as 2 (v - VDD/2))."""
    return CMOS_SWING * vdd * 1000


def levels(level: int, vdd: float, swing_v: float = STATED_SWING_MV / 1000) -> tuple[float, float]:
    """(high, low) voltage of a level-1 or level-2 CML signal on a supply of `vdd` volts."""
    if level not in (1, 2):
        raise ValueError(f"CML level must be 1 or 2, got {level}")
    shift = 0.0 if level == 1 else LEVEL2_SHIFT
    return vdd - shift, vdd - swing_v - shift
