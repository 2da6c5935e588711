"""The library's LEF and GDS as a user's flow takes them: placed by OpenROAD, merged by
OpenROAD-flow-scripts.

`placed_errors()` runs OpenROAD on the technology LEF of OpenROAD-flow-scripts' ihp-sg13g2 platform
and the given LEF files, places one instance of every macro asked for in each DEF orientation N, FS,
FN and S, or where it is asked to (`place_inst -location`: the lower left of the placed SIZE box),
and writes the DEF; OpenROAD
itself reports where each placed pin rectangle and bounding box lies. ORFS's own GDS merge
(`util/def2stream.py`, with a KLayout technology made from the platform's `sg13g2.lyt` by ORFS's
`util/generate_klayout_tech.py`, the LEF list and the platform's `sg13g2.map`) then loads each
macro's GDS into the placement. In the merged layout every placed pin rectangle must be a
pin-purpose shape of the same metal under a label of the same net, and every placed bounding box
an instance's prBoundary, and each pin's DIRECTION and USE as OpenROAD read them those of the
kind the cell declares. Nothing of the LEF is read here: where the pins and boxes are, and what
each pin is, is what OpenROAD says, where the layout is what the merge made (the build's own pin
check is views.abstract.lef_pin_errors).
"""
from __future__ import annotations

import re
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

from silink.cell import declared_pins, lef_kind_errors
from silink.errors import SilinkError
from silink.kit import tech
from silink.layout.builder import layout_pins
from silink.signoff import toolrun

ORIENTS = {"N": "R0", "FS": "MX", "FN": "MY", "S": "R180"}      # DEF name -> OpenROAD's
GAP_UM = 10.0            # between placed instances: no shape of one instance can meet another's
TOP = "lef_placement"
TIMEOUT_S = 600          # an OpenROAD or merge run still going after this is stopped: a tool error
DONE = re.compile(r"^SILINK-STEP done$", re.M)


def _tcl_report() -> list[str]:
    """Tcl printing every instance (master, orientation, bounding box), each of its pins' DIRECTION and
    USE as OpenROAD read them from the LEF (dbMTerm io and signal type), and every placed pin
    rectangle, um."""
    return [
        "set block [ord::get_db_block]",
        "set u [expr {double([$block getDefUnits])}]",
        "proc um {v} { global u; return [format %.4f [expr {$v / $u}]] }",
        "foreach inst [$block getInsts] {",
        "  set b [$inst getBBox]",
        "  puts \"SILINK-INST [$inst getName] [[$inst getMaster] getName] [$inst getOrient] "
        "[um [$b xMin]] [um [$b yMin]] [um [$b xMax]] [um [$b yMax]]\"",
        "  foreach it [$inst getITerms] {",
        "    set mt [$it getMTerm]",
        "    puts \"SILINK-TERM [$inst getName] [$mt getName] [$mt getIoType] [$mt getSigType]\"",
        "    foreach lr [$it getGeometries] {",
        "      lassign $lr l r",
        "      puts \"SILINK-PIN [$inst getName] [[$it getMTerm] getName] [$l getName] "
        "[um [$r xMin]] [um [$r yMin]] [um [$r xMax]] [um [$r yMax]]\"",
        "    }",
        "  }",
        "}",
        "puts \"SILINK-STEP done\"",
    ]


def _openroad(tcl: list[str], run_dir: Path) -> tuple[dict, dict, dict]:
    """Run the script (it writes run_dir/placed.def); what it reported (`report`)."""
    script = run_dir / "place.tcl"
    script.write_text("\n".join(tcl) + "\n")
    code, text = toolrun.run_tool([tech.tool("openroad"), "-no_init", "-no_splash", "-exit", str(script)], run_dir,
                                  timeout=TIMEOUT_S, log_name="openroad.log", cwd=run_dir)
    toolrun.check_openroad(run_dir, code, text, DONE, [run_dir / "placed.def"])
    return report(run_dir)


