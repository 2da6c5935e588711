"""The pins of a tall cell's other views against the kinds the cell declares (cell.PIN_KINDS, the
checks' own table of what each kind is in each view): its cell in each Liberty file, and its
Verilog model's ports. The LEF's are judged by views.abstract.lef_pin_errors; the three agree when
each agrees with the declaration.

- Liberty: a `pin` group with `direction : input | output | inout` for each signal pin, a `pg_pin`
  with `pg_type : primary_power | primary_ground` for each supply, and no other pin or pg_pin; a
  cell with a signal pin must be in the file (a cell of supplies alone, a tap or fill, is physical
  only and may be absent).
- Verilog: the model's ANSI header `module <model> (input A, output reg Q, ...);` lists exactly the
  signal pins, each with its declared direction, and no supply (a behavioural model has none; the
  block's netlist connects the supplies by their LEF USE). A cell with a signal pin must have a
  model.

Text either reader cannot read (a Liberty file that does not parse, a model without a header it
knows) is an error of the check, never a pass.
"""
from __future__ import annotations

import re
from collections.abc import Mapping

from silink.cell import PIN_KINDS
from silink.errors import SilinkError
from silink.limits import gate, gates
from silink.views.liberty import parse_liberty


def _signal(kinds: Mapping[str, str]) -> bool:
    return any(PIN_KINDS[k].verilog is not None for k in kinds.values() if k in PIN_KINDS)


def _compare(cell: str, stated: dict[str, str], kinds: Mapping[str, str], want: dict[str, str],
             where: str) -> list[str]:
    """What a view states of each pin against what the declared kinds want: missing, other, different."""
    errors = [f"{cell} pin {p}: {where} has no pin {p} (the cell declares it {kinds[p]}: {want[p]})"
              for p in sorted(set(want) - set(stated))]
    errors += [f"{cell} pin {p}: {where} has {stated[p]}, which is no pin of the cell" if p not in kinds else
               f"{cell} pin {p}: {where} has {stated[p]}, not a pin of its declared kind ({kinds[p]})"
               for p in sorted(set(stated) - set(want))]
    errors += [f"{cell} pin {p}: {where} has {stated[p]}; the cell declares it {kinds[p]}: {want[p]}"
               for p in sorted(set(stated) & set(want)) if stated[p] != want[p]]
    return errors


def _unknown(cell: str, kinds: Mapping[str, str]) -> list[str]:
    return [f"{cell} pin {p}: declared kind '{k}' is none of {tuple(PIN_KINDS)}" for p, k in sorted(kinds.items())
            if k not in PIN_KINDS]


def liberty_pin_errors(cells: Mapping[str, Mapping[str, str]], text: str,
                       where: str = "the Liberty file") -> dict[str, list[str]]:
    """Each cell's Liberty group in `text` against its declared pin kinds (`cells`: cell -> pin ->
    kind; module docstring): cell -> its errors. The text is read once."""
    try:
        lib = parse_liberty(text)
    except (SilinkError, IndexError) as e:
        return {cell: [f"{cell}: {where} cannot be read: {e or 'it ends inside a group'}"] for cell in cells}
    return {cell: _liberty_cell(cell, kinds, lib, where) for cell, kinds in cells.items()}


def _group(pin: str, group: str, attr: str, value: str | None) -> str:
    """A Liberty pin group as the messages name it: `pin (A) with direction : input`."""
    return f"{group} ({pin}) with {attr} : {value}" if value is not None else f"{group} ({pin}) without {attr}"


def _liberty_cell(cell: str, kinds: Mapping[str, str], lib, where: str) -> list[str]:
    groups = lib.find("cell", cell)
    if len(groups) > 1:
        return [f"{cell}: {where} has {len(groups)} cells {cell}"]
    if not groups:
        return [f"{cell}: {where} has no cell {cell}"] if _signal(kinds) else []
    stated: dict[str, str] = {}
    errors = _unknown(cell, kinds)
    for g in groups[0].groups:
        if g.kind not in ("pin", "pg_pin"):
            continue
        name = g.args[0] if len(g.args) == 1 else " ".join(g.args)
        attr = "direction" if g.kind == "pin" else "pg_type"
        if name in stated:
            errors.append(f"{cell} pin {name}: {where} has it twice")
        stated[name] = _group(name, g.kind, attr, g.attrs.get(attr))
    want = {p: _group(p, *PIN_KINDS[k].liberty) for p, k in kinds.items() if k in PIN_KINDS}
    return errors + _compare(cell, stated, kinds, want, where)


_COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
_DIRS = ("input", "output", "inout")
_TYPES = {"wire", "reg", "logic", "signed", "unsigned", "tri", "var"}
_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*$")


def verilog_ports(text: str, module: str) -> dict[str, str]:
    """The ports of `module` in Verilog `text`, from its ANSI header: port -> input | output | inout.
    A header it cannot read (no such module, a port without a direction, a name that is no
    identifier, a bus) raises SilinkError."""
    text = _COMMENT.sub(" ", text)
    m = re.search(rf"\bmodule\s+{re.escape(module)}\s*(?:#\s*\((?:[^()]|\([^()]*\))*\)\s*)?\((.*?)\)\s*;", text, re.S)
    if m is None:
        raise SilinkError(f"no header 'module {module} (...);'")
    ports: dict[str, str] = {}
    direction = None
    for item in (i.strip() for i in m.group(1).split(",") if m.group(1).strip()):
        words = item.split()
        if words and words[0] in _DIRS:
            direction, words = words[0], words[1:]
        words = [w for w in words if w not in _TYPES]
        if direction is None or len(words) != 1 or not _NAME.match(words[0]):
            raise SilinkError(f"module {module}: port '{item}' is not '<input|output|inout> [wire|reg] <name>'")
        if words[0] in ports:
            raise SilinkError(f"module {module}: port {words[0]} given twice")
        ports[words[0]] = direction
    return ports


def verilog_pin_errors(cell: str, kinds: Mapping[str, str], text: str | None, module: str,
                       where: str = "the Verilog model") -> list[str]:
    """The Verilog model's ports (`text`: the model file, None when the cell has none) against the
    cell's declared pin kinds (module docstring)."""
    if text is None:
        return [f"{cell}: no Verilog model (the cell has signal pins)"] if _signal(kinds) else []
    try:
        ports = verilog_ports(text, module)
    except SilinkError as e:
        return [f"{cell}: {where} cannot be read: {e}"]
    want = {p: f"port {p} ({PIN_KINDS[k].verilog})" for p, k in kinds.items()
            if k in PIN_KINDS and PIN_KINDS[k].verilog}
    return _unknown(cell, kinds) + _compare(cell, {p: f"port {p} ({d})" for p, d in ports.items()}, kinds, want, where)


def view_pins_check(errors: list[str]) -> gate.Check:
    """One tall cell's Liberty and Verilog pins (liberty_pin_errors, verilog_pin_errors), decided by
    gates.VIEW_PINS."""
    return gates.VIEW_PINS.check("Liberty and Verilog pins", "; ".join(errors) or "each pin of its Liberty cell "
                                 "(both corners) and each port of its Verilog model of its declared kind, none "
                                 "missing, none other", len(errors))
