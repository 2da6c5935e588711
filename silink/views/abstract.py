"""Abstract LEF of a built cell (and of a library), and the check of its pins against the layout's."""
from __future__ import annotations

from collections.abc import Iterable, Mapping
from pathlib import Path

import klayout.db as db

from silink.cell import declared_pins, lef_kind_errors
from silink.errors import SilinkError
from silink.kit import tech
from silink.layout.builder import METALS, Box, CellBuilder, layout_pins
from silink.limits import gate, gates
from silink.views import lef_text

LEF_LAYERS = METALS         # the metals a LEF names: pins and OBS
# the writer's own DIRECTION and USE of each declared kind (the checks judge by cell.PIN_KINDS)
LEF_DIR = {"input": ("INPUT", "SIGNAL"), "output": ("OUTPUT", "SIGNAL"), "inout": ("INOUT", "SIGNAL"),
           "power": ("INOUT", "POWER"), "ground": ("INOUT", "GROUND")}


def _f(x: float) -> str:
    return f"{x:.3f}"


def lef(b: CellBuilder, pins: dict[str, str], lef_class: str = "BLOCK", site: str | None = None) -> str:
    """Abstract LEF: SIZE from the prBoundary, pins on their real pin shapes, OBS on the rest of
    each metal (merged metal minus the pin shapes). Every coordinate is the layout's own: the
    layout's origin must be the prBoundary's lower left (build.layout puts it there), the frame in
    which ORIGIN 0 0 and FOREIGN <cell> 0 0 place the GDS cell where the macro is placed."""
    bb: Box = b.bbox
    if (bb.x1, bb.y1) != (0, 0):
        raise SilinkError(f"{b.name}: the prBoundary's lower left is at ({bb.x1}, {bb.y1}), not at the layout's "
                          "origin: a LEF with FOREIGN 0 0 would place the layout off its abstract")
    out = [f"MACRO {b.name}", f"  CLASS {lef_class} ;", "  ORIGIN 0 0 ;", "  FOREIGN {} 0 0 ;".format(b.name),
           f"  SIZE {_f(bb.w)} BY {_f(bb.h)} ;", "  SYMMETRY X Y ;"]
    if site:
        out.append(f"  SITE {site} ;")
    pin_region: dict[str, db.Region] = {}
    for net in sorted(b.pins):
        direction, use = LEF_DIR[pins[net]]
        out += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer, r in b.pins[net]:
            out.append(f"      LAYER {layer} ;")
            out.append(f"        RECT {_f(r.x1)} {_f(r.y1)} {_f(r.x2)} {_f(r.y2)} ;")
            pin_region.setdefault(layer, db.Region()).insert(r.dbox())
        out += ["    END", f"  END {net}"]
    obs = []
    for layer in LEF_LAYERS:
        li = b.ly.find_layer(*tech.layer(layer))
        if li is None:
            continue
        reg = db.Region(b.top.begin_shapes_rec(li)).merged()
        reg -= pin_region.get(layer, db.Region())
        rects = sorted((Box.of(p.bbox()) for p in reg.decompose_trapezoids_to_region().each()),
                       key=lambda r: (r.y1, r.x1, r.y2, r.x2))
        if rects:
            obs.append(f"    LAYER {layer} ;")
            obs += [f"      RECT {_f(r.x1)} {_f(r.y1)} {_f(r.x2)} {_f(r.y2)} ;" for r in rects]
    if obs:
        out += ["  OBS"] + obs + ["  END"]
    out.append(f"END {b.name}")
    return "\n".join(out) + "\n"


def lef_library(macros: list[str], sites: tuple[str, ...] = ()) -> str:
    """A LEF file: header, the given SITE definitions (a library with its own row), the macros."""
    head = "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
    return head + "".join(s + "\n" for s in sites) + "\n".join(macros) + "\nEND LIBRARY\n"