def report(run_dir: Path) -> tuple[dict, dict, dict]:
    """What the OpenROAD run in `run_dir` reported: instance -> (master, orientation, box), instance
    -> [(pin, layer, box)], and instance -> pin -> (DIRECTION, USE) as OpenROAD read them; boxes (x1,
    y1, x2, y2) in um."""
    text = (run_dir / "openroad.log").read_text()
    insts, pins, terms = {}, defaultdict(list), defaultdict(dict)
    for m in re.finditer(r"^SILINK-INST (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$", text, re.M):
        insts[m.group(1)] = (m.group(2), m.group(3), tuple(float(v) for v in m.groups()[3:]))
    for m in re.finditer(r"^SILINK-PIN (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$", text, re.M):
        pins[m.group(1)].append((m.group(2), m.group(3), tuple(float(v) for v in m.groups()[3:])))
    for m in re.finditer(r"^SILINK-TERM (\S+) (\S+) (\S+) (\S+)$", text, re.M):
        terms[m.group(1)][m.group(2)] = (m.group(3), m.group(4))
    return insts, dict(pins), dict(terms)


def _merge(def_file: Path, top: str, lef_files: list[Path], gds_files: list[Path], run_dir: Path) -> tuple[Path, list[str]]:
    """ORFS's GDS merge of the DEF with the GDS files; returns the merged GDS and the merge's own
    [ERROR] lines (a LEF macro without a GDS cell, an orphan cell): faults of the library, not of the run."""
    lyt = run_dir / "klayout.lyt"
    code, text = toolrun.run_tool([sys.executable, str(tech.orfs_file("generate_lyt")), "--template",
                                   str(tech.orfs_file("lyt")), "--output", str(lyt), "--lef-files",
                                   str(tech.orfs_file("tech_lef")), *map(str, lef_files), "--reference-dir",
                                   str(def_file.parent), "--map-files", str(tech.orfs_file("map"))],
                                  run_dir, timeout=TIMEOUT_S, log_name="generate_lyt.log")
    if code != 0 or not lyt.is_file():
        raise toolrun.ToolError(f"ORFS's generate_klayout_tech.py failed (run folder {run_dir}): {text[-300:]}")
    out = run_dir / "merged.gds"
    cmd = [tech.tool("klayout"), "-zz", "-rd", f"design_name={top}", "-rd", f"in_def={def_file}",
           "-rd", "in_files=" + " ".join(dict.fromkeys(map(str, gds_files))), "-rd", "seal_file=", "-rd", f"out_file={out}",
           "-rd", f"tech_file={lyt}", "-rd", "layer_map=", "-r", str(tech.orfs_file("def2stream"))]
    # the .lyt names the LEF files relative to the DEF's folder; no macro may be let off empty
    code, text = toolrun.run_tool(cmd, run_dir, timeout=TIMEOUT_S, log_name="merge.log", cwd=def_file.parent,
                                  unset=("GDS_ALLOW_EMPTY",))
    return out, toolrun.check_gds_merge(run_dir, code, text, out)


