"""Planted faults, made by code on a copy of a built layout, netlist or Verilog model, for tests that
prove a check can fail."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

from silink.cell import has_init
from silink.errors import SilinkError
from silink.kit import tech
from silink.kit.netlist import value
from silink.layout.builder import Box, Placed


def _load(gds: Path) -> tuple[db.Layout, db.Cell]:
    ly = db.Layout()
    ly.read(str(gds))
    return ly, ly.top_cell()


def _save(ly: db.Layout, out: Path) -> Path:
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(str(out), opt)
    return out


def cut_spacing(gds: Path, out: Path, layer: str = "Metal1", gap: float = 0.10) -> Box:
    """Narrow the first facing pair of `layer` shapes found spaced more than the rule (and less than
    rule + 0.1 um) down to `gap` um by widening one of them; for every gap up to the rule it is the
    same pair, so a gap just below the rule and one at it differ in nothing else. Returns the added
    rectangle."""
    ly, top = _load(gds)
    li = ly.find_layer(*tech.layer(layer))
    rule = tech.rule({"Metal1": "M1_b"}.get(layer, "Mn_b"))
    reg = db.Region(top.begin_shapes_rec(li)).merged()
    for ep in reg.space_check(tech.um(rule + 0.1), False, db.Metrics.Projection).each():
        a, b = ep.first, ep.second
        vertical = a.dx() == 0 and b.dx() == 0
        if not vertical and not (a.dy() == 0 and b.dy() == 0):
            continue                                  # corner to corner: not a facing pair
        across = (lambda p: p.x) if vertical else (lambda p: p.y)
        along = (lambda p: p.y) if vertical else (lambda p: p.x)
        v1 = max(min(along(a.p1), along(a.p2)), min(along(b.p1), along(b.p2)))
        v2 = min(max(along(a.p1), along(a.p2)), max(along(b.p1), along(b.p2)))
        d = across(b.p1) - across(a.p1)
        if v2 - v1 < tech.um(0.2) or abs(d) <= tech.um(max(gap, rule)):
            continue
        u1, u2 = sorted((across(a.p1), across(a.p1) + d - (tech.um(gap) if d > 0 else -tech.um(gap))))
        box = db.Box(u1, v1, u2, v2) if vertical else db.Box(v1, u1, v2, u2)
        top.shapes(li).insert(box)
        _save(ly, out)
        return Box.of(box)
    raise SilinkError(f"{gds.name}: no facing {layer} shapes within {rule + 0.1:.2f} um to narrow")


def remove_shapes(gds: Path, out: Path, layer: str, inside: list[Box], count: int | None = None) -> int:
    """Delete the shapes of `layer` lying inside any of the boxes (um), the first `count` of them
    (all when None), left to right. Returns how many were removed."""
    ly, top = _load(gds)
    li = ly.find_layer(*tech.layer(layer))
    regions = [b.dbox() for b in inside]
    hits = sorted((s for s in top.shapes(li).each() if any(s.bbox().inside(r) for r in regions)),
                  key=lambda s: (s.bbox().left, s.bbox().bottom))[:count]
    if not hits:
        raise SilinkError(f"{gds.name}: no {layer} inside {inside}")
    for s in hits:
        top.shapes(li).erase(s)
    _save(ly, out)
    return len(hits)


def device_bypassed(gds: Path, out: Path, device: Placed) -> Box:
    """A copy of a built layout in which a two-terminal device (a resistor) is bypassed: a Metal1
    strap over its body joins its two terminals A and B (the builder's record of the device,
    `CellBuilder.devices`), so that whatever hung on one end now sits on the other's net, the
    device itself left in place. Refused when the strap would touch any Metal1 but the two
    terminals', or when they are already joined. Returns the strap."""
    if set(device.terms) != {"A", "B"} or any(len(v) != 1 for v in device.terms.values()):
        raise SilinkError(f"{gds.name}: {device.name} is not a two-terminal device (terminals {sorted(device.terms)})")
    a, b = device.term("A"), device.term("B")
    strap = a.union(b)
    ly, top = _load(gds)
    li = ly.find_layer(*tech.layer("Metal1"))
    m1 = db.Region(top.begin_shapes_rec(li)).merged()
    ends = [m1.interacting(db.Region(t.dbox())) for t in (a, b)]
    if any(e.count() != 1 for e in ends) or (ends[0] ^ ends[1]).is_empty():
        raise SilinkError(f"{gds.name}: {device.name}'s terminals are not two separate Metal1 shapes")
    others = m1.interacting(db.Region(strap.dbox())) - ends[0] - ends[1]
    if not others.is_empty():
        raise SilinkError(f"{gds.name}: a strap over {device.name} ({strap}) would touch other Metal1 at "
                          f"{[str(p.bbox()) for p in others.each()]}")
    top.shapes(li).insert(strap.dbox())
    _save(ly, out)
    return strap


