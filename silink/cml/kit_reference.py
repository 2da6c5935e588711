"""The kit's own cells as measured references, beside the CML cells that do the same job.

A kit cell is only read: its layout is copied out of the kit's GDS into a run folder, extracted
with the same Magic extraction as ours, and simulated with the same benches (stimulus, sampling,
toggle-rate criterion, corners) and the matching Verilog model. It is never placed in our library.
Its load is one identical kit cell (on the input named first) plus the library's wire capacitance.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import klayout.db as db

from silink.characterize import bench, cml_function, sim
from silink.characterize.bench import RATE_CORNERS, Context, Measured, over_corners
from silink.characterize.cml_function import Port
from silink.cml import levels
from silink.cml.cells.cml_dff import CmlDff
from silink.cml.cells.cml_mux2 import CmlMux2
from silink.cml.cells.cml_xor2 import CmlXor2
from silink.errors import SilinkError
from silink.kit import tech
from silink.signoff import extraction

SUPPLY_RATE_GHZ = 1.0           # the supply current is averaged over a run at this toggle rate


@dataclass
class KitRef:
    """A kit standard cell seen through the logic bench: logical ports mapped to its pins."""
    kit: str                                 # the kit's cell name
    inputs: tuple
    outputs: tuple
    model: str                               # the Verilog model (one of ours, the same function)
    stimulus: Callable
    function_stimulus: Callable
    delay_from: str
    bench_pins: dict = field(default_factory=dict)
    divide_fed: dict = field(default_factory=dict)      # as CmlCell.divide_fed: a flip-flop divides by two

    @staticmethod
    def rate_to_period(f: float) -> float:
        return 1 / f

    @staticmethod
    def stated_swing(corner: str) -> float:
        """A CMOS output's stated swing: levels.CMOS_SWING of the corner's VDD."""
        return levels.cmos_swing_mv(sim.vdd(corner))

    @property
    def name(self) -> str:
        """The extracted copy's name: apart from the kit's own netlists, which name the original."""
        return "ref_" + self.kit

    @property
    def model_name(self) -> str:
        return self.model

    def verilog_path(self) -> Path:
        return Path(__file__).parent / "cells" / f"{self.model}.v"

    def output_load(self, k: int, port: Port, ctx):
        """Fan-out of one identical (extracted) cell: its first input on the output, the others held,
        the pins the bench ties (RESET_B) tied alike; every other pin (its outputs: Q, Q_N) on a net of
        its own, never on a net of the cell under test."""
        netlist = ctx.netlist(self.name)
        held = {p.p: "0" for p in self.inputs[1:]}
        tied = {pin: net for pin, net in self.bench_pins.items() if net in ("vdd", "0")}
        conns = {self.inputs[0].p: f"o_{port.p}", **held, **tied, "VDD": "vdd", "VSS": "0"}
        ports = sim.subckt_ports(netlist, self.name)
        conns = {p: conns.get(p, f"load{k}_{p}") for p in ports}
        return ({str(netlist)}, [sim.instance(f"load{k}", netlist, self.name, conns),
                                 f"Cw{k}p o_{port.p} 0 {levels.WIRE_CAP_FF}f"])


def _cmos(*pins: tuple[str, str]) -> tuple:
    return tuple(Port(name, pin, "") for name, pin in pins)


def references() -> dict[str, KitRef]:
    return {
        "sg13g2_mux2_1": KitRef("sg13g2_mux2_1", _cmos(("A", "A1"), ("B", "A0"), ("S", "S")),
                                _cmos(("Z", "X")), "cml_mux2", CmlMux2.stimulus, CmlMux2.function_stimulus, "S"),
        "sg13g2_xor2_1": KitRef("sg13g2_xor2_1", _cmos(("A", "A"), ("B", "B")), _cmos(("Z", "X")),
                                "cml_xor2", CmlXor2.stimulus, CmlXor2.stimulus, "A"),
        "sg13g2_dfrbp_1": KitRef("sg13g2_dfrbp_1", _cmos(("D", "D"), ("CK", "CLK")), _cmos(("Q", "Q")),
                                 "cml_dff", CmlDff.stimulus, CmlDff.stimulus, "CK",
                                 bench_pins={"RESET_B": "vdd", "Q_N": "qn_open"}, divide_fed={"D": "qn", "Q_N": "qn"}),
    }


# the CML cells and the kit cell each is compared with
PAIRS = {"cml_mux2": "sg13g2_mux2_1", "cml_mux2fb": "sg13g2_mux2_1", "cml_xor2": "sg13g2_xor2_1",
         "cml_dff": "sg13g2_dfrbp_1", "cml_dffm": "sg13g2_dfrbp_1"}


def extract_kit_cell(name: str, workdir: Path) -> tuple[Path, float]:
    """Copy one kit cell out of the kit GDS (read only) and extract it; returns netlist and area."""
    workdir.mkdir(parents=True, exist_ok=True)
    src = db.Layout()
    src.read(str(tech.kit_path("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")))
    cell = src.cell(name)
    if cell is None:
        raise SilinkError(f"the kit has no cell {name}")
    ly = db.Layout()
    ly.dbu = src.dbu
    ly.create_cell("ref_" + name).copy_tree(cell)
    gds = workdir / f"ref_{name}.gds"
    ly.write(str(gds))
    bnd = src.find_layer(*tech.layer("prBoundary.boundary"))
    box = cell.dbbox_per_layer(bnd) if bnd is not None else cell.dbbox()
    return extraction.extract(gds, "ref_" + name, workdir / "pex"), box.width() * box.height()


def run_all(cells_built: list[str], pex: dict[str, Path], build_dir: Path,
            corners: tuple[str, ...] = RATE_CORNERS) -> tuple[dict[str, Measured], dict[str, float], dict[str, Path]]:
    """Extract and measure every kit reference that a built CML cell is paired with: the
    measurements, areas and extracted netlists (by the copy's name, ref_<kit cell>)."""
    from concurrent.futures import ThreadPoolExecutor
    refs = references()
    wanted = sorted({PAIRS[c] for c in cells_built if c in PAIRS})
    areas, measured, netlists = {}, {}, {}

    def one(name: str):
        netlist, area = extract_kit_cell(name, build_dir / "ref" / name)
        ctx = Context({**pex, refs[name].name: netlist}, build_dir / "ref" / name / "sim", corners)
        # a bench's error fails the reference's measurement, not the build (bench.attempt)
        return name, bench.attempt(lambda: measure(refs[name], ctx), lambda e: bench.failed(e, corners)), area, netlist
    with ThreadPoolExecutor(max_workers=max(1, len(wanted))) as pool:
        for name, m, area, netlist in pool.map(one, wanted):
            measured[name], areas[name], netlists[refs[name].name] = m, area, netlist
    return measured, areas, netlists


def measure(ref: KitRef, ctx: Context) -> Measured:
    """Function (cml_function.function_check of one run at cml_function.SLOW_PERIOD), delay (the worse
    of rise and fall), toggle rate (the same definition as its CML counterpart: the flip-flop's
    divide-by-two, the others' data rate with an eye of 90 % of the stated swing) and the supply
    current averaged over a run at SUPPLY_RATE_GHZ."""

    def one(corner: str) -> Measured:
        m = Measured()
        slow = cml_function.run(ctx, ref, corner, ref.function_stimulus(cml_function.SLOW_PERIOD), "slow")
        m.checks.append(cml_function.function_check(ref, corner, [slow]))

        fmax = cml_function.toggle_rate_ghz(ctx, ref, corner)
        at = cml_function.run(ctx, ref, corner, ref.stimulus(ref.rate_to_period(SUPPLY_RATE_GHZ * 1e9)), "supply")
        m.rows.append({"corner": corner, "delay_ps": slow.delays_ps.get(ref.delay_from), "fmax_ghz": fmax,
                       "supply_ua": at.supply_ua})
        return m
    return over_corners(ctx, one)
