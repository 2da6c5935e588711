"""Abstract LEF of a built cell (and of a library), and the check of its pins against the layout's."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from silink.kit import tech
from silink.layout.builder import Box, CellBuilder
from silink.limits import gate, gates

LEF_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
LEF_DIR = {"input": ("INPUT", "SIGNAL"), "output": ("OUTPUT", "SIGNAL"), "inout": ("INOUT", "SIGNAL"),
           "power": ("INOUT", "POWER"), "ground": ("INOUT", "GROUND")}


def _f(x: float) -> str:
    return f"{x:.3f}"


def lef(b: CellBuilder, pins: dict[str, str], lef_class: str = "BLOCK", site: str | None = None) -> str:
    """Abstract LEF: SIZE from the prBoundary, pins on their real pin shapes, OBS on the rest of
    each metal (merged metal minus the pin shapes), origin at the boundary's lower left."""
    bb: Box = b.bbox
    ox, oy = bb.x1, bb.y1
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
            out.append(f"        RECT {_f(r.x1 - ox)} {_f(r.y1 - oy)} {_f(r.x2 - ox)} {_f(r.y2 - oy)} ;")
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
            obs += [f"      RECT {_f(r.x1 - ox)} {_f(r.y1 - oy)} {_f(r.x2 - ox)} {_f(r.y2 - oy)} ;" for r in rects]
    if obs:
        out += ["  OBS"] + obs + ["  END"]
    out.append(f"END {b.name}")
    return "\n".join(out) + "\n"


def lef_library(macros: list[str], sites: tuple[str, ...] = ()) -> str:
    """A LEF file: header, the given SITE definitions (a library with its own row), the macros."""
    head = "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
    return head + "".join(s + "\n" for s in sites) + "\n".join(macros) + "\nEND LIBRARY\n"


def lef_pin_errors(lef_text: str, gds: Path, cell: str) -> list[str]:
    """Every LEF pin rectangle must be a pin-purpose shape of the layout on the same metal, under a
    label of the same net (LEF coordinates are relative to the prBoundary's lower left)."""
    import re
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    bnd = ly.find_layer(*tech.layer("prBoundary.boundary"))
    origin = top.bbox_per_layer(bnd).p1 if bnd is not None else top.bbox().p1
    errors = []
    for pin, body in re.findall(r"PIN (\S+)\n(.*?)END \1", lef_text, re.S):
        layer = None
        for line in body.splitlines():
            line = line.strip()
            if line.startswith("LAYER"):
                layer = line.split()[1]
            elif line.startswith("RECT") and layer:
                x1, y1, x2, y2 = (float(v) for v in line.split()[1:5])
                want = db.Box(tech.um(x1), tech.um(y1), tech.um(x2), tech.um(y2)).moved(origin.x, origin.y)
                li = ly.find_layer(*tech.layer(f"{layer}.pin"))
                ti = ly.find_layer(*tech.layer(f"{layer}.text"))
                shapes = [s.bbox() for s in top.shapes(li).each()] if li is not None else []
                texts = [(s.text_string, db.Point(s.text.x, s.text.y)) for s in top.shapes(ti).each()
                         if s.is_text()] if ti is not None else []
                if want not in shapes:
                    errors.append(f"{cell} pin {pin}: LEF RECT {x1} {y1} {x2} {y2} on {layer} is no pin shape")
                elif not any(t == pin and want.contains(p) for t, p in texts):
                    errors.append(f"{cell} pin {pin}: the pin shape on {layer} carries no {pin} label")
    return errors


def lef_pin_check(errors: list[str]) -> gate.Check:
    """One cell's LEF pin check (its lef_pin_errors), decided by gates.LEF_PINS."""
    return gates.LEF_PINS.check("LEF pins", "; ".join(errors) or "every LEF pin on a labelled pin shape", len(errors))
