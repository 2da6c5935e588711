"""The CML library's conventions: one place for the signal levels every CML cell meets.

Level 1 (upper-level inputs and every output): high = VDD, low = VDD - swing.
Level 2 (lower-level inputs of a two-level stack: clock, select, the XOR's B): level 1 shifted
down by LEVEL2_SHIFT, so that the lower pair keeps drain-source headroom at VDD = 1.2 V
(cml_ls makes level 2 from level 1).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import ClassVar

from . import logic, stack
from .cell import Cell, Params
from .layout import CellBuilder
from .pdk import SilinkError
from .sim import VDD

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


@dataclass(frozen=True)
class CmlParams(Params):
    """What every current-mode stage of the library shares: switching devices, tail, loads."""
    ng: int = 2              # fingers of each switching device
    l: float = 0.13
    w_unit: float = 1.5      # the cml_bias mirror unit: tails are tail_units fingers of it
    l_tail: float = 0.3
    tail_units: int = 6
    w_load: float = 1.5      # rppd loads
    l_load: float = 5.2


def loads(p: CmlParams, sfx: str, top: str, qp: str, qn: str) -> str:
    """The load pair of a stage: RL1 to the inverting output, RL2 to the true one."""
    r = f"VSS rppd w={p.w_load}u l={p.l_load}u b=0"
    return f"RL1{sfx} {top} {qn} {r}\nRL2{sfx} {top} {qp} {r}"


def tail(p: CmlParams, sfx: str, node: str) -> str:
    """The tail: tail_units fingers of the cml_bias unit, mirroring its reference current."""
    return (f"M7{sfx} {node} VBN VSS VSS sg13_lv_nmos w={p.w_unit * p.tail_units:g}u l={p.l_tail}u "
            f"ng={p.tail_units}")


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
    extra_pins: ClassVar[dict[str, str]] = {}

    @property
    def pins(self) -> dict[str, str]:
        """A logic cell's pins follow from its ports: both pins of each port, the bias, the supplies."""
        out = {pin: "input" for port in self.inputs for pin in (port.p, port.n) if pin}
        out.update({pin: "output" for port in self.outputs for pin in (port.p, port.n) if pin})
        return {**out, "VBN": "input", **self.extra_pins, "VDD": "power", "VSS": "ground"}
    bench_pins: ClassVar[dict[str, str]] = {}      # extra pin -> bench net (beyond VBN, VDD, VSS)
    bench_uses: ClassVar[tuple[str, ...]] = ("cml_bias", "cml_buf")
    # the layout: stack rows, bottom (tails) to top (loads), of the schematic's device names
    rows: ClassVar[list[list[str]]] = []

    def device_options(self) -> dict[str, dict]:
        return stack.device_options(self.rows, self.sch)

    def draw(self, b: CellBuilder, dev) -> None:
        stack.draw(b, self.sch, dev, self.rows, self.pins)

    def function_stimulus(self, period: float):
        """The stimulus of the function check; by default the cell's `stimulus`. A cell whose
        toggle-rate pattern leaves input combinations out checks its function with another."""
        return self.stimulus(period)

    @staticmethod
    def rate_to_period(f: float) -> float:
        """The stimulus period that toggles the cell at rate f (clock frequency by default)."""
        return 1 / f

    def measure(self, ctx):
        return logic.measure(ctx, self)

    def resim_delay_ps(self, ctx, corner: str) -> float | None:
        """The table's delay arc (delay_ps) simulated afresh at another unit interval
        (logic.RESIM_PERIOD): what the table says must hold off the point it was measured at."""
        run = logic.run(ctx, self, corner, self.function_stimulus(logic.RESIM_PERIOD), "resim")
        return run.delays_ps.get(self.delay_from)

    def corner_extras(self, ctx, corner: str):
        """Cell-specific measurements and checks at one corner, beside the standard ones."""
        from .bench import Measured
        return Measured()

    def output_load(self, k: int, port, ctx):
        """What output `port` drives in the benches (see logic.standard_load)."""
        return logic.standard_load(k, port, ctx)

    # the behavioural model: module `model` in cells/<model>.v (cells of one function share one)
    model: ClassVar[str | None] = None

    @property
    def model_name(self) -> str:
        return self.model or self.name

    def verilog_path(self) -> Path:
        path = Path(__file__).parent / "cells" / f"{self.model_name}.v"
        if not path.exists():
            raise SilinkError(f"{self.name}: no Verilog model {path.name}")
        return path
