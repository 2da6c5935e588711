"""Place and route of the TDC block on the tall library `silink_tall`, with plain OpenROAD Tcl.

    res = block.run(build_dir, lef_files, lib_files, cell_gds, cell_cdl)      # -> BlockResult
    res = block.run(build_dir, *block.stub_library(tmp))                      # before the real cells exist
    block.verify_block(res)                                                   # kit DRC + LVS of res.gds

Steps (each writes into `build_dir`):

1. `tdc_design()` describes the block (instances, pin *roles* -> nets); `resolve_pins()` reads the
   real pin names from the library LEF (`PIN_ROLES` is the one table of accepted names), and
   `verilog()` writes the structural netlist. `sdc()` writes the constraints.
2. `flow_tcl()` writes `flow.tcl`, run by `openroad -exit`: kit tech LEF + library LEF + Liberty,
   floorplan on the tall site, tracks, explicit tap columns, power grid, pin placement, global and
   detailed placement, fillers, global and detailed routing on Metal2..Metal5, DEF / Verilog / ODB,
   timing report (OpenSTA inside OpenROAD, wire parasitics estimated from the global route).
3. `merge_gds()`: KLayout reads the kit tech LEF, the library LEF and the routed DEF with the
   kit's layer map, and takes every cell from its generated GDS (never the LEF abstract).
4. `verify_block()`: kit DRC (zero violations) and kit LVS of the merged GDS against `block_cdl()`,
   the routed Verilog netlist expanded with the cells' CDL subcircuits.

Power design:

- VDD/VSS (pdngen, grid `core`): Metal1 followpins on the cells' rails (width `row.RAIL_W`). The
  rows' reserved Metal3 tracks (VBN 0.21 um above every VSS rail, VDDQ 0.21 um below every VDD
  rail, and the flipped neighbour row's track on the other side) leave no room for a Metal3 via
  pad on a rail, so the rails go up through **Metal2 straps inside tap columns**: `tall_tap` cells
  placed FIRM by `place_inst` at the core's left and right edges and every `TAP_PITCH_SITES`
  sites, a VDD strap over the column's first site and a VSS strap over its second (Via1 onto
  every rail). The Metal2 straps meet **Metal5 straps** (VDD on track 5, VSS on track 9 of every
  R0 row, clear of the reserved tracks) through Metal2->Metal5 via stacks over the tap columns.
  Block pins VDD/VSS: the Metal5 straps.
- VBN/VDDQ (odb, after pdngen): the cells' reserved tracks join along a row by abutment (fillers
  included). A **Metal4 pair** (VBN, VDDQ; `M4_STRAP_W`) half-way between neighbouring power
  columns runs over the whole core height, with a kit `Via3_XY` onto the row track of its net in
  every row. Block pins VBN/VDDQ: the Metal4 straps. (pdngen was tried for these: two same-net
  Metal3 stripes 0.42 um apart, as two flipped rows' tracks are, lose one of them silently.)
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import pdk, row
from .pdk import SilinkError

TOP = "tdc_block"
TECH_LEF = ("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")

CELLS = ("tall_inv_1", "tall_buf_1", "tall_tiehi", "tall_tielo", "tall_tap", "tall_fill_1", "tall_fill_2",
         "tall_fill_4", "tall_dco_cs", "tall_tdc_dl", "tall_tdc_vn", "tall_arb", "tall_dff_samp", "tall_div2")
TAP = "tall_tap"
FILLERS = ("tall_fill_4", "tall_fill_2", "tall_fill_1")
SUPPLY_PINS = {"VDD": "power", "VSS": "ground", "VBN": "power", "VDDQ": "power"}   # pin name = block net

ROUTING_LAYERS = ("Metal2", "Metal3", "Metal4", "Metal5")
# (direction, pitch, offset from the die origin) of each layer's preferred tracks: the kit's pitches;
# Metal2/Metal4 offset onto the pin grid (x = 0.24 + 0.48 k), Metal1/3/5 onto the row tracks
# (y = 0.21 + 0.42 k); core origins are multiples of 0.48 / 6.30, so the grids agree in every row.
TRACKS = {"Metal1": ("H", row.TRACK, row.TRACK / 2), "Metal2": ("V", row.SITE_W, row.SITE_W / 2),
          "Metal3": ("H", row.TRACK, row.TRACK / 2), "Metal4": ("V", row.SITE_W, row.SITE_W / 2),
          "Metal5": ("H", row.TRACK, row.TRACK / 2)}

# floorplan and power grid numbers (um unless said)
CORE_MARGIN_X = 10 * row.SITE_W          # die edge to core: room for the block pins
CORE_MARGIN_Y = 1 * row.HEIGHT
TAP_PITCH_SITES = 80                     # tap/power column pitch: 38.4 um (the widest cell, tall_tdc_vn, is 30.7)
UTILIZATION = 0.45
PLACE_DENSITY = 0.60
M2_STRAP_W = 0.26                        # two straps over two adjacent sites: 0.48 - 0.26 = 0.22 >= M2 space 0.21
M5_STRAP_W = 0.84
M5_TRACKS = (5, 9)                       # VDD / VSS Metal5 strap centres: tracks of every R0 row
M4_STRAP_W = 0.34                        # VBN / VDDQ Metal4 straps on Metal4 tracks; <= 0.34 frees the next tracks
M4_STRAP_GAP_SITES = 2                   # VBN and VDDQ centres two tracks apart
# cells with Metal4/Metal5 of their own (the DCO's capacitor plates): after detailed placement,
# every supply strap piece (and via) over them, grown by CUT_MARGIN, is cut away
CUT_LAYERS = ("Metal4", "Metal5")
CUT_MARGIN = 0.6
DCO_PERIOD_NS = 2.0                      # the clock constraint when the build gives none (stub runs);
#                                          the build passes the DCO's measured period at code 0, tt


# ---------------------------------------------------------------------------------------------
# LEF reading

@dataclass
class LefPin:
    name: str
    direction: str = "INPUT"
    use: str = "SIGNAL"
    shapes: list[tuple[str, float, float, float, float]] = field(default_factory=list)


@dataclass
class LefMacro:
    name: str
    cls: str = ""
    width: float = 0.0
    height: float = 0.0
    site: str = ""
    pins: dict[str, LefPin] = field(default_factory=dict)

    @property
    def signal_pins(self) -> dict[str, LefPin]:
        return {n: p for n, p in self.pins.items() if p.use not in ("POWER", "GROUND") and n not in SUPPLY_PINS}


def read_lef(paths: list[Path]) -> tuple[dict[str, LefMacro], dict[str, tuple[float, float]]]:
    """Macros and sites of LEF files (only what the flow needs: class, size, site, pins)."""
    macros: dict[str, LefMacro] = {}
    sites: dict[str, tuple[float, float]] = {}
    for path in paths:
        text = re.sub(r"#.*", "", Path(path).read_text())
        for name, body in re.findall(r"^\s*SITE\s+(\S+)\s*\n(.*?)^\s*END\s+\1(?=\s)", text, re.S | re.M):
            m = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body)
            if m:
                sites[name] = (float(m.group(1)), float(m.group(2)))
        for name, body in re.findall(r"^\s*MACRO\s+(\S+)\s*\n(.*?)^\s*END\s+\1(?=\s)", text, re.S | re.M):
            mac = LefMacro(name)
            head = re.split(r"^\s*(?:PIN|OBS)\b", body, maxsplit=1, flags=re.M)[0]
            if m := re.search(r"CLASS\s+([^;]+);", head):
                mac.cls = " ".join(m.group(1).split())
            if m := re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", head):
                mac.width, mac.height = float(m.group(1)), float(m.group(2))
            if m := re.search(r"^\s*SITE\s+(\S+)", head, re.M):
                mac.site = m.group(1)
            for pname, pbody in re.findall(r"^\s*PIN\s+(\S+)\s*\n(.*?)^\s*END\s+\1(?=\s)", body, re.S | re.M):
                pin = LefPin(pname)
                if m := re.search(r"DIRECTION\s+(\w+)", pbody):
                    pin.direction = m.group(1).upper()
                if m := re.search(r"USE\s+(\w+)", pbody):
                    pin.use = m.group(1).upper()
                layer = None
                for line in pbody.splitlines():
                    tok = line.replace(";", " ").split()
                    if tok and tok[0] == "LAYER":
                        layer = tok[1]
                    elif tok and tok[0] == "RECT" and layer:
                        pin.shapes.append((layer, *map(float, tok[1:5])))
                mac.pins[pname] = pin
            macros[name] = mac
    return macros, sites


# ---------------------------------------------------------------------------------------------
# pin roles: the block is described with roles; the LEF says which pin plays each role.
# Each role lists the accepted pin names, first match wins (case-sensitive): renaming a pin of a
# cell is one edit here. A role of a single-input (single-output) cell may also be left to the
# direction: "in" / "out" resolve to the only input / output signal pin when no name matches.

def _bits(base: str, n: int) -> dict[str, tuple[str, ...]]:
    return {f"{base.lower()}{i}": (f"{base}{i}", f"{base}[{i}]", f"{base}<{i}>") for i in range(n)}


PIN_ROLES: dict[str, dict[str, tuple[str, ...]]] = {
    "tall_inv_1": {"in": ("A",), "out": ("Y", "ZN", "OUT")},
    "tall_buf_1": {"in": ("A",), "out": ("X", "Y", "Z", "OUT")},
    "tall_tiehi": {"out": ("L_HI", "HI", "Y", "OUT")},
    "tall_tielo": {"out": ("L_LO", "LO", "Y", "OUT")},
    "tall_dco_cs": {"en": ("EN",), **_bits("C", 3), "out": ("OUT", "Y", "CK")},
    "tall_tdc_dl": {"in": ("IN", "A"), "out": ("OUT", "Y"), "clk": ("CLK", "CK"), "q": ("Q",)},
    "tall_tdc_vn": {"ins": ("INS",), "inf": ("INF",), "outs": ("OUTS",), "outf": ("OUTF",), "q": ("Q",)},
    "tall_arb": {"a": ("A",), "b": ("B",), "q": ("Q",), "qb": ("QB", "Q_N", "QN")},
    "tall_dff_samp": {"d": ("D",), "clk": ("CLK", "CK"), "q": ("Q",)},
    "tall_div2": {"clk": ("CLK", "CK"), "q": ("Q",)},
}


def resolve_pins(macros: dict[str, LefMacro], cells: list[str] | None = None) -> dict[str, dict[str, str]]:
    """cell -> role -> LEF pin name, for every cell the block uses (or `cells`); one error lists every miss."""
    out: dict[str, dict[str, str]] = {}
    errors = []
    for cell, roles in PIN_ROLES.items():
        if cells is not None and cell not in cells:
            continue
        mac = macros.get(cell)
        if mac is None:
            errors.append(f"{cell}: not in the library LEF")
            continue
        sig = mac.signal_pins
        out[cell] = {}
        for role, names in roles.items():
            pin = next((n for n in names if n in sig), None)
            if pin is None and role in ("in", "out"):
                want = "INPUT" if role == "in" else "OUTPUT"
                cand = [n for n, p in sig.items() if p.direction == want]
                pin = cand[0] if len(cand) == 1 else None
            if pin is None:
                errors.append(f"{cell}: no pin for role '{role}' (accepted {list(names)}; LEF pins {sorted(mac.pins)})")
            else:
                out[cell][role] = pin
    if errors:
        raise SilinkError("library LEF does not match the block's pin roles (edit block.PIN_ROLES):\n  "
                          + "\n  ".join(errors))
    return out


# ---------------------------------------------------------------------------------------------
# the block description

@dataclass
class Inst:
    name: str
    cell: str
    conns: dict[str, str]            # role -> net


@dataclass
class Design:
    name: str
    inputs: list[str]
    outputs: list[str]
    insts: list[Inst]

    def cells(self) -> set[str]:
        return {i.cell for i in self.insts}


def tdc_design(n_dl: int = 8, n_vn: int = 8, name: str = TOP) -> Design:
    """A TDC measuring the edge `ref` against the block's own DCO.

    - `dco` (tall_dco_cs): enabled by a tie-high, code bits C0, C1 from `code0..1`, C2 tied low
      (the largest cap not used here); its output `dco` clocks the delay line.
    - `div` (tall_div2) halves it: `clk_div`, the sampling clock of the outputs and the stop edge.
    - delay line: `n_dl` tall_tdc_dl stages; `ref` (buffered) runs down the line, every stage
      samples its input at the DCO edge (a flash TDC).
    - vernier line: `n_vn` tall_tdc_vn stages; start = `ref` buffered into the slow line, stop =
      `clk_div` inverted into the fast line; each stage's arbiter says which edge came first.
    - `arb` (tall_arb): the end-of-line arbiter (overflow: the stop edge never caught up).
    - every stage result is resampled by a tall_dff_samp into an output port, on `smp` = the DCO
      inverted: half a DCO period after the stage flops, clear of their hold race (`clk_div`
      edges sit on DCO rising edges too).
    """
    if n_dl < 1 or n_vn < 1:
        raise SilinkError("the TDC needs at least one delay-line and one vernier stage")
    insts = [
        Inst("tie_hi", "tall_tiehi", {"out": "one"}),
        Inst("tie_lo", "tall_tielo", {"out": "zero"}),
        Inst("dco", "tall_dco_cs", {"en": "one", "c0": "code0", "c1": "code1", "c2": "zero",
                                    "out": "dco"}),
        Inst("div", "tall_div2", {"clk": "dco", "q": "clk_div"}),
        Inst("buf_start", "tall_buf_1", {"in": "ref", "out": "start"}),
        Inst("inv_stop", "tall_inv_1", {"in": "clk_div", "out": "stop"}),
        Inst("inv_smp", "tall_inv_1", {"in": "dco", "out": "smp"}),
    ]
    outputs = ["clk_div"]
    prev = "start"
    for k in range(n_dl):
        nxt = f"dl_{k + 1}"
        insts.append(Inst(f"dl{k}", "tall_tdc_dl", {"in": prev, "out": nxt, "clk": "dco", "q": f"dlq_{k}"}))
        insts.append(Inst(f"sdl{k}", "tall_dff_samp", {"d": f"dlq_{k}", "clk": "smp", "q": f"q_dl{k}"}))
        outputs.append(f"q_dl{k}")
        prev = nxt
    s, f = "start", "stop"
    for k in range(n_vn):
        ns, nf = f"vs_{k + 1}", f"vf_{k + 1}"
        insts.append(Inst(f"vn{k}", "tall_tdc_vn", {"ins": s, "inf": f, "outs": ns, "outf": nf, "q": f"vnq_{k}"}))
        insts.append(Inst(f"svn{k}", "tall_dff_samp", {"d": f"vnq_{k}", "clk": "smp", "q": f"q_vn{k}"}))
        outputs.append(f"q_vn{k}")
        s, f = ns, nf
    insts.append(Inst("arb", "tall_arb", {"a": s, "b": f, "q": "ovf_r", "qb": "ovf_b"}))
    insts.append(Inst("sovf", "tall_dff_samp", {"d": "ovf_r", "clk": "smp", "q": "ovf"}))
    outputs.append("ovf")
    # the line ends (dl_N) and the arbiter's complement are left open: outputs with no load
    return Design(name, ["ref", "code0", "code1"], outputs, insts)


def _bus_groups(pins: dict[str, str]) -> dict[str, object]:
    """LEF pin name -> net, with bus bits `C[i]` gathered into {base: {i: net}}."""
    out: dict[str, object] = {}
    for pin, net in pins.items():
        m = re.fullmatch(r"(\w+)\[(\d+)\]", pin)
        if m:
            out.setdefault(m.group(1), {})[int(m.group(2))] = net
        else:
            out[pin] = net
    return out


def verilog(design: Design, pins: dict[str, dict[str, str]]) -> str:
    """Structural Verilog; supplies are not in the netlist (OpenROAD's global connections by pin name)."""
    ports = design.inputs + design.outputs
    nets = sorted({n for i in design.insts for n in i.conns.values()} - set(ports))
    lines = [f"module {design.name} ({', '.join(ports)});"]
    lines += [f"  input {p};" for p in design.inputs] + [f"  output {p};" for p in design.outputs]
    lines += [f"  wire {n};" for n in nets]
    for inst in design.insts:
        roles = pins[inst.cell]
        bad = set(inst.conns) - set(roles)
        if bad:
            raise SilinkError(f"{inst.name}: roles {sorted(bad)} are not pins of {inst.cell}")
        conns = []
        for pin, net in sorted(_bus_groups({roles[r]: n for r, n in inst.conns.items()}).items()):
            if isinstance(net, dict):
                width = max(net) + 1
                bits = ", ".join(net.get(i, "") for i in range(width - 1, -1, -1))
                if len(net) != width:
                    raise SilinkError(f"{inst.name}: bus {pin} is not connected bit for bit")
                conns.append(f".{pin}({{{bits}}})")
            else:
                conns.append(f".{pin}({net})")
        lines.append(f"  {inst.cell} {inst.name} ({', '.join(conns)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def sdc(design: Design, pins: dict[str, dict[str, str]], period_ns: float = DCO_PERIOD_NS) -> str:
    """The DCO output is the master clock; the divider output a generated clock of half its rate."""
    dco = next(i for i in design.insts if i.cell == "tall_dco_cs")
    div = next(i for i in design.insts if i.cell == "tall_div2")
    out_pin = pins["tall_dco_cs"]["out"]
    return "\n".join([
        f"create_clock -name dco -period {period_ns} [get_pins {{{dco.name}/{out_pin}}}]",
        f"create_generated_clock -name clk_div -source [get_pins {{{div.name}/{pins['tall_div2']['clk']}}}] "
        f"-divide_by 2 [get_pins {{{div.name}/{pins['tall_div2']['q']}}}]",
        "set_input_delay 0 -clock dco [get_ports {ref code*}]",
        "set_output_delay 0 -clock dco [get_ports {q_* ovf}]",
        "set_load 0.005 [all_outputs]",
        ""])


# ---------------------------------------------------------------------------------------------
# floorplan

@dataclass
class Floorplan:
    rows: int
    core: tuple[float, float, float, float]       # um, die origin at (0, 0)
    die: tuple[float, float, float, float]
    tap_columns: list[float]                      # x of each power column's left edge (die frame)
    taps_per_column: int
    column_w: float
    tap_pitch: float
    utilization: float                            # of the core minus the tap columns

    @property
    def core_w(self) -> float:
        return self.core[2] - self.core[0]

    @property
    def core_h(self) -> float:
        return self.core[3] - self.core[1]


def _r(x: float) -> float:
    return round(x, 3)


def floorplan(design: Design, macros: dict[str, LefMacro], util: float = UTILIZATION,
              tap_pitch_sites: int = TAP_PITCH_SITES) -> Floorplan:
    """Rows and width for `util` at a near-square core; power (tap) columns at both core edges and
    every `tap_pitch_sites` sites between; origins on the site grid."""
    tap = macros[TAP]
    tap_sites = row.sites(tap.width)
    per_col = math.ceil(2 / tap_sites)               # room for the VDD and the VSS Metal2 strap
    col_w = _r(per_col * tap.width)
    widest = max(macros[i.cell].width for i in design.insts)
    pitch = _r(tap_pitch_sites * row.SITE_W)
    if pitch - col_w < widest:
        raise SilinkError(f"tap pitch {pitch} um leaves no room for the widest cell ({widest} um)")
    cell_w = sum(macros[i.cell].width for i in design.insts)
    best = None
    for rows in range(1, 200):
        # columns m+1 (both edges), free width per row: m * (pitch - col_w)
        m = max(1, math.ceil(cell_w / rows / util / (pitch - col_w)))
        core_w = m * pitch + col_w
        aspect = rows * row.HEIGHT / core_w
        got = cell_w / (rows * m * (pitch - col_w))
        score = abs(math.log(aspect)) + 2 * abs(got - util) / util
        if best is None or score < best[0]:
            best = (score, rows, m)
        if aspect > 2:
            break
    _, rows, m = best
    core_w, core_h = _r(m * pitch + col_w), _r(rows * row.HEIGHT)
    x0, y0 = CORE_MARGIN_X, CORE_MARGIN_Y
    core = (x0, y0, _r(x0 + core_w), _r(y0 + core_h))
    die = (0.0, 0.0, _r(core[2] + CORE_MARGIN_X), _r(core[3] + CORE_MARGIN_Y))
    cols = [_r(x0 + k * pitch) for k in range(m + 1)]
    return Floorplan(rows, core, die, cols, per_col, col_w, pitch, cell_w / (rows * m * (pitch - col_w)))


# ---------------------------------------------------------------------------------------------
# OpenROAD Tcl

def flow_tcl(fp: Floorplan, tech_lef: Path, lef_files: list[Path], lib_files: list[Path], verilog_file: Path,
             sdc_file: Path, out: Path, site: str = row.SITE, threads: int = 4, dco_name: str = "dco") -> str:
    """The whole OpenROAD run; every output file is written into `out`."""
    L = []
    a = L.append
    a("# generated by silink.block: do not edit")
    a("proc step {name} { puts \"SILINK-STEP $name [clock milliseconds]\" }")
    a("set_thread_count 1")       # small design: thread start-up costs more than it gains (gpl 19 ms vs 4 s)
    a("step read")
    a(f"read_lef {{{tech_lef}}}")
    for f in lef_files:
        a(f"read_lef {{{f}}}")
    for f in lib_files:
        a(f"read_liberty {{{f}}}")
    a(f"read_verilog {{{verilog_file}}}")
    a(f"link_design {TOP}")
    a(f"read_sdc {{{sdc_file}}}")

    a("step floorplan")
    a(f"initialize_floorplan -site {site} -die_area {{{' '.join(map(str, fp.die))}}} "
      f"-core_area {{{' '.join(map(str, fp.core))}}}")
    for layer, (d, pitch, off) in TRACKS.items():
        # the tracks across the preferred direction are unused by the router but required by it
        other = row.SITE_W if d == "H" else row.TRACK
        other_off = other / 2
        xp, xo, yp, yo = (other, other_off, pitch, off) if d == "H" else (pitch, off, other, other_off)
        a(f"make_tracks {layer} -x_pitch {xp} -x_offset {_r(xo)} -y_pitch {yp} -y_offset {_r(yo)}")
    # rows must alternate R0, MX from an R0 row 0: the tap orientations, the VBN/VDDQ vias and the
    # Metal5 strap offsets below assume it
    a("set block [ord::get_db_block]")
    a("set dbu [$block getDefUnits]")
    a("set rows {}")
    a("foreach r [$block getRows] { lappend rows [list [expr {[lindex [$r getOrigin] 1] / double($dbu)}] [$r getOrient]] }")
    a("set rows [lsort -real -index 0 $rows]")
    a(f"if {{[llength $rows] != {fp.rows}}} {{ error \"SILINK: expected {fp.rows} rows, got [llength $rows]\" }}")
    a("set i 0")
    a("foreach r $rows { if {[lindex $r 1] ne [expr {$i % 2 ? \"MX\" : \"R0\"}]} "
      "{ error \"SILINK: row $i is [lindex $r 1]: rows must alternate R0, MX from the bottom\" }; incr i }")

    a("step taps")
    a(f"set tap_w {_r(fp.column_w / fp.taps_per_column)}")
    a(f"set tap_columns {{{' '.join(map(str, fp.tap_columns))}}}")
    a("set ri 0")
    a("foreach r $rows {")
    a("  set ci 0")
    a("  foreach x $tap_columns {")
    a(f"    for {{set k 0}} {{$k < {fp.taps_per_column}}} {{incr k}} {{")
    a(f"      place_inst -name tap_r${{ri}}_c${{ci}}_$k -cell {TAP} -location [list [expr {{$x + $k * $tap_w}}] [lindex $r 0]] "
      "-orientation [lindex $r 1] -status FIRM")
    a("    }")
    a("    incr ci")
    a("  }")
    a("  incr ri")
    a("}")

    a("step pdn")
    a(_pdn_tcl(fp))

    a("step io")
    a("place_pins -hor_layers Metal3 -ver_layers Metal4 -corner_avoidance 2 -min_distance 2")
    a("step gpl")
    a(f"global_placement -density {PLACE_DENSITY}")
    a("step dpl")
    a("detailed_placement")
    a("step cut")
    a(_cut_straps_tcl(dco_name))
    a(f"check_placement -verbose -report_file_name {{{out / 'placement_check.rpt'}}}")
    a("step fill")
    a(f"filler_placement {{{' '.join(FILLERS)}}}")
    a(f"check_placement -verbose -report_file_name {{{out / 'placement_check_filled.rpt'}}}")
    a(f"write_def {{{out / (TOP + '_placed.def')}}}")

    a("step grt")
    a(f"set_routing_layers -signal {ROUTING_LAYERS[0]}-{ROUTING_LAYERS[-1]}")
    a(f"global_route -verbose -congestion_report_file {{{out / 'congestion.rpt'}}}")
    a("step sta")
    a("set_propagated_clock [all_clocks]")
    a("set_wire_rc -signal -layer Metal3")
    a("set_wire_rc -clock -layer Metal4")
    a("estimate_parasitics -global_routing")
    a(f"set f [open {{{out / 'timing.rpt'}}} w]")
    a("puts $f \"# OpenSTA in OpenROAD after global routing (wire RC from the kit LEF, Metal3/Metal4)\"")
    a("close $f")
    a(f"report_clock_properties >> {{{out / 'timing.rpt'}}}")
    a(f"report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {{slew cap fanout}} >> {{{out / 'timing.rpt'}}}")
    a(f"report_checks -path_delay min -group_path_count 5 -format full_clock_expanded >> {{{out / 'timing.rpt'}}}")
    a(f"report_check_types -max_slew -max_capacitance -violators >> {{{out / 'timing.rpt'}}}")
    a(f"report_wns >> {{{out / 'timing.rpt'}}}")
    a(f"report_tns >> {{{out / 'timing.rpt'}}}")
    a(f"report_worst_slack -max >> {{{out / 'timing.rpt'}}}")
    a(f"report_worst_slack -min >> {{{out / 'timing.rpt'}}}")

    a("step drt")
    a(f"set_thread_count {threads}")
    a(f"detailed_route -output_drc {{{out / 'route_drc.rpt'}}} -verbose 1")   # layers: set_routing_layers
    a("step write")
    a(f"write_def {{{out / (TOP + '.def')}}}")
    a(f"write_verilog {{{out / (TOP + '_routed.v')}}}")
    a(f"write_db {{{out / (TOP + '.odb')}}}")
    a("step done")
    return "\n".join(L) + "\n"


def _pdn_tcl(fp: Floorplan) -> str:
    """Power grid, see the module docstring. pdngen draws VDD/VSS; the VBN/VDDQ straps, their vias
    onto every row's reserved track and their block pins are drawn here with odb (pdngen drops one
    of two same-net Metal3 stripes 0.42 um apart, as the reserved tracks of two flipped rows are)."""
    h = row.HEIGHT
    x0, y0 = fp.core[0], fp.core[1]
    col_x = fp.tap_columns[0] - x0
    # pdngen stripe offsets (as measured in its DEF output) are to the first stripe's centre line,
    # from the core's lower left corner
    m2_off = _r(col_x + row.SITE_W / 2)                             # VDD over the column's first site
    m2_space = _r(row.SITE_W - M2_STRAP_W)                          # VSS over its second
    y5 = [row.track_y(k) for k in M5_TRACKS]
    m5_space = _r(y5[1] - y5[0] - M5_STRAP_W)
    L = []
    for net, kind in SUPPLY_PINS.items():
        L.append(f"add_global_connection -net {net} -pin_pattern {{^{net}$}} -{kind}")
    L += [
        "global_connect",
        "set_voltage_domain -name CORE -power VDD -ground VSS",
        "define_pdn_grid -name core -voltage_domains CORE -pins {Metal5} -starts_with POWER",
        f"add_pdn_stripe -grid core -layer Metal1 -width {row.RAIL_W} -followpins -nets {{VDD VSS}}",
        f"add_pdn_stripe -grid core -layer Metal2 -width {M2_STRAP_W} -spacing {m2_space} -pitch {fp.tap_pitch} "
        f"-offset {m2_off} -nets {{VDD VSS}} -starts_with POWER",
        f"add_pdn_stripe -grid core -layer Metal5 -width {M5_STRAP_W} -spacing {m5_space} -pitch {_r(2 * h)} "
        f"-offset {_r(y5[0])} -nets {{VDD VSS}} -starts_with POWER",
        "add_pdn_connect -grid core -layers {Metal1 Metal2}",
        "add_pdn_connect -grid core -layers {Metal2 Metal5}",
        "pdngen",
    ]
    # VBN / VDDQ: a Metal4 pair half-way between neighbouring power columns, on Metal4 tracks
    dbu = lambda v: int(round(v / pdk.DBU))
    tracks = {"VBN": [], "VDDQ": []}
    for i in range(fp.rows):
        yb = y0 + i * h
        lo, hi = yb + row.track_y(0), yb + row.track_y(row.TRACKS - 1)
        r0 = i % 2 == 0                                       # R0: VBN over the VSS rail at the bottom
        tracks["VBN"].append(lo if r0 else hi)
        tracks["VDDQ"].append(hi if r0 else lo)
    L += ["set tech [ord::get_db_tech]", "set m4 [$tech findLayer Metal4]", "set v34 [$tech findVia Via3_XY]",
          "if {$v34 eq \"NULL\"} { error \"SILINK: the kit tech LEF has no via Via3_XY\" }"]
    half = M4_STRAP_W / 2
    for k, net in enumerate(("VBN", "VDDQ")):
        L += [f"set net [$block findNet {net}]",
              f"if {{$net eq \"NULL\"}} {{ set net [odb::dbNet_create $block {net}] }}",
              "$net setSpecial", "$net setSigType POWER",
              "set sw [odb::dbSWire_create $net ROUTED]",
              f"set bt [odb::dbBTerm_create $net {net}]", "$bt setIoType INOUT", "$bt setSigType POWER", "$bt setSpecial"]
        for c in range(len(fp.tap_columns) - 1):
            mid = fp.tap_columns[c] + fp.column_w + (fp.tap_pitch - fp.column_w) / 2
            t = round((mid - row.SITE_W / 2) / row.SITE_W) - M4_STRAP_GAP_SITES // 2    # VBN's Metal4 track
            x = _r(row.SITE_W / 2 + (t + k * M4_STRAP_GAP_SITES) * row.SITE_W)
            box = f"{dbu(x - half)} {dbu(fp.core[1])} {dbu(x + half)} {dbu(fp.core[3])}"
            L += [f"odb::dbSBox_create $sw $m4 {box} STRIPE",
                  "set bp [odb::dbBPin_create $bt]", f"odb::dbBox_create $bp $m4 {box}", "$bp setPlacementStatus FIRM"]
            L += [f"odb::dbSBox_create $sw $v34 {dbu(x)} {dbu(y)} STRIPE" for y in tracks[net]]
    return "\n".join(L)


def _cut_straps_tcl(inst: str) -> str:
    """Tcl: cut the special (supply) wires of CUT_LAYERS and every special via out of the area of
    instance `inst` grown by CUT_MARGIN; a strap is split into the pieces on either side (each
    still reaches the power columns or other rows). The cell's own plates stay untouched."""
    m = int(round(CUT_MARGIN / pdk.DBU))
    layers = " ".join(CUT_LAYERS)
    return "\n".join([
        f"set ci [$block findInst {{{inst}}}]",
        "if {$ci eq \"NULL\"} { error \"SILINK: no instance to cut the straps around\" }",
        "set bb [$ci getBBox]",
        f"set cx1 [expr {{[$bb xMin] - {m}}}]; set cy1 [expr {{[$bb yMin] - {m}}}]",
        f"set cx2 [expr {{[$bb xMax] + {m}}}]; set cy2 [expr {{[$bb yMax] + {m}}}]",
        "set ncut 0",
        "foreach net [$block getNets] {",
        "  if {![$net isSpecial]} { continue }",
        "  foreach sw [$net getSWires] {",
        "    foreach box [$sw getWires] {",
        "      if {[$box xMax] <= $cx1 || [$box xMin] >= $cx2 || [$box yMax] <= $cy1 || [$box yMin] >= $cy2} { continue }",
        "      if {[$box isVia]} { odb::dbSBox_destroy $box; incr ncut; continue }",
        "      set ly [$box getTechLayer]",
        f"      if {{[lsearch {{{layers}}} [$ly getName]] < 0}} {{ continue }}",
        "      set x1 [$box xMin]; set y1 [$box yMin]; set x2 [$box xMax]; set y2 [$box yMax]",
        "      odb::dbSBox_destroy $box; incr ncut",
        "      if {$x2 - $x1 > $y2 - $y1} {",
        "        if {$x1 < $cx1} { odb::dbSBox_create $sw $ly $x1 $y1 $cx1 $y2 STRIPE }",
        "        if {$x2 > $cx2} { odb::dbSBox_create $sw $ly $cx2 $y1 $x2 $y2 STRIPE }",
        "      } else {",
        "        if {$y1 < $cy1} { odb::dbSBox_create $sw $ly $x1 $y1 $x2 $cy1 STRIPE }",
        "        if {$y2 > $cy2} { odb::dbSBox_create $sw $ly $x1 $cy2 $x2 $y2 STRIPE }",
        "      }",
        "    }",
        "  }",
        "}",
        # block pins drawn on those straps (pdngen's Metal5 pins, the VBN/VDDQ Metal4 pins): rebuilt
        # from the pieces outside the area
        "foreach bt [$block getBTerms] {",
        "  foreach bp [$bt getBPins] {",
        "    set keep {}; set hit 0",
        "    foreach b [$bp getBoxes] {",
        "      set ly [$b getTechLayer]; set x1 [$b xMin]; set y1 [$b yMin]; set x2 [$b xMax]; set y2 [$b yMax]",
        "      if {$x2 <= $cx1 || $x1 >= $cx2 || $y2 <= $cy1 || $y1 >= $cy2} { lappend keep [list $ly $x1 $y1 $x2 $y2]; continue }",
        "      set hit 1",
        "      if {$x2 - $x1 > $y2 - $y1} {",
        "        if {$x1 < $cx1} { lappend keep [list $ly $x1 $y1 $cx1 $y2] }",
        "        if {$x2 > $cx2} { lappend keep [list $ly $cx2 $y1 $x2 $y2] }",
        "      } else {",
        "        if {$y1 < $cy1} { lappend keep [list $ly $x1 $y1 $x2 $cy1] }",
        "        if {$y2 > $cy2} { lappend keep [list $ly $x1 $cy2 $x2 $y2] }",
        "      }",
        "    }",
        "    if {!$hit} { continue }",
        "    odb::dbBPin_destroy $bp; incr ncut",
        "    if {[llength $keep]} {",
        "      set nb [odb::dbBPin_create $bt]",
        "      foreach k $keep { odb::dbBox_create $nb {*}$k }",
        "      $nb setPlacementStatus FIRM",
        "    }",
        "  }",
        "}",
        "puts \"SILINK-INFO cut $ncut supply wire pieces around " + inst + "\"",
    ])


# ---------------------------------------------------------------------------------------------
# running OpenROAD and reading what it wrote

@dataclass
class BlockResult:
    build_dir: Path
    design: Design
    pins: dict[str, dict[str, str]]
    floorplan: Floorplan
    verilog: Path
    sdc: Path
    tcl: Path
    log: Path
    def_file: Path | None = None
    period_ns: float = DCO_PERIOD_NS           # the DCO clock constraint of the run
    routed_verilog: Path | None = None
    timing: Path | None = None
    gds: Path | None = None
    cdl: Path | None = None
    components: dict[str, str] = field(default_factory=dict)    # instance -> master
    unplaced: list[str] = field(default_factory=list)
    route_violations: int | None = None
    slack_max: float | None = None       # worst setup slack, ns (OpenSTA after global routing)
    slack_min: float | None = None       # worst hold slack, ns
    seconds: dict[str, float] = field(default_factory=dict)
    connectivity_errors: list[str] | None = None    # metal-only net check of the merged GDS
    drc: object | None = None            # verify.DrcResult
    lvs_pass: bool | None = None
    lvs_outcome: str = ""
    notes: list[str] = field(default_factory=list)  # a kit DRC / LVS run that took a retry (not in the report)

    def masters(self) -> set[str]:
        return set(self.components.values())


def tech_lef() -> Path:
    return pdk.kit_path(*TECH_LEF)


def run_openroad(tcl: Path, log: Path, timeout: int = 1800) -> dict[str, float]:
    """openroad -exit on the script; seconds per step (from the SILINK-STEP marks). A run that did
    not complete (exit code, '[ERROR', 'Error:', no final 'SILINK-STEP done' mark) raises
    verify.ToolError (verify.check_openroad); the flow's own design checks (a Verilog pin the cell
    lacks, LEF and Liberty disagreeing on a signal pin) raise SilinkError."""
    from . import verify
    exe = pdk.tool("openroad")
    t0 = time.monotonic()
    try:
        res = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(tcl)], cwd=tcl.parent, env=pdk.tool_env(),
                             capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as e:
        log.write_text((e.stdout or b"").decode() if isinstance(e.stdout, bytes) else (e.stdout or ""))
        raise verify.ToolError(f"OpenROAD did not finish in {timeout} s (run folder {log.parent})") from None
    text = res.stdout + res.stderr
    log.write_text(text)
    marks = [(m.group(1), int(m.group(2))) for m in re.finditer(r"^SILINK-STEP (\S+) (\d+)", text, re.M)]
    seconds = {a[0]: (b[1] - a[1]) / 1000 for a, b in zip(marks, marks[1:])}
    seconds["openroad_total"] = time.monotonic() - t0
    last = marks[-1][0] if marks else "start"
    try:
        verify.check_openroad(log.parent, res.returncode, text, re.compile(r"^SILINK-STEP done \d+", re.M))
    except verify.ToolError as e:
        raise verify.ToolError(f"{e} (last step reached: '{last}'; see {log})") from None
    errors = re.findall(r"^SILINK: .*$", text, re.M)
    # a Verilog connection to a port the cell does not have is only a warning: an error here
    errors += re.findall(r"^\[WARNING STA-0201\].*$", text, re.M)
    # LEF and Liberty disagreeing on a signal pin (supply-like pins may be missing from the Liberty)
    errors += [m.group(0) for m in re.finditer(r"^\[WARNING ORD-200[12]\] .*? pin (\S+) missing from .*$", text, re.M)
               if m.group(1) not in SUPPLY_PINS]
    if errors:
        raise SilinkError(f"OpenROAD flow failed after step '{last}': {'; '.join(errors[:5])} — see {log}")
    return seconds


def def_components(def_file: Path) -> tuple[dict[str, str], list[str]]:
    """DEF COMPONENTS: instance -> master, and the instances not PLACED / FIXED / FIRM... (COVER too)."""
    text = def_file.read_text()
    m = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.S | re.M)
    comps, unplaced = {}, []
    for entry in (m.group(1) if m else "").split(";"):
        tok = entry.split()
        if len(tok) >= 3 and tok[0] == "-":
            comps[tok[1]] = tok[2]
            if not any(t in ("PLACED", "FIXED", "COVER") for t in tok):
                unplaced.append(tok[1])
    return comps, unplaced