def fingers_removed(netlist: Path, out: Path, cell: str, gate: str, count: int) -> Path:
    """A copy of an extracted netlist in which `count` of the MOS fingers of subcircuit `cell` whose
    gate is net `gate` (e.g. a CML cell's tail, gated by VBN) are taken out, the first ones in the
    file, every other line unchanged: what a tail drawn with fewer fingers conducts. The copy's
    first lines say it is a deliberate test bug. Refused unless at least one such finger stays."""
    lines = netlist.read_text().splitlines()
    span = _body(lines, cell)
    found = [i for i in range(*span) if len(tok := lines[i].split()) > 5 and tok[0][0] in "XxMm"
             and "mos" in tok[5].lower() and tok[2] == gate] if span else []
    if not 0 < count < len(found):
        raise SilinkError(f"{netlist.name}: {cell} has {len(found)} MOS fingers gated by {gate}; "
                          f"cannot take out {count} and leave one")
    gone = set(found[:count])
    return _headed_copy(netlist, [x for i, x in enumerate(lines) if i not in gone], out, "netlist",
                        f"{count} of the {len(found)} MOS fingers of {cell} gated by {gate} taken out")


def swap_ports(netlist: Path, out: Path, cell: str, swaps: dict[str, str]) -> Path:
    """A copy of an extracted netlist in which the named inputs of subcircuit `cell` are exchanged
    inside it (e.g. {"SP": "AP", "SN": "AN"}): every device that was on SP is now on AP and the
    other way round, while the ports keep their names. What a wiring mistake between two inputs is."""
    both = {**swaps, **{v: k for k, v in swaps.items()}}
    lines = netlist.read_text().splitlines()
    inside, found = False, False
    for i, line in enumerate(lines):
        low = line.lower()
        if low.startswith(f".subckt {cell.lower()} "):
            inside = found = True
            continue
        if inside and low.startswith(".ends"):
            inside = False
        if inside and line and not line.startswith("*"):
            lines[i] = " ".join(both.get(t, t) for t in line.split())
    if not found:
        raise SilinkError(f"{netlist.name}: no .subckt {cell}")
    out.write_text("\n".join(lines) + "\n")
    return out


def move_layout(gds: Path, out: Path, dx: float, dy: float) -> Path:
    """A copy of a layout with everything in it (shapes, labels, prBoundary) moved by (dx, dy) um:
    the cell's origin is then off its prBoundary's lower left (dx = -3.16, dy = -0.96 gives cml_buf
    as 9e49d17 drew it, its prBoundary's corner at (-3.16, -0.96))."""
    ly, top = _load(gds)
    top.transform(db.Trans(db.Vector(tech.um(dx), tech.um(dy))))
    return _save(ly, out)


WRONG_OUTPUT = {"inverted": "~{}", "unknown": "1'bx"}     # how model_output makes its output wrong


def model_output(model: Path, out: Path, module: str, inputs: list[str], outputs: list[str], wrong: str,
                 how: str = "inverted") -> Path:
    """A copy of the Verilog model `model` in which output `wrong` of `module` is wrong and every other
    output right: the model's module renamed `<module>_right`, wrapped by a module `<module>` with the
    same ports (and its parameter INIT passed on, when it has one) that passes each output through
    but `wrong`: inverted ("inverted") or never known ("unknown", 1'bx). The copy's first lines say it
    is a deliberate test bug."""
    if wrong not in outputs or how not in WRONG_OUTPUT:
        raise SilinkError(f"{model.name}: no way to make output {wrong!r} {how!r} (outputs {outputs})")
    text, n = re.subn(rf"\bmodule\s+{re.escape(module)}\b", f"module {module}_right", model.read_text())
    if n != 1:
        raise SilinkError(f"{model.name}: {n} modules named {module}, not one")
    init = has_init(model)
    ports = [f"input {p}" for p in inputs] + [f"output {p}" for p in outputs]
    conns = ", ".join([f".{p}({p})" for p in inputs] + [f".{p}({p}_right)" for p in outputs])
    wrap = [f"// A DELIBERATE TEST BUG: a damaged copy of {model.name} (a test input, never a product model);",
            f"// output {wrong} is made {how}, every other output passes through.",
            f"module {module}" + (" #(parameter INIT = 1'b0)" if init else "") + f" ({', '.join(ports)});",
            f"  wire {', '.join(f'{p}_right' for p in outputs)};",
            f"  {module}_right" + (" #(.INIT(INIT))" if init else "") + f" right ({conns});",
            *[f"  assign {p} = {WRONG_OUTPUT[how].format(p + '_right') if p == wrong else p + '_right'};"
              for p in outputs],
            "endmodule", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(wrap) + text)
    return out


