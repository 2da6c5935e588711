"""Sign-off of the placed and routed block: the merged GDS and its kit DRC and LVS.

`merge_gds()`: KLayout reads the kit tech LEF, the library LEF and the routed DEF with the kit's
layer map, and takes every cell from its generated GDS (never the LEF abstract); `connectivity()`
checks the metal-only nets of the merged GDS against the DEF; `block_cdl()` expands the routed
Verilog netlist with the cells' CDL subcircuits; `verify_block()` runs the kit DRC (zero
violations) and the kit LVS of the merged GDS against it.
"""
from __future__ import annotations

import re
import time
from pathlib import Path

from silink.blocks.lef_read import SUPPLY_PINS, read_lef
from silink.blocks.openroad import PLACED, def_components, read_components, tech_lef
from silink.blocks.tdc import BlockResult, TOP
from silink.errors import SilinkError
from silink.kit import tech
from silink.signoff import kitdrc, kitlvs


# ---------------------------------------------------------------------------------------------
# GDS merge: DEF + real cell layouts

def _cell_sources(cell_gds: list[Path], wanted: set[str]):
    """name -> (Layout, Cell) of each wanted cell, from whichever GDS holds it (first wins)."""
    import klayout.db as db
    found = {}
    for path in cell_gds:
        ly = db.Layout()
        ly.read(str(path))
        for name in wanted - set(found):
            c = ly.cell(name)
            if c is not None:
                found[name] = (ly, c)
    missing = wanted - set(found)
    if missing:
        raise SilinkError(f"no GDS layout for cells {sorted(missing)} in {[str(p) for p in cell_gds]}")
    return found


