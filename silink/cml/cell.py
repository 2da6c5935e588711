"""What every CML cell shares: the stage's parameters (switching devices, tail, loads), the load
and tail lines of a schematic, and `CmlCell`: stated swing and load, ports, the stack layout
(layout.stack) and the function benches (characterize.cml_function).
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

from silink.cell import Cell, Params
from silink.characterize import cml_function, sim
from silink.characterize.bench import Measured
from silink.cml import levels
from silink.cml.levels import STATED_SWING_MV, SWING_MAX_MV, WIRE_CAP_FF
from silink.layout import stack
from silink.layout.builder import CellBuilder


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

    Logic cells also name their differential ports (cml_function.Port) and carry a Verilog model
    `<name>.v` beside their module.
    """
    stated_swing_mv: ClassVar[float] = STATED_SWING_MV
    swing_max_mv: ClassVar[float] = SWING_MAX_MV
    cmos_output: ClassVar[bool] = False     # a rail-to-rail output: its stated swing follows VDD
    wire_cap_ff: ClassVar[float] = WIRE_CAP_FF
    inputs: ClassVar[tuple] = ()
    outputs: ClassVar[tuple] = ()
    extra_pins: ClassVar[dict[str, str]] = {}

    @classmethod
    def stated_swing(cls, corner: str) -> float:
        """The stated single-ended swing (mV) at a CML corner: stated_swing_mv, or for a CMOS output
        levels.CMOS_SWING of the corner's VDD (1026 mV at ss's 1.08 V)."""
        return levels.cmos_swing_mv(sim.vdd(corner)) if cls.cmos_output else cls.stated_swing_mv

    @property
    def pins(self) -> dict[str, str]:
        """A logic cell's pins follow from its ports: both pins of each port, the bias, the supplies."""
        out = {pin: "input" for port in self.inputs for pin in (port.p, port.n) if pin}
        out.update({pin: "output" for port in self.outputs for pin in (port.p, port.n) if pin})
        return {**out, "VBN": "input", **self.extra_pins, "VDD": "power", "VSS": "ground"}
    bench_pins: ClassVar[dict[str, str]] = {}      # extra pin -> bench net (beyond VBN, VDD, VSS)
    # a flip-flop's toggle rate is its divide-by-two: D's pins -> the bench nets of its inverted output
    # (cml_function.toggle_rate_ghz); empty: a data rate on the cell's rate stimulus
    divide_fed: ClassVar[dict[str, str]] = {}
    bench_uses: ClassVar[tuple[str, ...]] = ("cml_bias", "cml_buf")
    # the layout: stack rows, bottom (tails) to top (loads), of the schematic's device names
    rows: ClassVar[list[list[str]]] = []

    def device_options(self) -> dict[str, dict]:
        return stack.device_options(self.rows, self.sch)

    def draw(self, b: CellBuilder, dev) -> None:
        stack.draw(b, self.sch, dev, self.rows, self.pins)

    def function_stimulus(self, period: float, n: int | None = None):
        """The stimulus of the function check (n periods; default: the stimulus's own count); by
        default the cell's `stimulus`. A cell whose toggle-rate pattern leaves input combinations
        out checks its function with another."""
        return self.stimulus(period) if n is None else self.stimulus(period, n)

    @staticmethod
    def rate_to_period(f: float) -> float:
        """The stimulus period that toggles the cell at rate f (clock frequency by default)."""
        return 1 / f

    def measure(self, ctx):
        return cml_function.measure(ctx, self)

    def resim_delay_ps(self, ctx, corner: str) -> float | None:
        """The table's delay arc (delay_ps) simulated afresh at another unit interval
        (cml_function.RESIM_PERIOD): what the table says must hold off the point it was measured at."""
        run = cml_function.run(ctx, self, corner, self.function_stimulus(cml_function.RESIM_PERIOD), "resim")
        return run.delays_ps.get(self.delay_from)

    def corner_extras(self, ctx, corner: str):
        """Cell-specific measurements and checks at one corner, beside the standard ones."""
        return Measured()

    def output_load(self, k: int, port, ctx):
        """What output `port` drives in the benches (see cml_function.standard_load)."""
        return cml_function.standard_load(k, port, ctx)