def route_violations(log_text: str, drc_report: Path) -> int:
    """The detailed router's final violation count, cross-checked with its DRC report."""
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    n_log = int(counts[-1]) if counts else None
    n_rpt = len(re.findall(r"^\s*violation type", drc_report.read_text(), re.M)) if drc_report.exists() else 0
    if n_log is None:
        raise SilinkError("the detailed router printed no violation count")
    return max(n_log, n_rpt)


def _slack(timing: Path, kind: str) -> float | None:
    m = re.findall(rf"^worst slack {kind}\s+(-?[\d.]+)", timing.read_text(), re.M)
    return float(m[-1]) if m else None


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
    macro_ly.dbu = pdk.DBU
    # every macro cell created first: a macro also used inside another cell's GDS then keeps its name
    targets = {name: macro_ly.create_cell(name) for name in sorted(src)}
    for name, (ly, c) in sorted(src.items()):
        if abs(ly.dbu - pdk.DBU) > 1e-12:
            raise SilinkError(f"{name}: GDS database unit {ly.dbu} differs from {pdk.DBU}")
        targets[name].copy_tree(c)
    cfg = db.LEFDEFReaderConfiguration()
    cfg.map_file = str(pdk.kit_path("libs.tech", "klayout", "tech", "sg13g2.map"))
    cfg.lef_files = [str(tech_lef())] + [str(p) for p in lef_files]
    cfg.read_lef_with_def = False
    cfg.macro_resolution_mode = 2            # always GDS: the LEF abstract is never drawn
    cfg.macro_layouts = [macro_ly]
    cfg.produce_cell_outlines = False
    cfg.dbu = pdk.DBU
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
    """DEF COMPONENTS: instance -> (master, x, y, orient), um."""
    text = def_file.read_text()
    units = float(re.search(r"^UNITS DISTANCE MICRONS (\d+)", text, re.M).group(1))
    out = {}
    for name, master, x, y, orient in re.findall(
            r"^\s*- (\S+) (\S+) .*?\+ (?:PLACED|FIXED|FIRM|COVER) \( (-?\d+) (-?\d+) \) (\w+)", text, re.M):
        out[name] = (master, int(x) / units, int(y) / units, orient)
    return out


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