def _headed_copy(src: Path, lines: list[str], out: Path, kind: str, what: str) -> Path:
    """`lines` (from `src`) written to `out`, headed by two comment lines saying it is a deliberate
    test bug, a damaged copy never a product `kind`, and what was changed."""
    head = [f"* A DELIBERATE TEST BUG: a damaged copy of {src.name} (a test input, never a product {kind});",
            f"* {what}."]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(head + lines) + "\n")
    return out


def _schematic_copy(cdl: Path, lines: list[str], out: Path, what: str, index: int, line: str) -> Path:
    """`cdl`'s `lines` with line `index` replaced by `line`, headed as a deliberate test bug."""
    return _headed_copy(cdl, lines[:index] + [line] + lines[index + 1:], out, "schematic", what)


def _opens(tok: list[str], cell: str) -> bool:
    """The tokens of a line are `.SUBCKT cell ...` (any case)."""
    return len(tok) > 1 and tok[0].lower() == ".subckt" and tok[1].lower() == cell.lower()


def _body(lines: list[str], cell: str) -> tuple[int, int] | None:
    """(index of the `.SUBCKT cell` line, index of its `.ENDS`) in `lines`; None when there is none."""
    start = next((i for i, text in enumerate(lines) if _opens(text.split(), cell)), None)
    end = None if start is None else next((i for i in range(start + 1, len(lines))
                                           if [w.lower() for w in lines[i].split()[:1]] == [".ends"]), None)
    return None if end is None else (start, end)


def schematic_ports_swapped(cdl: Path, out: Path, cell: str, a: str, b: str) -> Path:
    """A copy of a schematic (CDL) with ports `a` and `b` exchanged in the .SUBCKT line of `cell`
    only, its body unchanged: the ports keep their nets, only their order changes, which is what a
    positional instance of the cell connects by."""
    lines = cdl.read_text().splitlines()
    for i, line in enumerate(lines):
        tok = line.split()
        if _opens(tok, cell):
            if tok.count(a) != 1 or tok.count(b) != 1 or a == b:
                raise SilinkError(f"{cdl.name}: the .SUBCKT {cell} line does not list {a} and {b} once each: '{line}'")
            swap = {a: b, b: a}
            return _schematic_copy(cdl, lines, out, f"ports {a} and {b} swapped in the .SUBCKT {cell} line", i,
                                   " ".join(tok[:2] + [swap.get(t, t) for t in tok[2:]]))
    raise SilinkError(f"{cdl.name}: no .SUBCKT {cell} line")


def schematic_device_stepped(cdl: Path, out: Path, device: str, key: str, step_um: float) -> Path:
    """A copy of a schematic (CDL) with one size `key` (w or l) of one device changed by `step_um`
    (a grid step above or below), every other line unchanged."""
    lines = cdl.read_text().splitlines()
    for i, line in enumerate(lines):
        tok = line.split()
        if tok and tok[0] == device:
            found = [k for k, t in enumerate(tok) if t.lower().startswith(f"{key.lower()}=")]
            if len(found) != 1:
                raise SilinkError(f"{cdl.name}: device {device} has {len(found)} '{key}=' values, not one: '{line}'")
            old = value(tok[found[0]].split("=", 1)[1]) * 1e6
            new = round(old + step_um, 6)
            if new <= 0:
                raise SilinkError(f"{cdl.name}: {device} {key} {old:g} um cannot be stepped by {step_um:+g} um")
            tok[found[0]] = f"{key}={new:g}u"
            return _schematic_copy(cdl, lines, out, f"{device}'s {key} {old:g}u -> {new:g}u ({step_um * 1e3:+g} nm)",
                                   i, " ".join(tok))
    raise SilinkError(f"{cdl.name}: no device {device}")


def schematic_line_added(cdl: Path, out: Path, cell: str, line: str) -> Path:
    """A copy of a schematic (CDL) with one more line (a device) in subcircuit `cell`, just before
    its .ENDS: what a device drawn into the schematic but not the layout is."""
    lines = cdl.read_text().splitlines()
    span = _body(lines, cell)
    if span is None:
        raise SilinkError(f"{cdl.name}: no .SUBCKT {cell} ... .ENDS")
    end = span[1]
    return _schematic_copy(cdl, lines, out, f"'{line}' added to {cell}", end, f"{line}\n{lines[end]}")
