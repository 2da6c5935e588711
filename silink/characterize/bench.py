"""What every bench shares: the `Context` of a cell's measurement (extracted netlists, a work
folder, the corners), what it returns (`Measured`: table rows, DC rows, checks), a measurement
that stops with an error (`attempt`, `failed`), the corners run in parallel (`over_corners`), and the search for the
highest rate a criterion holds at (`max_rate_ghz`).
"""
from __future__ import annotations

import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import numpy as np

from silink.errors import SilinkError
from silink.limits import gates
from silink.limits.gate import Check
from silink.signoff.toolrun import ToolError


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


def failed(error: Exception, corners: tuple, step: str = "measure") -> Measured:
    """A cell whose bench could not measure it (see `attempt`): a failed check of the step (gates.RAN,
    naming the error: the build's output and reports/unmet.csv) and a row per corner with every
    figure left empty."""
    return Measured(rows=[{"corner": c} for c in corners], checks=[gates.RAN.check(step, str(error), False)])


def attempt(run: Callable[[], Measured], on_error: Callable[[Exception], Measured]) -> Measured:
    """run(), or on_error(e) where a bench stops with an error (a SilinkError, a run that timed
    out): the cell fails its measurement, not the whole build. A tool run that did not complete
    (toolrun.ToolError) stops the build, as everywhere."""
    try:
        return run()
    except ToolError:
        raise
    except (SilinkError, subprocess.TimeoutExpired) as e:
        return on_error(e)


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


# the rate searches (toggle rates, data rates): bisection on a log scale over RATE_RANGE_HZ, a count of
# RATE_STEPS steps (resolution (16 / 0.5) ** (1 / 2 ** 9) - 1 = 0.7 %)
RATE_RANGE_HZ = (0.5e9, 16e9)
RATE_STEPS = 9
RATE_CORNERS = ("tt", "ss")     # the rate searches run at these (ff is checked for function and swing)


def max_rate_ghz(ok_at, lo: float = RATE_RANGE_HZ[0], hi: float = RATE_RANGE_HZ[1], steps: int = RATE_STEPS) -> float:
    """Highest frequency (GHz) at which ok_at(f) holds, by `steps` bisections of [lo, hi] on a log
    scale: the low end of the final bracket; 0 when even `lo` fails, `hi` when `hi` holds. ok_at must
    be monotonic (true below, false above)."""
    if not ok_at(lo):
        return 0.0
    if ok_at(hi):
        return hi / 1e9
    for _ in range(steps):
        mid = float(np.sqrt(lo * hi))
        if ok_at(mid):
            lo = mid
        else:
            hi = mid
    return lo / 1e9
