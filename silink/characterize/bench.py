"""What every bench shares: the `Context` of a cell's measurement (extracted netlists, a work
folder, the corners), what it returns (`Measured`: table rows, DC rows, checks), the corners run
in parallel (`over_corners`), and the search for the highest rate a criterion holds at
(`max_rate_ghz`).
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from silink.errors import SilinkError
from silink.limits.gate import Check


@dataclass
class Context:
    """What a cell's measurement needs: extracted netlists, a work folder, the corners."""
    pex: dict[str, Path]
    workdir: Path
    corners: tuple[str, ...] = ("tt", "ss", "ff")
    schematics: dict[str, Path] = field(default_factory=dict)   # ngspice form of the hand schematic

    def schematic(self, cell: str) -> Path:
        try:
            return self.schematics[cell]
        except KeyError:
            raise SilinkError(f"bench needs the schematic netlist of {cell}, which was not built") from None

    def netlist(self, cell: str) -> Path:
        try:
            return self.pex[cell]
        except KeyError:
            raise SilinkError(f"bench needs the extracted netlist of {cell}, which was not built") from None


@dataclass
class Measured:
    rows: list[dict] = field(default_factory=list)      # reports/cml.csv rows
    dc: list[dict] = field(default_factory=list)        # reports/cml_dc.csv rows
    checks: list[Check] = field(default_factory=list)


def over_corners(ctx: Context, one_corner) -> Measured:
    """Run `one_corner(corner) -> Measured` for every corner in parallel (each is independent
    ngspice work); merge the results in corner order."""
    with ThreadPoolExecutor(max_workers=len(ctx.corners)) as pool:
        parts = list(pool.map(one_corner, ctx.corners))
    m = Measured()
    for part in parts:
        m.rows += part.rows
        m.dc += part.dc
        m.checks += part.checks
    return m


def max_rate_ghz(ok_at, lo: float = 0.5e9, hi: float = 200e9, rel: float = 0.005) -> float:
    """Highest frequency (GHz) at which ok_at(f) holds, by bisection on a log scale: the low end of
    the final bracket; 0 when even `lo` fails. ok_at must be monotonic (true below, false above)."""
    if not ok_at(lo):
        return 0.0
    if ok_at(hi):
        return hi / 1e9
    while hi / lo > 1 + rel:
        mid = float(np.sqrt(lo * hi))
        if ok_at(mid):
            lo = mid
        else:
            hi = mid
    return lo / 1e9