def _shapes(gds: Path, top: str, layers: set[str]) -> tuple[dict[str, set], dict[str, list], set]:
    """The merged layout, flat: pin boxes and labels per metal (names as in the LEF), prBoundary boxes."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise SilinkError(f"the merged GDS {gds} has no cell {top}")

    def boxes(name: str) -> list:
        li = ly.find_layer(*tech.layer(name))
        if li is None:
            return []
        out = []
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                t = it.trans() * sh.text
                out.append((sh.text_string, (round(t.x * ly.dbu, 4), round(t.y * ly.dbu, 4))))
            elif sh.is_box() or sh.is_polygon() or sh.is_path():
                b = (it.trans() * sh.bbox()).to_dtype(ly.dbu)
                out.append(tuple(round(v, 4) for v in (b.left, b.bottom, b.right, b.top)))
            it.next()
        return out
    pins = {l: set(boxes(f"{l}.pin")) for l in layers}
    labels = {l: boxes(f"{l}.text") for l in layers}
    return pins, labels, set(boxes("prBoundary.boundary"))


def _judge(insts: dict, pins: dict, terms: dict, merged: Path, top: str, ports: dict[str, set[str]],
           kinds: dict[str, dict[str, str] | None]) -> dict[str, list[str]]:
    """master -> its errors over every placed instance; `ports`: master -> the pins each of its
    instances must have (no fewer, no other); `kinds`: master -> its declared pin kinds, which the
    DIRECTION and USE OpenROAD read for each pin must be (cell.lef_kind_errors), judged on the
    master's first instance."""
    layers = {layer for ps in pins.values() for _, layer, _ in ps}
    shapes, labels, bounds = _shapes(merged, top, layers)
    errors: dict[str, list[str]] = {master: [] for master, _, _ in insts.values()}
    judged: set[str] = set()
    for inst, (master, orient, box) in sorted(insts.items()):
        where = f"{master} placed {orient} ({inst})"
        if box not in bounds:
            errors[master].append(f"{where}: no prBoundary of the merged layout on its box {box}")
        for pin, layer, r in pins.get(inst, []):
            if r not in shapes[layer]:
                errors[master].append(f"{where} pin {pin}: no {layer} pin shape of the merged layout at {r}")
            elif not any(t == pin and r[0] <= x <= r[2] and r[1] <= y <= r[3] for t, (x, y) in labels[layer]):
                errors[master].append(f"{where} pin {pin}: the {layer} pin shape at {r} carries no {pin} label")
        placed = {pin for pin, _, _ in pins.get(inst, [])}
        if master not in judged:             # what OpenROAD read of the master, once
            judged.add(master)
            stated = terms.get(inst, {})
            errors[master] += lef_kind_errors(master, {p: t for p, t in stated.items() if p in ports.get(master, ())},
                                              kinds.get(master), "the LEF as OpenROAD read it")
            if placed - set(stated):
                errors[master].append(f"{where}: OpenROAD reported no DIRECTION and USE of pin "
                                      f"{', '.join(sorted(placed - set(stated)))}")
        want = ports.get(master, set())
        if not want:
            errors[master].append(f"{where}: no pin to compare with (no port given, no labelled pin shape in the layout)")
        if want - placed:
            errors[master].append(f"{where}: no placed rectangle of pin {', '.join(sorted(want - placed))}")
        if placed - want:
            errors[master].append(f"{where}: pin {', '.join(sorted(placed - want))} is no pin of the cell "
                                  f"({' '.join(sorted(want))})")
    return errors


def _cell_pins(gds: Path, name: str) -> set[str]:
    """The labelled pins of the layout of cell `name` in `gds` (layout.builder.layout_pins); none
    when the file holds no such cell (the merge's own [ERROR] line then fails that macro)."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(name)
    return set() if cell is None else layout_pins(ly, cell)


def _with_faults(errors: dict[str, list[str]], faults: list[str]) -> dict[str, list[str]]:
    """The merge's own [ERROR] lines go to the macro they name, else to every macro."""
    for line in faults:
        named = [m for m in errors if f"'{m}'" in line]
        for m in named or errors:
            errors[m].append(f"ORFS's GDS merge: {line}")
    return errors