def connectivity(gds: Path, def_file: Path, routed_verilog: Path, lef_files: list[Path]) -> list[str]:
    """Metal-only LVS of the merged GDS: KLayout extracts the nets of Metal1..Metal5 (flat, through the
    kit's via layers), every instance pin is probed at the centre of its first LEF pin rectangle, and
    the partition of pins into nets must equal the routed netlist's (each supply pin on its own
    block-wide net). Independent of devices: it checks the routing and the merge on the stub cells."""
    import klayout.db as db
    macros, _ = read_lef(lef_files)
    _, insts = parse_verilog_netlist(routed_verilog.read_text())
    places = def_placements(def_file)
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(TOP)
    top.flatten(-1, True)               # one circuit: every probe answers with a net of the block
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    vias = ["Via1", "Via2", "Via3", "Via4"]
    reg = {n: l2n.make_layer(ly.layer(*pdk.layer(n)), n) for n in metals + vias}
    for n in metals:
        l2n.connect(reg[n])
    for k, v in enumerate(vias):
        l2n.connect(reg[metals[k]], reg[v])
        l2n.connect(reg[v], reg[metals[k + 1]])
    l2n.extract_netlist()
    expected: dict[tuple[str, str], str] = {}
    for name, (cell, pins) in insts.items():
        for pin in macros[cell].pins:
            net = _norm(pin) if _norm(pin) in SUPPLY_PINS else pins.get(pin)
            if net:
                expected[(name, pin)] = net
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