def lef_pin_errors(text: str, gds: Path, cell: str, ports: Iterable[str] | None = None,
                   kinds: Mapping[str, str] | None = None) -> list[str]:
    """The LEF macro `cell` read as a placement tool reads it, against the layout in `gds`.

    A placement puts the GDS cell named by FOREIGN with its origin at the macro's origin (LEF/DEF:
    a DEF location is the lower left of the placed SIZE box; ORIGIN and FOREIGN offsets move the
    geometry and the GDS cell from there). Our LEF gives both as 0 0 (an offset is an error here: the
    tools differ on its sign), so the macro's frame is the GDS cell's own, and with nothing
    subtracted: the SIZE box must be the prBoundary, and every pin rectangle a pin-purpose shape of
    the layout on the same metal under a label of the same net.

    The LEF's pins must be the cell's: `ports` (the build gives its schematic's .SUBCKT ports), and
    every labelled pin of the layout (builder.layout_pins); each pin with at least one rectangle, and no
    other pin. A LEF the reader cannot read (views.lef_text: an unknown or malformed statement) is
    an error, not an empty macro.

    Each pin's DIRECTION and USE must be those of the kind the cell declares it (`kinds`: pin ->
    kind, by default the declaration of the cell class named `cell`, cell.declared_pins), by the
    checks' own table cell.PIN_KINDS (LEF/DEF 5.8: a supply USE POWER / GROUND, a signal USE SIGNAL
    and DIRECTION INPUT, OUTPUT or INOUT as declared); a pin without a DIRECTION statement fails. No
    declaration to compare with is an error too. The declared pins are pins of the cell as well."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        return [f"{cell}: no cell {cell} in {gds}"]
    try:
        macros, _ = lef_text.read_lef_text(text)
    except SilinkError as e:
        return [f"{cell}: the LEF cannot be read: {e}"]
    mac = macros.get(cell)
    if mac is None:
        return [f"{cell}: the LEF has no MACRO {cell}"]
    kinds = dict(kinds) if kinds is not None else declared_pins(cell)
    want = set(ports if ports is not None else ()) | layout_pins(ly, top) | set(kinds or ())
    # each pin of the cell (one that is none is an error below)
    errors = lef_kind_errors(cell, {p.name: (p.direction, p.use) for p in mac.pins.values() if p.name in want}, kinds)
    if not want:
        errors.append(f"{cell}: no pin to compare with (no port given and no labelled pin shape in the layout)")
    missing = sorted(want - set(mac.pins))
    if missing:
        errors.append(f"{cell}: the LEF lacks PIN {', '.join(missing)} (the cell's pins: {' '.join(sorted(want))})")
    extra = sorted(set(mac.pins) - want)
    if extra:
        errors.append(f"{cell}: LEF PIN {', '.join(extra)} is no pin of the cell (its pins: {' '.join(sorted(want))})")
    errors += [f"{cell} pin {p.name}: no RECT in the LEF" for p in mac.pins.values() if not p.shapes]
    named = {layer for p in mac.pins.values() for layer, *_ in p.shapes} | mac.obs_layers
    if named - set(LEF_LAYERS):
        errors.append(f"{cell}: LEF LAYER {', '.join(sorted(named - set(LEF_LAYERS)))} is none of the metals "
                      f"{', '.join(LEF_LAYERS)}")
        return errors
    if mac.origin not in (None, (0.0, 0.0)):
        errors.append(f"{cell}: ORIGIN {mac.origin[0]} {mac.origin[1]}, not 0 0")
    if mac.foreign is None:
        errors.append(f"{cell}: no FOREIGN statement (no layout cell named for the macro)")
    elif mac.foreign[0] != cell or mac.foreign[1:] != (0.0, 0.0):
        errors.append(f"{cell}: FOREIGN {' '.join(map(str, mac.foreign))}, not {cell} 0 0")
    bnd = ly.find_layer(*tech.layer("prBoundary.boundary"))
    pr = top.bbox_per_layer(bnd) if bnd is not None else db.Box()
    size = db.Box(0, 0, tech.um(mac.width), tech.um(mac.height))
    if not mac.size_given:
        errors.append(f"{cell}: no SIZE statement")
    elif pr.empty() or pr != size:
        got = "none" if pr.empty() else str(pr.to_dtype(ly.dbu))
        errors.append(f"{cell}: SIZE box (0,0;{mac.width},{mac.height}) is not the layout's prBoundary ({got})")
    layers = {layer for pin in mac.pins.values() for layer, *_ in pin.shapes}
    pin_shapes, labels = {}, {}          # per metal, read once: its pin shapes, its labels
    for layer in layers:
        li = ly.find_layer(*tech.layer(f"{layer}.pin"))
        ti = ly.find_layer(*tech.layer(f"{layer}.text"))
        pin_shapes[layer] = {s.bbox() for s in top.shapes(li).each()} if li is not None else set()
        labels[layer] = [(s.text_string, db.Point(s.text.x, s.text.y)) for s in top.shapes(ti).each()
                         if s.is_text()] if ti is not None else []
    for pin in mac.pins.values():
        for layer, x1, y1, x2, y2 in pin.shapes:
            want = db.Box(tech.um(x1), tech.um(y1), tech.um(x2), tech.um(y2))
            shapes, texts = pin_shapes[layer], labels[layer]
            if want not in shapes:
                errors.append(f"{cell} pin {pin.name}: LEF RECT {x1} {y1} {x2} {y2} on {layer} is no pin shape")
            elif not any(t == pin.name and want.contains(p) for t, p in texts):
                errors.append(f"{cell} pin {pin.name}: the pin shape on {layer} carries no {pin.name} label")
    return errors


def lef_pin_check(errors: list[str]) -> gate.Check:
    """One cell's LEF pin check (its lef_pin_errors), decided by gates.LEF_PINS."""
    return gates.LEF_PINS.check("LEF pins", "; ".join(errors) or "every pin of the cell in the LEF, each LEF pin on a "
                                "labelled pin shape, with the DIRECTION and USE of its declared kind", len(errors))


def lef_placed_check(errors: list[str]) -> gate.Check:
    """One cell's LEF as a user's flow places it (signoff.placement.placed_errors: OpenROAD, then
    OpenROAD-flow-scripts' GDS merge, four orientations), decided by gates.LEF_PINS."""
    shown = "; ".join(errors[:6]) + (f"; ... {len(errors)} in all" if len(errors) > 6 else "")
    return gates.LEF_PINS.check("LEF placed", shown or "every pin of the cell placed, each on a labelled pin shape of "
                                "the merged layout, and the box on its prBoundary, in N, FS, FN and S", len(errors))