def placed_errors(lef_files: list[Path], gds: dict[str, Path], run_dir: Path,
                  at: dict[str, tuple[str, float, float, str]] | None = None,
                  ports: dict[str, list[str]] | None = None,
                  kinds: dict[str, dict[str, str]] | None = None) -> dict[str, list[str]]:
    """Every macro of `gds` (name -> its GDS file), defined in `lef_files`, placed by OpenROAD and
    merged by ORFS: macro -> its errors (empty: every pin of the cell placed, each placed pin on its
    labelled pin shape and the box on the prBoundary, in every placement). The cell's pins: `ports`
    (macro -> its schematic's ports; the build gives them) and every labelled pin of its layout
    (layout.builder.layout_pins). Each pin's DIRECTION and USE as OpenROAD read them must be those of
    its declared kind (`kinds`: macro -> pin -> kind; by default the cell's, cell.declared_pins).
    Placed in the orientations N, FS, FN and S, one column a macro, GAP_UM
    apart; or, with `at` (instance -> (macro, x, y, DEF orientation), um), just there. A run that did
    not complete raises toolrun.ToolError."""
    run_dir = toolrun.fresh_dir(run_dir.resolve())
    names = sorted(gds)
    no_gds = [n for n in names if not Path(gds[n]).is_file()]
    if no_gds:
        raise SilinkError(f"no GDS file for {no_gds}: {[str(gds[n]) for n in no_gds]}")
    if at is not None and ({m for m, *_ in at.values()} - set(names) or set(names) - {m for m, *_ in at.values()}):
        raise SilinkError(f"the placements {at} do not place exactly the macros {names}")
    verilog = run_dir / "top.v"
    verilog.write_text(f"module {TOP} ();\nendmodule\n")
    tcl = [f"read_lef {{{tech.orfs_file('tech_lef')}}}", *[f"read_lef {{{Path(f).resolve()}}}" for f in lef_files],
           f"read_verilog {{{verilog}}}", f"link_design {TOP}",
           "set db [ord::get_db]", "set block [ord::get_db_block]", "set u [$block getDefUnits]",
           # an instance of macro m at (x, y) um (the lower left of its placed box) in orientation o
           "proc place {inst m x y o} {",
           "  global db block",
           "  set mm [$db findMaster $m]",
           "  if {$mm eq \"NULL\"} { puts \"SILINK-MISSING $m\"; return }",
           "  odb::dbInst_create $block $mm $inst",
           "  place_inst -name $inst -location [list $x $y] -orientation $o -status FIRM",
           "}"]
    if at is None:      # one column per macro, its four orientations stacked, GAP_UM between every two boxes
        tcl += ["set x0 0",
                "foreach m {" + " ".join(names) + "} {",
                "  set mm [$db findMaster $m]",
                "  if {$mm eq \"NULL\"} { puts \"SILINK-MISSING $m\"; continue }",
                "  set y 0",
                "  foreach {d o} {" + " ".join(f"{d} {o}" for d, o in ORIENTS.items()) + "} {",
                f"    place ${{m}}__$d $m [expr {{$x0 + {GAP_UM}}}] [expr {{$y + {GAP_UM}}}] $o",
                f"    set y [expr {{$y + [$mm getHeight] / double($u) + {GAP_UM}}}]",
                "  }",
                f"  set x0 [expr {{$x0 + [$mm getWidth] / double($u) + {GAP_UM}}}]",
                "}"]
    else:
        tcl += [f"place {inst} {m} {x} {y} {ORIENTS[o]}" for inst, (m, x, y, o) in sorted(at.items())]
    tcl += ["set x2 0; set y2 0",
            "foreach inst [$block getInsts] {",
            "  set b [$inst getBBox]",
            "  set x2 [expr {max($x2, [$b xMax])}]; set y2 [expr {max($y2, [$b yMax])}]",
            "}",
            f"$block setDieArea [odb::Rect die_area 0 0 [expr {{$x2 + int({GAP_UM} * $u)}}] "
            f"[expr {{$y2 + int({GAP_UM} * $u)}}]]",
            f"write_def {{{run_dir / 'placed.def'}}}"]
    insts, pins, terms = _openroad(tcl + _tcl_report(), run_dir)
    missing = re.findall(r"^SILINK-MISSING (\S+)$", (run_dir / "openroad.log").read_text(), re.M)
    merged, faults = _merge(run_dir / "placed.def", TOP, lef_files, [gds[n] for n in names if n not in missing], run_dir)
    kinds = {n: (kinds or {}).get(n) or declared_pins(n) for n in names}
    errors = _judge(insts, pins, terms, merged, TOP,
                    {n: _cell_pins(gds[n], n) | set((ports or {}).get(n, ())) | set(kinds[n] or ()) for n in names},
                    kinds)
    for n in names:
        if n in missing:
            errors[n] = [f"{n}: the LEF files define no macro {n}"]
        errors.setdefault(n, [f"{n}: OpenROAD placed no instance of it"])
    return _with_faults(errors, faults)