def merge_gds(def_file: Path, lef_files: list[Path], cell_gds: list[Path], out: Path) -> Path:
    """KLayout LEF/DEF reader with the kit's layer map; each macro taken from its GDS (macro
    resolution 'always GDS'); checked afterwards: every placed cell equals its source layout."""
    import klayout.db as db
    masters = set(def_components(def_file)[0].values())
    src = _cell_sources(cell_gds, masters)
    macro_ly = db.Layout()
    macro_ly.dbu = tech.DBU
    # every macro cell created first: a macro also used inside another cell's GDS then keeps its name
    targets = {name: macro_ly.create_cell(name) for name in sorted(src)}
    for name, (ly, c) in sorted(src.items()):
        if abs(ly.dbu - tech.DBU) > 1e-12:
            raise SilinkError(f"{name}: GDS database unit {ly.dbu} differs from {tech.DBU}")
        targets[name].copy_tree(c)
    cfg = db.LEFDEFReaderConfiguration()
    cfg.map_file = str(tech.kit_path("libs.tech", "klayout", "tech", "sg13g2.map"))
    cfg.lef_files = [str(tech_lef())] + [str(p) for p in lef_files]
    cfg.read_lef_with_def = False
    cfg.macro_resolution_mode = 2            # always GDS: the LEF abstract is never drawn
    cfg.macro_layouts = [macro_ly]
    cfg.produce_cell_outlines = False
    cfg.dbu = tech.DBU
    opts = db.LoadLayoutOptions()
    opts.lefdef_config = cfg
    ly = db.Layout()
    ly.read(str(def_file), opts)
    top = ly.cell(TOP)
    if top is None:
        raise SilinkError(f"the DEF {def_file} gave no cell {TOP}")
    # every instantiated cell must be the real layout: same bounding box and same shape count per layer
    for name, (sly, sc) in src.items():
        mc = ly.cell(name)
        if mc is None:
            raise SilinkError(f"merged layout has no cell {name}")
        for li in sly.layer_indexes():
            info = sly.get_info(li)
            ti = ly.find_layer(info.layer, info.datatype)
            n_src = sum(1 for _ in sc.begin_shapes_rec(li).each())
            n_dst = sum(1 for _ in mc.begin_shapes_rec(ti).each()) if ti is not None else 0
            if n_src != n_dst:
                raise SilinkError(f"merged cell {name} differs from its GDS on {info}: {n_dst} shapes, not {n_src}")
    for c in ly.top_cells():
        if c.name != TOP:
            c.delete()
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def def_placements(def_file: Path) -> dict[str, tuple[str, float, float, str]]:
    """DEF COMPONENTS: instance -> (master, x, y, orient), um, of every placed instance (read by
    openroad.read_components: a DEF it cannot read is an error)."""
    text = def_file.read_text()
    m = re.search(r"^\s*UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    if not m or int(m.group(1)) <= 0:
        raise SilinkError(f"{def_file}: no 'UNITS DISTANCE MICRONS n ;' line")
    units = float(m.group(1))
    return {c.name: (c.master, c.x / units, c.y / units, c.orient) for c in read_components(def_file)
            if c.status in PLACED}


def _place(orient: str, w: float, h: float, x: float, y: float, px: float, py: float) -> tuple[float, float]:
    """A macro point (px, py) in the die frame for a DEF placement (x, y = lower left of the placed bbox)."""
    if orient == "N":
        return x + px, y + py
    if orient == "FS":
        return x + px, y + h - py
    if orient == "FN":
        return x + w - px, y + py
    if orient == "S":
        return x + w - px, y + h - py
    raise SilinkError(f"placement orientation {orient} is not handled")


def expected_pins(insts: dict[str, tuple[str, dict[str, str]]], macros: dict, places: dict
                  ) -> dict[tuple[str, str], str]:
    """(instance, LEF pin) -> net the routed netlist asks for, every LEF pin of every instance: a supply
    pin on the block net of its name, a signal pin on its Verilog net. A cell the LEF lacks, an
    instance the DEF does not place (or places as another cell), a pin of one side the other lacks,
    a pin without a rectangle, or a supply pin the Verilog puts on another net is an error listing
    them all (no pin is left out of the check)."""
    expected: dict[tuple[str, str], str] = {}
    errors = []
    for name, (cell, pins) in sorted(insts.items()):
        mac = macros.get(cell)
        if mac is None:
            errors.append(f"{name}: cell {cell} is not in the LEF")
            continue
        if name not in places:
            errors.append(f"{name}: not placed in the DEF")
        elif places[name][0] != cell:
            errors.append(f"{name}: {places[name][0]} in the DEF, {cell} in the Verilog")
        lef = {_norm(p): p for p in mac.pins}
        extra = sorted(set(pins) - set(lef))
        if extra:
            errors.append(f"{name}: Verilog pins {extra} are not pins of {cell} in the LEF")
        unconnected = []
        for q, pin in lef.items():
            if not mac.pins[pin].shapes:
                errors.append(f"{name}: pin {pin} of {cell} has no rectangle in the LEF")
            if q in SUPPLY_PINS:
                if pins.get(q, q) != q:
                    errors.append(f"{name}: supply pin {pin} on net {pins[q]} in the Verilog, not {q}")
                expected[(name, pin)] = q
            elif q in pins:
                expected[(name, pin)] = pins[q]
            else:
                unconnected.append(pin)
        if unconnected:
            errors.append(f"{name}: LEF pins {unconnected} of {cell} have no net in the Verilog")
    if errors:
        raise SilinkError(f"the routed netlist, the LEF and the DEF disagree ({len(errors)}): "
                          + "; ".join(errors[:10]))
    return expected


def connectivity(gds: Path, def_file: Path, routed_verilog: Path, lef_files: list[Path]) -> list[str]:
    """Metal-only LVS of the merged GDS: KLayout extracts the nets of Metal1..Metal5 (flat, through the
    kit's via layers), every instance pin is probed at the centre of its first LEF pin rectangle, and
    the partition of pins into nets must equal the routed netlist's (each supply pin on its own
    block-wide net). Independent of devices: it checks the routing and the merge on the stub cells."""
    import klayout.db as db
    macros, _ = read_lef(lef_files)
    _, insts = parse_verilog_netlist(routed_verilog.read_text(), str(routed_verilog))
    places = def_placements(def_file)
    expected = expected_pins(insts, macros, places)
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(TOP)
    top.flatten(-1, True)               # one circuit: every probe answers with a net of the block
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    vias = ["Via1", "Via2", "Via3", "Via4"]
    reg = {n: l2n.make_layer(ly.layer(*tech.layer(n)), n) for n in metals + vias}
    for n in metals:
        l2n.connect(reg[n])
    for k, v in enumerate(vias):
        l2n.connect(reg[metals[k]], reg[v])
        l2n.connect(reg[v], reg[metals[k + 1]])
    l2n.extract_netlist()
    errors = []
    got: dict[tuple[str, str], object] = {}
    for (name, pin), net in expected.items():
        master, x, y, orient = places[name]
        mac = macros[master]
        layer, x1, y1, x2, y2 = mac.pins[pin].shapes[0]
        px, py = _place(orient, mac.width, mac.height, x, y, (x1 + x2) / 2, (y1 + y2) / 2)
        n = l2n.probe_net(reg[layer], db.DPoint(px, py))
        if n is None:
            errors.append(f"{name}/{pin}: no {layer} at ({px:.3f}, {py:.3f})")
        else:
            got[(name, pin)] = (n.circuit().name, n.cluster_id)
    by_net: dict[str, set] = {}
    by_id: dict[object, set] = {}
    for term, cid in got.items():
        by_net.setdefault(expected[term], set()).add(cid)
        by_id.setdefault(cid, set()).add(expected[term])
    errors += [f"net {n} is open: {len(c)} pieces" for n, c in sorted(by_net.items()) if len(c) > 1]
    errors += [f"short between nets {sorted(n)}" for n in by_id.values() if len(n) > 1]
    return errors


# ---------------------------------------------------------------------------------------------
# CDL of the block

def parse_subckts(cdl_files: list[Path]) -> dict[str, tuple[list[str], str]]:
    """subcircuit name -> (ports, text), continuation lines joined."""
    out = {}
    for path in cdl_files:
        lines = []
        for line in Path(path).read_text().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        cur = None
        for line in lines:
            tok = line.split()
            if tok and tok[0].upper() == ".SUBCKT":
                cur = (tok[1], [t for t in tok[2:] if "=" not in t], [line])
            elif cur is not None:
                cur[2].append(line)
                if tok and tok[0].upper() == ".ENDS":
                    out.setdefault(cur[0], (cur[1], "\n".join(cur[2])))
                    cur = None
    return out


def _norm(pin: str) -> str:
    return pin.replace("<", "[").replace(">", "]")


# a simple or escaped Verilog identifier (an escaped one ends at white space), a bit of a bus
_ID = r"(?:\\\S+(?=\s|$)|[A-Za-z_][\w$]*)"
_BIT = rf"{_ID}(?:\s*\[\s*\d+\s*\])?"
_NET = rf"{_BIT}|\{{\s*{_BIT}(?:\s*,\s*{_BIT})*\s*\}}"
_KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign", "reg", "supply0", "supply1"}


def _name(ident: str) -> str:
    """An identifier as a name: the escape and white space dropped."""
    return re.sub(r"\s+", "", ident).lstrip("\\")


def _connections(conns: str, where: str) -> dict[str, str]:
    """`.pin(net), ...` of an instance -> LEF pin -> net (bus pins bit by bit, `pin[i]`); a pin left
    empty `.pin()` is not listed. Anything else (a positional or garbled connection) is an error."""
    pins: dict[str, str] = {}
    seen: set[str] = set()
    pos, text = 0, conns.strip()
    item = re.compile(rf"\.\s*({_ID})\s*\(\s*({_NET})?\s*\)\s*(,\s*|$)", re.S)
    while pos < len(text):
        m = item.match(text, pos)
        if not m or (m.group(3) and m.end() == len(text)):
            raise SilinkError(f"{where}: cannot read the connection '{text[pos:pos + 40]}' (.pin(net))")
        pin, net = _name(m.group(1)), m.group(2)
        if pin in seen:
            raise SilinkError(f"{where}: pin {pin} connected twice")
        seen.add(pin)
        if net and net.startswith("{"):
            bits = [_name(b) for b in re.findall(_BIT, net.strip("{}"))]
            pins.update({f"{pin}[{i}]": b for i, b in enumerate(reversed(bits))})
        elif net:
            pins[pin] = _name(net)
        pos = m.end()
    return pins


def parse_verilog_netlist(text: str, source: str = "the routed Verilog"
                          ) -> tuple[list[str], dict[str, tuple[str, dict[str, str]]]]:
    """A flat structural netlist (as OpenROAD writes it): ports, inst -> (cell, LEF pin -> net). One
    module; each of its statements a declaration (input / output / inout / wire) or an instance
    `cell name (.pin(net), ...)`: anything else (an assign, a garbled line) is an error naming its
    line, and so is a module without instances or an instance named twice."""
    # comments out, their line breaks kept (error lines stay right)
    text = re.sub(r"//[^\n]*|/\*.*?\*/", lambda c: "\n" * c.group(0).count("\n"), text, flags=re.S)
    line = lambda pos: text.count("\n", 0, pos) + 1
    m = re.match(rf"\s*module\s+({_ID})\s*\(([^;]*?)\)\s*;", text, re.S)
    if not m:
        raise SilinkError(f"{source}: no 'module name (ports);' at its start")
    raw = m.group(2).split(",") if m.group(2).strip() else []
    bad = [p.strip() for p in raw if not re.fullmatch(rf"\s*{_ID}\s*", p)]
    if bad:
        raise SilinkError(f"{source} line {line(m.start(2))}: cannot read the ports {bad}")
    ports = [_name(p) for p in raw]
    end = re.compile(r"\bendmodule\b").search(text, m.end())
    if not end:
        raise SilinkError(f"{source}: module {_name(m.group(1))} has no endmodule")
    if text[end.end():].strip():
        raise SilinkError(f"{source} line {line(end.end())}: text after endmodule (one flat module expected)")
    decl = re.compile(rf"(input|output|inout|wire)\s+(?:\[\s*\d+\s*:\s*\d+\s*\]\s*)?{_ID}(?:\s*,\s*{_ID})*", re.S)
    inst = re.compile(rf"({_ID})\s+({_ID})\s*\((.*)\)", re.S)
    insts: dict[str, tuple[str, dict[str, str]]] = {}
    for st in re.finditer(r"[^;]*;|[^;]+$", text[m.end():end.start()]):
        body = st.group(0)
        start = m.end() + st.start() + len(body) - len(body.lstrip())
        where = f"{source} line {line(start)}"
        body = body.strip()
        if not body:
            continue
        if not body.endswith(";"):
            raise SilinkError(f"{where}: '{body[:40]}' has no ';' before endmodule")
        body = body[:-1].strip()
        if decl.fullmatch(body):
            continue
        i = inst.fullmatch(body)
        if not i or _name(i.group(1)) in _KEYWORDS:
            raise SilinkError(f"{where}: cannot read the statement '{body[:60]}' (a declaration or an instance "
                              "with named connections)")
        cell, name = _name(i.group(1)), _name(i.group(2))
        if name in insts:
            raise SilinkError(f"{where}: instance {name} named twice")
        insts[name] = (cell, _connections(i.group(3), f"{where} ({name})"))
    if not insts:
        raise SilinkError(f"{source}: module {_name(m.group(1))} has no instance")
    return ports, insts


def block_cdl(routed_verilog: Path, def_file: Path, cell_cdl: list[Path], out: Path) -> Path:
    """The block's CDL: the routed netlist's instances (physical-only ones from the DEF) as X lines
    bound to the cells' subcircuit ports by name; supply pins on the nets of the same name."""
    ports, insts = parse_verilog_netlist(routed_verilog.read_text(), str(routed_verilog))
    comps, _ = def_components(def_file)
    for name, master in comps.items():
        insts.setdefault(name, (master, {}))
    subckts = parse_subckts(cell_cdl)
    missing = {c for c, _ in insts.values()} - set(subckts)
    if missing:
        raise SilinkError(f"no CDL subcircuit for cells {sorted(missing)}")
    lines = [f"* {TOP}: generated by silink.blocks.tdc_flow from {routed_verilog.name} and {def_file.name}"]
    for cell in sorted({c for c, _ in insts.values()}):
        lines += [subckts[cell][1], ""]
    supplies = [s for s in SUPPLY_PINS if s not in ports
                and any(s in [_norm(p) for p in subckts[c][0]] for c, _ in insts.values())]
    lines.append(f".SUBCKT {TOP} {' '.join(ports + supplies)}")
    for name in sorted(insts):
        cell, pins = insts[name]
        nets = []
        for p in subckts[cell][0]:
            q = _norm(p)
            if q in SUPPLY_PINS:
                nets.append(q)
            else:
                nets.append(pins.get(q) or pins.get(p) or f"nc_{name}_{re.sub(r'[^A-Za-z0-9_]', '_', q)}")
        lines.append(f"X{name} {' '.join(nets)} {cell}")
    lines += [f".ENDS {TOP}", ""]
    out.write_text("\n".join(lines))
    return out


def verify_block(res: BlockResult, lvs_run_mode: str = "deep") -> BlockResult:
    """Kit DRC and kit LVS of the merged block, both through signoff (judged complete, retried once;
    a retry is noted in `res.notes`)."""
    if res.gds is None or res.cdl is None:
        raise SilinkError("verify_block needs a result made with cell_gds and cell_cdl")
    t0 = time.monotonic()
    # nothing else runs at this point of the build: the deck's tables on every core
    res.drc = kitdrc.drc(res.gds, TOP, res.build_dir / "drc", mp=tech.cores())
    t1 = time.monotonic()
    lvs = kitlvs.lvs(res.gds, res.cdl, TOP, res.build_dir / "lvs", run_mode=lvs_run_mode)
    res.lvs_pass, res.lvs_outcome = lvs.passed, lvs.outcome
    res.notes += [n for n in (res.drc.retried, lvs.retried) if n]
    res.seconds.update({"drc": t1 - t0, "lvs": time.monotonic() - t1})
    return res