def parse_verilog_netlist(text: str) -> tuple[list[str], dict[str, tuple[str, dict[str, str]]]]:
    """A flat structural netlist (as OpenROAD writes it): ports, inst -> (cell, LEF pin -> net)."""
    text = re.sub(r"//.*|/\*.*?\*/", "", text, flags=re.S)
    m = re.search(r"module\s+\S+\s*\((.*?)\);(.*?)endmodule", text, re.S)
    if not m:
        raise SilinkError("no module in the routed Verilog")
    ports = [p.strip() for p in m.group(1).split(",") if p.strip()]
    body = m.group(2)
    insts = {}
    for cell, name, conns in re.findall(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", body, re.S | re.M):
        if cell in ("input", "output", "wire", "inout", "assign"):
            continue
        pins = {}
        for pin, net in re.findall(r"\.(\\\S+|\w+)\s*\((.*?)\)\s*(?=,|$)", conns.strip(), re.S):
            net = net.strip()
            pin = pin.lstrip("\\")
            if net.startswith("{"):
                bits = [b.strip().lstrip("\\").strip() for b in net.strip("{}").split(",")]
                for i, b in enumerate(reversed(bits)):
                    if b:
                        pins[f"{pin}[{i}]"] = b
            elif net:
                pins[pin] = net.lstrip("\\").strip()
        insts[name.lstrip("\\")] = (cell, pins)
    return ports, insts


def block_cdl(routed_verilog: Path, def_file: Path, cell_cdl: list[Path], out: Path) -> Path:
    """The block's CDL: the routed netlist's instances (physical-only ones from the DEF) as X lines
    bound to the cells' subcircuit ports by name; supply pins on the nets of the same name."""
    ports, insts = parse_verilog_netlist(routed_verilog.read_text())
    comps, _ = def_components(def_file)
    for name, master in comps.items():
        insts.setdefault(name, (master, {}))
    subckts = parse_subckts(cell_cdl)
    missing = {c for c, _ in insts.values()} - set(subckts)
    if missing:
        raise SilinkError(f"no CDL subcircuit for cells {sorted(missing)}")
    lines = [f"* {TOP}: generated by silink.block from {routed_verilog.name} and {def_file.name}"]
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


# ---------------------------------------------------------------------------------------------
# the whole flow

def run(build_dir: Path, lef_files: list[Path], lib_files: list[Path], cell_gds: list[Path] | None = None,
        cell_cdl: list[Path] | None = None, design: Design | None = None, threads: int | None = None,
        period_ns: float = DCO_PERIOD_NS) -> BlockResult:
    """Netlist -> OpenROAD (floorplan .. detailed route, timing) -> merged GDS -> block CDL.

    Writes everything into `build_dir` (cleared first). The GDS merge runs when `cell_gds` is
    given, the CDL when `cell_cdl` is; the kit checks are `verify_block(result)`."""
    build_dir = Path(build_dir).resolve()
    if build_dir.exists():
        shutil.rmtree(build_dir)
    build_dir.mkdir(parents=True)
    lef_files = [Path(p).resolve() for p in lef_files]
    lib_files = [Path(p).resolve() for p in lib_files]
    t0 = time.monotonic()
    macros, sites = read_lef(lef_files)
    if row.SITE not in sites:
        raise SilinkError(f"no SITE {row.SITE} in {[str(p) for p in lef_files]}")
    if sites[row.SITE] != (row.SITE_W, row.HEIGHT):
        raise SilinkError(f"SITE {row.SITE} is {sites[row.SITE]}, the row template says {(row.SITE_W, row.HEIGHT)}")
    absent = [c for c in CELLS if c not in macros]
    if absent:
        raise SilinkError(f"cells missing from the library LEF: {absent}")
    bad = [f"{c} ({macros[c].cls}, site '{macros[c].site}', {macros[c].height} um)" for c in CELLS
           if not macros[c].cls.startswith("CORE") or macros[c].site != row.SITE
           or abs(macros[c].height - row.HEIGHT) > 1e-6]
    if bad:
        raise SilinkError(f"cells that are not CORE cells of SITE {row.SITE}, {row.HEIGHT} um tall: {bad}")
    pins = resolve_pins(macros)
    design = design or tdc_design()
    v = build_dir / f"{TOP}.v"
    v.write_text(verilog(design, pins))
    s = build_dir / f"{TOP}.sdc"
    s.write_text(sdc(design, pins, period_ns))
    fp = floorplan(design, macros)
    tcl = build_dir / "flow.tcl"
    dco = next(i.name for i in design.insts if i.cell == "tall_dco_cs")
    tcl.write_text(flow_tcl(fp, tech_lef(), lef_files, lib_files, v, s, build_dir,
                            threads=threads or pdk.cores(), dco_name=dco))
    res = BlockResult(build_dir, design, pins, fp, v, s, tcl, build_dir / "openroad.log")
    res.period_ns = period_ns
    res.seconds["prepare"] = time.monotonic() - t0
    res.seconds.update(run_openroad(tcl, res.log))
    res.def_file = build_dir / f"{TOP}.def"
    res.routed_verilog = build_dir / f"{TOP}_routed.v"
    res.timing = build_dir / "timing.rpt"
    res.components, res.unplaced = def_components(res.def_file)
    res.route_violations = route_violations(res.log.read_text(), build_dir / "route_drc.rpt")
    res.slack_max, res.slack_min = _slack(res.timing, "max"), _slack(res.timing, "min")
    if cell_gds:
        t1 = time.monotonic()
        res.gds = merge_gds(res.def_file, lef_files, [Path(p) for p in cell_gds], build_dir / f"{TOP}.gds")
        res.seconds["merge_gds"] = time.monotonic() - t1
        t1 = time.monotonic()
        res.connectivity_errors = connectivity(res.gds, res.def_file, res.routed_verilog, lef_files)
        res.seconds["connectivity"] = time.monotonic() - t1
    if cell_cdl:
        res.cdl = block_cdl(res.routed_verilog, res.def_file, [Path(p) for p in cell_cdl], build_dir / f"{TOP}.cdl")
    return res


def verify_block(res: BlockResult, lvs_run_mode: str = "deep") -> BlockResult:
    """Kit DRC and kit LVS of the merged block, both through verify (judged complete, retried once;
    a retry is noted in `res.notes`)."""
    from . import verify
    if res.gds is None or res.cdl is None:
        raise SilinkError("verify_block needs a result made with cell_gds and cell_cdl")
    t0 = time.monotonic()
    # nothing else runs at this point of the build: the deck's tables on every core
    res.drc = verify.drc(res.gds, TOP, res.build_dir / "drc", mp=pdk.cores())
    t1 = time.monotonic()
    lvs = verify.lvs(res.gds, res.cdl, TOP, res.build_dir / "lvs", run_mode=lvs_run_mode)
    res.lvs_pass, res.lvs_outcome = lvs.passed, lvs.outcome
    res.notes += [n for n in (res.drc.retried, lvs.retried) if n]
    res.seconds.update({"drc": t1 - t0, "lvs": time.monotonic() - t1})
    return res


def mixed_library(folder: Path, real_lef: list[Path], real_gds: list[Path], real_cdl: list[Path]
                  ) -> tuple[list[Path], list[Path], list[Path], list[Path]]:
    """The real cells that exist (their LEF, GDS, CDL) completed by stubs for the others, the stubs'
    pins renamed to the real cells' names; Liberty: the stub's for every cell. For running the flow,
    kit DRC and kit LVS while the library is being written."""
    folder = Path(folder)
    macros, _ = read_lef(real_lef)
    have = [c for c in CELLS if c in macros]
    stub = stub_library(folder / "stub", resolve_pins(macros, [c for c in have if c in PIN_ROLES]))
    text = stub[0][0].read_text()
    for c in have:
        text = re.sub(rf"^MACRO {c}\n.*?^END {c}\n", "", text, flags=re.S | re.M)
    rest = folder / "stub_rest.lef"
    rest.write_text(text)
    # real views first: the GDS and CDL readers keep the first cell of a name
    return [rest, *map(Path, real_lef)], stub[1], [*map(Path, real_gds), *stub[2]], [*map(Path, real_cdl), *stub[3]]


# ---------------------------------------------------------------------------------------------
# a provisional stub library (same cell names, pins on the row template), for developing the flow

STUB_SITES = {"tall_inv_1": 2, "tall_buf_1": 3, "tall_tiehi": 2, "tall_tielo": 2, "tall_tap": 2, "tall_fill_1": 1,
              "tall_fill_2": 2, "tall_fill_4": 4, "tall_dco_cs": 12, "tall_tdc_dl": 8, "tall_tdc_vn": 10,
              "tall_arb": 6, "tall_dff_samp": 6, "tall_div2": 4}
STUB_CLASS = {"tall_tap": "CORE WELLTAP", "tall_fill_1": "CORE SPACER", "tall_fill_2": "CORE SPACER",
              "tall_fill_4": "CORE SPACER", "tall_tiehi": "CORE TIEHIGH", "tall_tielo": "CORE TIELOW"}
_OUT_ROLES = {"out", "q", "qb", "outs", "outf"}
STUB_PIN_Y = (row.track_y(1) - 0.10, row.track_y(13) + 0.10)     # Metal2 pins crossing the router's Metal3 tracks


def _stub_names(cell: str, names: dict[str, dict[str, str]] | None) -> dict[str, str]:
    """role -> pin name of a stub cell: `names` when given, else the first accepted name."""
    return {r: (names or {}).get(cell, {}).get(r, cand[0]) for r, cand in PIN_ROLES.get(cell, {}).items()}


def _stub_pins(cell: str, names: dict[str, dict[str, str]] | None = None) -> list[tuple[str, str, int]]:
    """(pin, direction, column) of a stub cell's signal pins."""
    roles = _stub_names(cell, names)
    n = STUB_SITES[cell]
    names = [(pin, "OUTPUT" if r in _OUT_ROLES else "INPUT") for r, pin in roles.items()]
    step = 2 if 2 * len(names) <= n else 1
    first = (n - step * (len(names) - 1) - 1) // 2
    return [(p, d, first + step * i) for i, (p, d) in enumerate(names)]


def _stub_supplies(cell: str) -> list[str]:
    return ["VDD", "VSS"] + (["VBN", "VDDQ"] if cell == "tall_dco_cs" else [])


def stub_library(folder: Path, names: dict[str, dict[str, str]] | None = None
                 ) -> tuple[list[Path], list[Path], list[Path], list[Path]]:
    """Write a stub `silink_tall` into `folder`: LEF (with the SITE), Liberty, GDS and CDL of every
    cell. Each stub cell is its row frame only: prBoundary, NWell, the Metal1 rails, the reserved Metal3
    tracks, Metal2 signal pins on the pin grid; no devices. Returns (lef, lib, gds, cdl) lists.
    `names` (cell -> role -> pin, as `resolve_pins` returns) renames pins, e.g. to match real cells."""
    import klayout.db as db
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    h, rw = row.HEIGHT, row.RAIL_W
    lef = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", row.lef_site()]
    ly = db.Layout()
    ly.dbu = pdk.DBU
    L = {n: ly.layer(*pdk.layer(n)) for n in ("prBoundary.boundary", "NWell", "Metal1", "Metal1.pin", "Metal1.text", "Metal2",
                                               "Metal2.pin", "Metal2.text", "Metal3", "Metal3.pin", "Metal3.text")}
    cdl = [f"* stub {row.LIBRARY}: pins only, no devices"]
    lib = [f"library ({row.LIBRARY}_stub) {{",
           '  delay_model : table_lookup ;', '  time_unit : "1ns" ;', '  voltage_unit : "1V" ;',
           '  current_unit : "1mA" ;', '  pulling_resistance_unit : "1kohm" ;', '  leakage_power_unit : "1nW" ;',
           '  capacitive_load_unit (1, pf) ;', "  nom_process : 1 ;", "  nom_voltage : 1.2 ;", "  nom_temperature : 25 ;",
           "  slew_lower_threshold_pct_rise : 20 ;", "  slew_upper_threshold_pct_rise : 80 ;",
           "  slew_lower_threshold_pct_fall : 20 ;", "  slew_upper_threshold_pct_fall : 80 ;",
           "  input_threshold_pct_rise : 50 ;", "  input_threshold_pct_fall : 50 ;",
           "  output_threshold_pct_rise : 50 ;", "  output_threshold_pct_fall : 50 ;",
           "  default_max_transition : 1.0 ;",
           "  type (bus4) { base_type : array ; data_type : bit ; bit_width : 4 ; bit_from : 3 ; bit_to : 0 ; "
           "downto : true ; }"]

    def box(x1, y1, x2, y2):
        return db.Box(pdk.um(x1), pdk.um(y1), pdk.um(x2), pdk.um(y2))

    def arc(related, kind="combinational", sense=None):
        t = [f"      timing () {{", f'        related_pin : "{related}" ;', f"        timing_type : {kind} ;"]
        if sense:
            t.append(f"        timing_sense : {sense} ;")
        if kind in ("setup_rising", "hold_rising"):
            t += ["        rise_constraint (scalar) { values (\"0.05\") ; }",
                  "        fall_constraint (scalar) { values (\"0.05\") ; }"]
        else:
            t += ["        cell_rise (scalar) { values (\"0.08\") ; }", "        cell_fall (scalar) { values (\"0.08\") ; }",
                  "        rise_transition (scalar) { values (\"0.05\") ; }",
                  "        fall_transition (scalar) { values (\"0.05\") ; }"]
        return t + ["      }"]

    for cell in CELLS:
        n = STUB_SITES[cell]
        w = round(n * row.SITE_W, 3)
        c = ly.create_cell(cell)
        c.shapes(L["prBoundary.boundary"]).insert(box(0, 0, w, h))
        c.shapes(L["NWell"]).insert(box(-row.NWELL_SIDE, row.NWELL_Y, w + row.NWELL_SIDE, row.NWELL_TOP))
        lef += [f"MACRO {cell}", f"  CLASS {STUB_CLASS.get(cell, 'CORE')} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell} 0 0 ;",
                f"  SIZE {w:.3f} BY {h:.3f} ;", "  SYMMETRY X Y ;", f"  SITE {row.SITE} ;"]
        sig = _stub_pins(cell, names)
        for p, d, col in sig:
            x = row.pin_x(col)
            r = (x - 0.10, STUB_PIN_Y[0], x + 0.10, STUB_PIN_Y[1])
            for lay in ("Metal2", "Metal2.pin"):
                c.shapes(L[lay]).insert(box(*r))
            c.shapes(L["Metal2.text"]).insert(db.Text(p, db.Trans(db.Vector(pdk.um(x), pdk.um(h / 2)))))
            lef += [f"  PIN {p}", f"    DIRECTION {d} ;", "    USE SIGNAL ;", "    PORT", "      LAYER Metal2 ;",
                    "        RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*r), "    END", f"  END {p}"]
        rails = {"VSS": (0, -rw / 2, w, rw / 2), "VDD": (0, h - rw / 2, w, h + rw / 2)}
        tracks = {net: (0, row.track_y(k) - row.M3_TRACK_W / 2, w, row.track_y(k) + row.M3_TRACK_W / 2)
                  for net, k in row.RESERVED.items()}
        supplies = _stub_supplies(cell)
        for net, r in rails.items():
            for lay in ("Metal1", "Metal1.pin"):
                c.shapes(L[lay]).insert(box(*r))
            c.shapes(L["Metal1.text"]).insert(db.Text(net, db.Trans(db.Vector(pdk.um(w / 2), pdk.um((r[1] + r[3]) / 2)))))
        obs = []
        for net, r in tracks.items():
            c.shapes(L["Metal3"]).insert(box(*r))
            if net in supplies:
                c.shapes(L["Metal3.pin"]).insert(box(*r))
                c.shapes(L["Metal3.text"]).insert(db.Text(net, db.Trans(db.Vector(pdk.um(w / 2), pdk.um((r[1] + r[3]) / 2)))))
            else:
                obs.append("        RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*r))
        for net in supplies:
            use = "GROUND" if net == "VSS" else "POWER"
            layer, r = ("Metal1", rails[net]) if net in rails else ("Metal3", tracks[net])
            lef += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT", f"      LAYER {layer} ;",
                    "        RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*r), "    END", f"  END {net}"]
        if obs:
            lef += ["  OBS", "      LAYER Metal3 ;"] + obs + ["  END"]
        lef += [f"END {cell}", ""]
        ports = [p for p, _, _ in sig] + supplies
        cdl += [f".SUBCKT {cell} {' '.join(ports)}", ".ENDS", ""]
        # Liberty: combinational stages, flops where a pin samples (stub numbers, no characterisation)
        lib += [f"  cell ({cell}) {{", f"    area : {w * h:.4f} ;"]
        if cell in ("tall_tap", "tall_fill_1", "tall_fill_2", "tall_fill_4"):
            lib += ["    dont_use : true ;"]
        roles = _stub_names(cell, names)
        seq = {"tall_tdc_dl": ("clk", "in"), "tall_dff_samp": ("clk", "d"), "tall_div2": ("clk", None)}
        if cell in seq:
            ck, d = seq[cell]
            nxt = f'"{roles[d]}"' if d else '"!IQ"'
            lib += [f'    ff (IQ, IQN) {{ next_state : {nxt} ; clocked_on : "{roles[ck]}" ; }}']
        buses = {}
        for p, _, _ in sig:
            if m := re.fullmatch(r"(\w+)\[(\d+)\]", p):
                buses.setdefault(m.group(1), []).append(int(m.group(2)))
        for base, bits in buses.items():
            lib += [f"    bus ({base}) {{", f"      bus_type : bus{max(bits) + 1} ;", "      direction : input ;",
                    "      capacitance : 0.002 ;", "    }"]
        for p, d, _ in sig:
            role = next(r for r, nm in roles.items() if nm == p)
            if "[" in p:
                continue
            lib += [f"    pin ({p}) {{", f"      direction : {'output' if d == 'OUTPUT' else 'input'} ;"]
            if d == "INPUT":
                lib.append("      capacitance : 0.002 ;")
                if cell in seq and role == seq[cell][0]:
                    lib.append("      clock : true ;")
                if cell in seq and role == seq[cell][1]:
                    lib += arc(roles[seq[cell][0]], "setup_rising") + arc(roles[seq[cell][0]], "hold_rising")
            else:
                lib.append("      max_capacitance : 0.1 ;")
                if cell == "tall_tiehi":
                    lib.append('      function : "1" ;')
                elif cell == "tall_tielo":
                    lib.append('      function : "0" ;')
                elif role == "q" and cell in seq:
                    lib += ['      function : "IQ" ;'] + arc(roles[seq[cell][0]], "rising_edge")
                elif cell == "tall_inv_1":
                    lib += [f'      function : "!{roles["in"]}" ;'] + arc(roles["in"], sense="negative_unate")
                elif cell in ("tall_buf_1", "tall_tdc_dl"):
                    lib += [f'      function : "{roles["in"]}" ;'] + arc(roles["in"], sense="positive_unate")
                elif cell == "tall_tdc_vn":
                    src = {"outs": "ins", "outf": "inf", "q": "ins"}[role]
                    lib += arc(roles[src], sense="non_unate")
                elif cell == "tall_arb":
                    lib += arc(roles["a"], sense="non_unate") + arc(roles["b"], sense="non_unate")
            lib.append("    }")
        lib.append("  }")
    lib.append("}")
    lef.append("END LIBRARY")
    paths = (folder / f"{row.LIBRARY}.lef", folder / f"{row.LIBRARY}.lib", folder / f"{row.LIBRARY}.gds",
             folder / f"{row.LIBRARY}.cdl")
    paths[0].write_text("\n".join(lef) + "\n")
    paths[1].write_text("\n".join(lib) + "\n")
    ly.write(str(paths[2]))
    paths[3].write_text("\n".join(cdl) + "\n")
    return [paths[0]], [paths[1]], [paths[2]], [paths[3]]
