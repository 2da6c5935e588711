"""The TDC block: what it holds and how it is floorplanned.

`tdc_design()` describes the block (instances, pin roles -> nets), `verilog()` writes its
structural netlist once `resolve_pins()` (blocks.lef_read) has read the real pin names, `sdc()`
its constraints; `floorplan()` sizes the core on the tall site (utilisation, tap columns, margins).
`BlockResult` is what a run of the flow (blocks.tdc_flow) produced.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from silink.blocks.lef_read import LefMacro
from silink.errors import SilinkError
from silink.limits import gates
from silink.tall import row

TOP = "tdc_block"

CELLS = ("tall_inv_1", "tall_buf_1", "tall_tiehi", "tall_tielo", "tall_tap", "tall_fill_1", "tall_fill_2",
         "tall_fill_4", "tall_dco_cs", "tall_tdc_dl", "tall_tdc_vn", "tall_arb", "tall_dff_samp", "tall_div2")
TAP = "tall_tap"
FILLERS = ("tall_fill_4", "tall_fill_2", "tall_fill_1")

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

DCO_PERIOD_NS = 2.0                      # the clock constraint when the build gives none (stub runs);
#                                          the build passes the DCO's measured period at code 0, tt
CLOCK = "dco"                            # the SDC's master clock: the DCO's output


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
        f"create_clock -name {CLOCK} -period {period_ns} [get_pins {{{dco.name}/{out_pin}}}]",
        f"create_generated_clock -name clk_div -source [get_pins {{{div.name}/{pins['tall_div2']['clk']}}}] "
        f"-divide_by 2 [get_pins {{{div.name}/{pins['tall_div2']['q']}}}]",
        f"set_input_delay 0 -clock {CLOCK} [get_ports {{ref code*}}]",
        f"set_output_delay 0 -clock {CLOCK} [get_ports {{q_* ovf}}]",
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


def grid_round(x: float) -> float:
    return round(x, 3)


def floorplan(design: Design, macros: dict[str, LefMacro], util: float = UTILIZATION,
              tap_pitch_sites: int = TAP_PITCH_SITES) -> Floorplan:
    """Rows and width for `util` at a near-square core; power (tap) columns at both core edges and
    every `tap_pitch_sites` sites between; origins on the site grid."""
    tap = macros[TAP]
    tap_sites = row.sites(tap.width)
    per_col = math.ceil(2 / tap_sites)               # room for the VDD and the VSS Metal2 strap
    col_w = grid_round(per_col * tap.width)
    widest = max(macros[i.cell].width for i in design.insts)
    pitch = grid_round(tap_pitch_sites * row.SITE_W)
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
    core_w, core_h = grid_round(m * pitch + col_w), grid_round(rows * row.HEIGHT)
    x0, y0 = CORE_MARGIN_X, CORE_MARGIN_Y
    core = (x0, y0, grid_round(x0 + core_w), grid_round(y0 + core_h))
    die = (0.0, 0.0, grid_round(core[2] + CORE_MARGIN_X), grid_round(core[3] + CORE_MARGIN_Y))
    cols = [grid_round(x0 + k * pitch) for k in range(m + 1)]
    return Floorplan(rows, core, die, cols, per_col, col_w, pitch, cell_w / (rows * m * (pitch - col_w)))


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
    clocks: dict[str, float] = field(default_factory=dict)   # clock -> period, ns, as OpenSTA timed the block
    dco_period_ns: float | None = None         # the period its clock must carry: the DCO's (set by the build)
    constraint_problems: list[str] | None = None   # its SDC and flow against the spec (set by the build)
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
    drc: object | None = None            # kitdrc.DrcResult
    lvs_pass: bool | None = None
    lvs_outcome: str = ""
    notes: list[str] = field(default_factory=list)  # a kit DRC / LVS run that took a retry (not in the report)

    def masters(self) -> set[str]:
        return set(self.components.values())

    def period_problem(self) -> str | None:
        """Why the block's slack is not its slack at the DCO's period (gates.PERIOD): the period
        OpenSTA timed clock `CLOCK` with against `dco_period_ns`. None: it is."""
        got = self.clocks.get(CLOCK)
        if gates.PERIOD.passes(got, self.dco_period_ns):
            return None
        said = "no clock " + CLOCK if got is None else f"clock {CLOCK} at {got:g} ns"
        want = "no DCO period given" if self.dco_period_ns is None else f"{self.dco_period_ns:g} ns"
        return f"OpenSTA timed the block with {said}; the DCO's measured period at code 0, tt: {want}"

    def constraints_problem(self) -> str | None:
        """Why the block's constraints are not the spec's (gates.CONSTRAINTS on `constraint_problems`).
        None: they are."""
        found = self.constraint_problems
        if found is None:
            return "the block's constraints were not compared with the spec"
        if gates.CONSTRAINTS.passes(len(found)):
            return None
        return f"the block's constraints differ from the spec ({len(found)}): " + "; ".join(found[:3])

    def slack_problem(self) -> str | None:
        """Why the block's slack is not the slack its targets state (at the DCO's period, under the
        spec's constraints). None: it is."""
        return self.period_problem() or self.constraints_problem()
