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


@dataclass(frozen=True)
class PinKind:
    """What a declared pin kind means in each view a user's tool reads: the LEF pin's DIRECTION and
    USE (LEF/DEF 5.8: USE POWER / GROUND for a pin of the power distribution network, SIGNAL for the
    rest), the Liberty group and its direction or pg_type, and the Verilog model's port (None: not a
    port; a behavioural model has no supplies). The views' pin checks judge by this table; the
    writers keep their own (views.abstract.LEF_DIR, views.liberty), so a writer that goes wrong is
    not judged by its own mistake."""
    lef_direction: str
    lef_use: str
    liberty: tuple[str, str, str]   # (group, attribute, value): a pin's direction, a pg_pin's pg_type
    verilog: str | None


PIN_KINDS = {"input": PinKind("INPUT", "SIGNAL", ("pin", "direction", "input"), "input"),
             "output": PinKind("OUTPUT", "SIGNAL", ("pin", "direction", "output"), "output"),
             "inout": PinKind("INOUT", "SIGNAL", ("pin", "direction", "inout"), "inout"),
             "power": PinKind("INOUT", "POWER", ("pg_pin", "pg_type", "primary_power"), None),
             "ground": PinKind("INOUT", "GROUND", ("pg_pin", "pg_type", "primary_ground"), None)}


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


_A_KIND = {"input": "an input", "output": "an output", "inout": "an inout pin", "power": "a power pin",
           "ground": "a ground pin"}


def lef_kind_errors(cell: str, stated: dict[str, tuple[str, str]], kinds: dict[str, str] | None,
                    reader: str = "the LEF") -> list[str]:
    """Each LEF pin's DIRECTION and USE as `reader` read them (pin -> (direction, use); "" for no
    DIRECTION statement) against the kind the cell declares (`kinds`, PIN_KINDS' meaning). A pin of
    no declared kind, or no declaration at all, is an error: then nothing could be judged."""
    if kinds is None:
        return [f"{cell}: no cell named {cell} declares its pins (cell.declared_pins): DIRECTION and USE of "
                f"{reader} cannot be checked"]
    errors = []
    for pin, (direction, use) in sorted(stated.items()):
        kind = PIN_KINDS.get(kinds.get(pin, ""))
        if kind is None:
            errors.append(f"{cell} pin {pin}: the cell declares no kind of pin {pin} (its declared pins: "
                          f"{' '.join(sorted(kinds))}); DIRECTION and USE of {reader} cannot be checked")
            continue
        said = f"the cell declares {pin} {_A_KIND[kinds[pin]]}"
        if direction != kind.lef_direction:
            got = f"DIRECTION {direction}" if direction else "no DIRECTION"
            errors.append(f"{cell} pin {pin}: {got} in {reader}; {said}: DIRECTION {kind.lef_direction}")
        if use != kind.lef_use:
            errors.append(f"{cell} pin {pin}: USE {use} in {reader}; {said}: USE {kind.lef_use}")
    return errors


def declared_pins(name: str) -> dict[str, str] | None:
    """The pins (name -> kind) the cell class named `name` declares (its default instance's `pins`);
    None when no class of a module imported so far is named so. Two classes of that name declaring
    different pins is an error."""
    found, todo = [], list(Cell.__subclasses__())
    while todo:
        cls = todo.pop()
        todo += cls.__subclasses__()
        if cls.__dict__.get("name") == name:
            found.append(dict(cls().pins))          # (a property of some cells: their default instance's)
    if any(f != found[0] for f in found[1:]):
        raise SilinkError(f"{name}: {len(found)} cell classes of that name declare different pins: {found}")
    return found[0] if found else None
