"""What a cell is: typed parameters, a hand-written schematic, a layout recipe, a spec.

A cell module defines one subclass of `Cell`. Everything else (LVS and ngspice netlists,
device generation, GDS, LEF, table rows) is derived from these by the shared machinery.
"""
from __future__ import annotations

import dataclasses
import functools
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import ClassVar

import klayout.db as db

from silink.errors import SilinkError
from silink.kit import netlist
from silink.layout.builder import CellBuilder

PIN_KINDS = ("input", "output", "inout", "power", "ground")


def has_init(model: Path) -> bool:
    """A Verilog model with a parameter INIT: a cell without reset, given the state its circuit
    powered up in (tall_function reads it; damage.model_output passes it on)."""
    return re.search(r"\bparameter\s+INIT\b", model.read_text()) is not None


@dataclass(frozen=True)
class Params:
    """Base of every cell's parameter set. Subclasses add typed fields with defaults."""

CML_LIBRARY = "silink_cml"      # the library of a cell that names no other (the tall one: row.LIBRARY)


class Cell:
    name: ClassVar[str]
    summary: ClassVar[str]
    Params: ClassVar[type] = Params
    # pin name -> one of PIN_KINDS; must equal the schematic's ports and the layout's pins
    pins: ClassVar[dict[str, str]]
    # the library the cell belongs to, and its LEF class and site
    library: ClassVar[str] = CML_LIBRARY
    lef_class: ClassVar[str] = "BLOCK"
    lef_site: ClassVar[str | None] = None

    def __init__(self, **overrides):
        fields = {f.name: f for f in dataclasses.fields(self.Params)}
        for key, val in overrides.items():
            if key not in fields:
                raise SilinkError(f"{self.name}: unknown parameter '{key}' "
                                  f"(known: {', '.join(sorted(fields)) or 'none'})")
            want = type(getattr(self.Params(), key))
            if want is float and isinstance(val, int):
                val = float(val)
            if not isinstance(val, want):
                raise SilinkError(f"{self.name}: parameter '{key}' must be {want.__name__}, got {val!r}")
            overrides[key] = val
        self.p = self.Params(**overrides)
        self.check()

    def check(self) -> None:
        """Cell-level parameter checks beyond the kit's device limits (override)."""

    @functools.cached_property
    def sch(self) -> netlist.Subckt:
        """The parsed hand-written schematic."""
        return netlist.parse(self.schematic())

    # -- the three things a cell author writes ----------------------------------
    def schematic(self) -> str:
        """Hand-written SPICE subcircuit in device-letter form."""
        raise NotImplementedError

    def device_options(self) -> dict[str, dict]:
        """Layout-only generator options per device instance (e.g. which side the gate contact is)."""
        return {}

    def draw(self, b: CellBuilder, dev: dict[str, db.Layout]) -> None:
        """The layout recipe: place dev[...] in b, wire, ring, pin."""
        raise NotImplementedError

    # -- measurement --------------------------------------------------------------
    # Cells whose extracted netlists this cell's bench also needs.
    bench_uses: ClassVar[tuple[str, ...]] = ()

    def measure(self, ctx) -> list[dict]:
        """Simulate the extracted cell; return one table row (dict) per corner."""
        raise NotImplementedError

    # the behavioural model: module `model` in <model>.v beside the cell's module (cells of one
    # function share one)
    model: ClassVar[str | None] = None

    @property
    def model_name(self) -> str:
        return self.model or self.name

    def verilog_path(self) -> Path:
        path = Path(sys.modules[type(self).__module__].__file__).parent / f"{self.model_name}.v"
        if not path.exists():
            raise SilinkError(f"{self.name}: no Verilog model {path.name}")
        return path
