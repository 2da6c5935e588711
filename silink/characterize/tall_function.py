"""Measurement of the tall CMOS cells (library `silink_tall`) on their extracted netlists.

Per cell, at the two corners of the library (`CORNERS`: tt = mos_tt/res_typ at 1.2 V, 25 C and
ss = mos_ss/res_wcs at 1.08 V, 125 C; the PVT of the typical and the slow Liberty):

- function: ngspice on the Magic-extracted netlist, full-swing CMOS PWL sources (EDGE_PS from
  rail to rail) on the inputs, every output loaded by LOAD_PF; the same events drive the cell's
  Verilog model `silink/tall/cells/<name>.v` in Icarus Verilog, and every output is compared just
  before each input event (and at the end): it must sit within gates.TALL_LEVEL (a fraction of
  VDD) of the model's rail (x samples of the model are skipped), and every output must be compared
  at least once (gates.SAMPLES, per output). Run at two unit intervals (PERIODS_NS): the long one
  shows that the cell holds its state. A model with a parameter INIT (a cell without reset, e.g.
  the divider) is given the state the circuit powered up in, read from its first output before
  the first input event; it must be a rail, and every later sample is compared.
  Stimulus: a cell's `function_stimulus(period)` (a `stimuli.Stimulus`) when it has one; else a
  flip-flop (`cell.ff`) gets a clock on `clocked_on` and PRBS data changing half a period after
  each rising edge, a combinational cell a PRBS per input (inputs changing one at a time).
- constant cells (ties: outputs but no inputs): DC operating point, each output against the
  model's constant (within gates.TALL_LEVEL of VDD).
- device-less cells (tap, fills): nothing to simulate. Recorded check: the extracted netlist
  (read strictly, `extracted_devices`: its `.ends` required, an unknown line an error) holds no
  device but Magic's parasitic capacitors, and VDD and VSS are separate nets in it. (Their LVS is run on a wrapper, see
  `array.lvs_wrapper`.)
- Liberty: `nldm.characterize` at "typical" and "slow" with the cell's CharSpec
  (`char_spec`), then one arc re-simulated off the table grid (RESIM_POINT) against the written
  table: within liberty's 10 %. Ties are not characterized by liberty (it needs an input): their
  leakage is measured with liberty's own leakage bench and they get no timing.
- `cell.extra_measure(ctx)` when the cell has it: its Measured's `dc` rows (cell quantities
  such as a DCO's frequency per code or a TDC stage's LSB) and checks are added (an error in it:
  a failed `extra_measure` check).

A bench that stops with an error (a SilinkError, a time-out) fails the whole measurement:
flow.build.measure_cell records `failed(error)`, a failed `measure` check and rows that state
their corner's conditions (`conditions`) and leave every figure empty.

The CharSpec of a cell: `cell.char_spec()` when the cell defines it; otherwise derived from
`cell.pins` (signal inputs and outputs; VDD/VSS supplies), `cell.function` (output -> Liberty
function) and `cell.ff` (None or {"clocked_on", "next_state"}): a combinational output gets one
arc per input its function reads, its sense found by evaluating the function; an output reading
IQ/IQN gets a rising_edge arc from the clock; every input of next_state gets setup/hold.
"""
from __future__ import annotations

import itertools
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from silink.characterize import bench, boolean, nldm, nldm_decks, nldm_method, sim, stimuli
from silink.characterize.bench import Context, Measured
from silink.cell import has_init
from silink.characterize.stimuli import PS
from silink.errors import SilinkError
from silink.kit import corners as kit_corners, tech
from silink.limits import gate, gates
from silink.limits.gate import Check
from silink.tall import row
from silink.views import liberty

LIB_CORNER = {"tt": "typical", "ss": "slow"}        # bench corner -> the Liberty corner it measures
CORNERS = {c: kit_corners.CORNERS[lc] for c, lc in LIB_CORNER.items()}
EDGE_PS = 50.0                 # input edge, rail to rail
LOAD_PF = nldm_method.LOAD_MID_PF  # every output's load in the function benches
PERIODS_NS = (3.0, 12.0)       # unit intervals of the function runs (half of the first exceeds clock-to-Q at ss)
CYCLES = 12                    # periods per run
RESIM_POINT = (0.05, 0.02)     # (ns, pF): off the table grid, interpolation is part of the check
CHAR_JOBS = 4                  # parallel decks per corner of one cell's characterization
# characterizations running at once across the build: CHAR_JOBS decks each, about one per core.
# (Unbounded, every cell and corner at once, the decks ran 50-80 times slower than alone and met
# sim.run's timeout.)
_CHAR_SLOTS = threading.BoundedSemaphore(max(1, tech.cores() // CHAR_JOBS))
SUPPLIES = ("VDD", "VSS")


@dataclass
class TallContext(Context):
    """A bench Context plus what `extra_measure` may use: the cell's CharSpec and its Liberty
    results per corner ("tt"/"ss" -> nldm.characterize result)."""
    spec: nldm_method.CharSpec | None = None
    liberty: dict = field(default_factory=dict)

    @staticmethod
    def pvt(corner: str) -> kit_corners.Corner:
        return CORNERS[corner]

    @staticmethod
    def header(corner: str) -> str:
        c = CORNERS[corner]
        return sim.header(c.models, c.temp)


@dataclass
class TallMeasured(Measured):
    spec: nldm_method.CharSpec | None = None
    liberty: dict = field(default_factory=dict)      # "tt"/"ss" -> characterize result
    function: dict = field(default_factory=dict)     # "tt"/"ss" -> "pass" | "FAIL" | "n/a"


# --------------------------------------------------------------------------- CharSpec
def signal_pins(cell, kind: str) -> list[str]:
    return [p for p, k in cell.pins.items() if k == kind and p not in row.RESERVED]


def has_devices(cell) -> bool:
    return bool(cell.sch.devices)


def _sense(f: str, pin: str, inputs: list[str]) -> str | None:
    others = [p for p in inputs if p != pin]
    senses = set()
    for bits in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, bits))
        lo, hi = boolean.evaluate(f, {**env, pin: 0}), boolean.evaluate(f, {**env, pin: 1})
        if lo != hi:
            senses.add("positive_unate" if hi else "negative_unate")
    if not senses:
        return None
    return senses.pop() if len(senses) == 1 else "non_unate"


def char_spec(cell, area: float = 0.0) -> nldm_method.CharSpec:
    """The cell's own `char_spec()` if it has one, else derived from pins, function and ff."""
    own = getattr(cell, "char_spec", None)
    if callable(own):
        spec = own()
        if area and not spec.area:
            spec = nldm_method.CharSpec(**{**spec.__dict__, "area": area})
        return spec
    function = getattr(cell, "function", None)
    if not function:
        raise SilinkError(f"{cell.name}: no `function` (output -> Liberty function) and no char_spec()")
    ins, outs = signal_pins(cell, "input"), signal_pins(cell, "output")
    if set(function) != set(outs):
        raise SilinkError(f"{cell.name}: function names {sorted(function)}, the outputs are {outs}")
    others = [p for p, k in cell.pins.items() if p not in ins + outs and p not in SUPPLIES]
    if others:
        raise SilinkError(f"{cell.name}: pins {others} need voltages: give the cell a char_spec() with `bias`")
    ff = getattr(cell, "ff", None)
    arcs, constraints = [], []
    for o in outs:
        f = function[o]
        used = boolean.function_vars(f)
        if used & {"IQ", "IQN"}:
            if not ff:
                raise SilinkError(f"{cell.name}: {o} = {f} reads the state but the cell has no ff")
            arcs.append(nldm_method.Timing(ff["clocked_on"], o, "non_unate", "rising_edge"))
            continue
        for p in ins:
            if p in used:
                s = _sense(f, p, [q for q in ins if q in used])
                if s:
                    arcs.append(nldm_method.Timing(p, o, s))
    if ff:
        constraints = [(p, ff["clocked_on"]) for p in ins
                       if p in boolean.function_vars(ff["next_state"]) and p != ff["clocked_on"]]
    return nldm_method.CharSpec(cell.name, ins, outs, dict(function), arcs, ff=dict(ff) if ff else None,
                                constraints=tuple(constraints), area=area)


# --------------------------------------------------------------------------- Verilog side
def verilog_expect(cell, ins: list[str], outs: list[str], stim: stimuli.Stimulus | None, samples: list[float],
                   workdir: Path, init: int | None = None, model: Path | None = None) -> dict[str, list[str]]:
    """The model's outputs 1 ps before each sample (Icarus), the inputs driven by `stim`'s events;
    `model`: the Verilog file (default: the cell's own, `cell.verilog_path()`)."""
    return stimuli.model_samples(model or cell.verilog_path(), cell.name, ins, outs, stim.events if stim else {},
                                 samples, workdir, f" #(.INIT(1'b{init}))" if init is not None else "")


# --------------------------------------------------------------------------- function benches
def default_stimulus(cell, spec: nldm_method.CharSpec, period: float, n: int = CYCLES) -> stimuli.Stimulus:
    own = getattr(cell, "function_stimulus", None)
    if callable(own):
        return own(period)
    if spec.ff:
        clk = spec.ff["clocked_on"]
        ev = {clk: stimuli.clock(period, n)}
        for i, p in enumerate(q for q in spec.inputs if q != clk):
            ev[p] = stimuli.bits(period, 0.5, stimuli.prbs7(n + 1, seed=0x5A + 17 * i))
        return stimuli.Stimulus(ev, stop=(n + 0.95) * period, period=period, skip=period)
    return stimuli.alternating(period, list(spec.inputs), n)


def _supplies(spec: nldm_method.CharSpec, vdd: float) -> dict[str, float]:
    v = {p: (0.0 if p.upper().startswith(("VSS", "GND")) else vdd) for p in spec.power_pins}
    v.update(spec.bias)
    return v


def _deck(cell, spec, netlist: Path, corner: str, stim: stimuli.Stimulus | None, analysis: str) -> tuple[str, list]:
    c = CORNERS[corner]
    conns, lines = {}, []
    for p, volts in _supplies(spec, c.vdd).items():
        if volts == 0.0:
            conns[p] = "0"
        else:
            conns[p] = f"s_{p.lower()}"
            lines.append(f"V{p.lower()} s_{p.lower()} 0 {volts:g}")
    signals = []
    for p in spec.inputs:
        conns[p] = f"i_{p.lower()}"
        lines.append(f"Vi_{p.lower()} i_{p.lower()} 0 {stimuli.pwl(stim.events[p], c.vdd, 0.0, EDGE_PS * PS, False)}")
    for o in spec.outputs:
        conns[o] = f"o_{o.lower()}"
        lines.append(f"Cl_{o.lower()} o_{o.lower()} 0 {LOAD_PF:g}p")
        signals.append(f"v(o_{o.lower()})")
    lines.append(sim.instance("dut", netlist, cell.name, conns))
    lines.append(analysis)
    return TallContext.header(corner) + f".include {netlist}\n" + "\n".join(lines) + "\n", signals


def level_ok(v: float, bit: int, vdd: float) -> bool:
    """An output sample `v` is at the rail of `bit` (gates.TALL_LEVEL: within a fraction of VDD)."""
    return gates.TALL_LEVEL.passes(abs(v - bit * vdd), vdd)


def function_run(ctx: Context, cell, spec, corner: str, period: float, tag: str,
                 netlist: Path | None = None, model: Path | None = None) -> tuple[dict[str, int], list[str]]:
    """One transient of `netlist` (default: the cell's extracted netlist) against `model` (default:
    the cell's Verilog model): (samples compared per output, mismatches)."""
    netlist = netlist or ctx.netlist(cell.name)
    model = model or cell.verilog_path()
    vdd = CORNERS[corner].vdd
    stim = default_stimulus(cell, spec, period)
    text, signals = _deck(cell, spec, netlist, corner, stim, f".tran {period / 200:.4g} {stim.stop:.6g}")
    wd = ctx.workdir / corner
    o = sim.run(text, wd, tag, signals)
    t = o["time"]
    samples = stimuli.sample_times(stim)
    init = None
    if has_init(model):
        t0 = min(te for ev in stim.events.values() for te, _ in ev if te > 0)
        v0 = float(np.interp(0.9 * t0, t, o[f"v(o_{spec.outputs[0].lower()})"]))
        if level_ok(v0, 1, vdd):
            init = 1
        elif level_ok(v0, 0, vdd):
            init = 0
        else:
            return dict.fromkeys(spec.outputs, 0), [f"{spec.outputs[0]} powers up at {v0 * 1000:.0f} mV, not at a rail"]
    exp = verilog_expect(cell, list(spec.inputs), list(spec.outputs), stim, list(samples), wd / f"{tag}_v", init, model)
    errs, n = [], dict.fromkeys(spec.outputs, 0)
    for out in spec.outputs:
        v = np.interp(samples, t, o[f"v(o_{out.lower()})"])
        for ts, e, x in zip(samples, exp[out], v):
            if e not in "01":
                continue
            n[out] += 1
            if not level_ok(x, int(e), vdd):
                errs.append(f"{out} at {ts / PS:.0f} ps: model {e}, circuit {x * 1000:.0f} mV")
    return n, errs


def function_verdict(cell, corner: str, samples: dict[str, int], errs: list[str], model: str = "") -> Check:
    """No sample wrong (gates.MISMATCHES, each by gates.TALL_LEVEL) and every output compared at least
    once (gates.SAMPLES, the least over the outputs). `samples`: output -> samples compared; `model`:
    the Verilog file's name (default `<cell>.v`)."""
    c = CORNERS[corner]
    where = (f"at {', '.join(f'{p:g}' for p in PERIODS_NS)} ns unit intervals, {c.vdd:g} V {c.temp:g} C, "
             f"within {gates.TALL_LEVEL.high:.0%} of VDD")
    return gate.check_all(f"function {corner}", stimuli.compared_text(samples, model or cell.name + ".v", where, errs),
                          (gates.MISMATCHES, (len(errs),)), (gates.SAMPLES, (min(samples.values(), default=0),)),
                          also=(gates.TALL_LEVEL,))


def function_check(ctx: Context, cell, spec, corner: str, netlist: Path | None = None,
                   model: Path | None = None) -> Check:
    """The function at `corner`: the runs at every unit interval (PERIODS_NS) of `netlist` (default:
    the extracted one) against `model` (default: the cell's own), judged by function_verdict."""
    model = model or cell.verilog_path()
    total, errs = dict.fromkeys(spec.outputs, 0), []
    for per in PERIODS_NS:
        n, e = function_run(ctx, cell, spec, corner, per * 1e-9, f"func_{per:g}ns", netlist, model)
        total = {o: total[o] + n[o] for o in total}
        errs += e
    return function_verdict(cell, corner, total, errs, model.name)


def constant_verdict(corner: str, outputs: dict[str, tuple[float, str]]) -> Check:
    """A tie's outputs, name -> (volts, the model's value): each at the model's rail (gates.TALL_LEVEL);
    an output the model leaves undefined is a mismatch (gates.MISMATCHES)."""
    c = CORNERS[corner]
    bad = [o for o, (v, e) in outputs.items() if e not in "01" or not level_ok(v, int(e), c.vdd)]
    got = [f"{o} = {v * 1000:.1f} mV (model {e})" for o, (v, e) in outputs.items()]
    return gate.check_all(f"function {corner}", f"DC operating point at {c.vdd:g} V {c.temp:g} C: {', '.join(got)}; "
                          f"within {gates.TALL_LEVEL.high:.0%} of VDD", (gates.MISMATCHES, (len(bad),)),
                          also=(gates.TALL_LEVEL,))


def constant_check(ctx: Context, cell, spec, corner: str) -> Check:
    """A tie: DC operating point, each output against the model's constant."""
    text, signals = _deck(cell, spec, ctx.netlist(cell.name), corner, None, ".op")
    o = sim.run(text, ctx.workdir / corner, "const_op", signals)
    exp = verilog_expect(cell, [], list(spec.outputs), None, [2e-12], ctx.workdir / corner / "const_v")
    return constant_verdict(corner, {out: (float(o[f"v(o_{out.lower()})"][0]), exp[out][0]) for out in spec.outputs})


def deviceless_verdict(devices: int, ports: list[str]) -> Check:
    """No device in the extraction (gates.DEVICELESS) and VDD and VSS both ports of it, i.e. apart
    (gates.SUPPLIES_APART)."""
    missing = len({"VDD", "VSS"} - set(ports))
    return gate.check_all("no devices, supplies apart", f"extracted netlist: {devices} devices, ports "
                          f"{' '.join(ports)} (a VDD-VSS short would merge the two); no logic to compare, no Liberty",
                          (gates.DEVICELESS, (devices,)), (gates.SUPPLIES_APART, (missing,)))


_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[a-zA-Z]*")      # a SPICE value: 0.41698f, 0, 1e-15


def extracted_devices(net: Path, name: str) -> tuple[list[str], list[str]]:
    """The ports and the device lines of `.subckt name` in a Magic-extracted netlist, read strictly:
    the subcircuit and its `.ends` are required; blank lines, `*` comments and ` $` tail comments
    are skipped and `+` lines joined. A parasitic capacitor (`C<n> a b <value>`, what Magic writes for
    every cell) is no device; every other element line (any letter: X, M, R, C with a model, L, ...)
    is one. Any other line (a dot line but `.ends`, an element with fewer than two nodes, a line not
    starting with a letter) is a SilinkError naming it."""
    lines: list[tuple[int, str]] = []           # (line number, logical line)
    for k, raw in enumerate(net.read_text().splitlines(), 1):
        line = re.split(r"\s\$", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SilinkError(f"{net}:{k}: continuation line with nothing to continue: {raw!r}")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:]}")
        else:
            lines.append((k, line))
    starts = [i for i, (_, l) in enumerate(lines)
              if l.split()[0].lower() == ".subckt" and len(l.split()) > 1 and l.split()[1].lower() == name.lower()]
    if len(starts) != 1:
        raise SilinkError(f"{net}: {len(starts)} '.subckt {name}' lines (one required)")
    ports = lines[starts[0]][1].split()[2:]
    devices = []
    for k, line in lines[starts[0] + 1:]:
        tok = line.split()
        if tok[0].lower() == ".ends":
            if len(tok) > 1 and tok[1].lower() != name.lower():
                raise SilinkError(f"{net}:{k}: '.subckt {name}' closed by {line!r}")
            return ports, devices
        if not tok[0][0].isalpha() or len(tok) < 3:
            raise SilinkError(f"{net}:{k}: not an element line of '.subckt {name}': {line!r}")
        if not (tok[0][0] in "Cc" and len(tok) == 4 and _NUMBER.fullmatch(tok[3])):
            devices.append(line)
    raise SilinkError(f"{net}: '.subckt {name}' has no .ends (the netlist is cut short)")


def deviceless_check(ctx: Context, cell) -> Check:
    """Nothing to simulate: the extraction holds no device (extracted_devices), and VDD and VSS are
    separate nets."""
    ports, devices = extracted_devices(ctx.netlist(cell.name), cell.name)
    return deviceless_verdict(len(devices), ports)


# --------------------------------------------------------------------------- Liberty
def characterize(cell, spec: nldm_method.CharSpec, netlist: Path, corner: str, workdir: Path) -> dict:
    lc = LIB_CORNER[corner]
    if spec.inputs:
        with _CHAR_SLOTS:
            return nldm.characterize(spec, netlist, cell.name, lc, workdir, CHAR_JOBS)
    # a tie: no input to drive, so no tables; leakage from liberty's own leakage bench
    c = kit_corners.corner_of(lc)
    wd = Path(workdir) / f"{cell.name}_{c.key}"
    net = nldm_decks.prepare_netlist(netlist, cell.name, wd)
    leak = nldm._leakage(spec, net, cell.name, c, wd, "leak")
    return {"corner": c.key, "vdd": c.vdd, "temp": c.temp, "arcs": [], "caps": {}, "leakage": [],
            "leakage_avg": float(np.mean([x for _, x in leak])), "constraints": {}}


def mid(arc_res: dict, table: str) -> float:
    """A table's value at the middle transition and load (the grid's centre)."""
    return arc_res[table][1][1]


def resim_verdict(corner: str, arc: str, values: dict[str, tuple[float, float]]) -> Check:
    """Each table's (written, fresh) value at RESIM_POINT within gates.LIBERTY_RESIM of the fresh one."""
    g = gates.LIBERTY_RESIM
    return gate.check_all(f"liberty resim {corner}", f"{arc} at {RESIM_POINT[0]:g} ns, {RESIM_POINT[1]:g} pF: "
                          + "; ".join(f"{t} {lib * 1000:.1f} ps (table) vs {got * 1000:.1f} ps (fresh)"
                                      for t, (lib, got) in values.items()) + f" ({g.tol * 100:g} %)",
                          *[(g, (lib, got)) for lib, got in values.values()])


def resim_check(cell, spec, res: dict, netlist: Path, corner: str, workdir: Path) -> Check:
    """The first arc's cell_rise and cell_fall, read from this cell's written Liberty at RESIM_POINT,
    against a fresh simulation of the extracted netlist (nldm.check_arc): resim_verdict."""
    lc = LIB_CORNER[corner]
    c = kit_corners.corner_of(lc)
    text = liberty.liberty_text(kit_corners.library_name(lc), c.opcond, lc, [(spec, res)])
    arc = spec.arcs[0]
    values = {}
    for table in ("cell_rise", "cell_fall"):
        _, lib, got = nldm.check_arc(text, spec, netlist, cell.name, lc, workdir, arc, table, *RESIM_POINT)
        values[table] = (lib, got)
    return resim_verdict(corner, f"{arc.related}->{arc.pin}", values)


# --------------------------------------------------------------------------- the measurement
def conditions(corner: str) -> dict:
    """The start of a reports/tall.csv row: the corner and its supply and temperature (every row
    states them, a measurement that failed too: they are the conditions it was tried at)."""
    c = CORNERS[corner]
    return {"corner": corner, "vdd_v": c.vdd, "temp_c": c.temp}


def failed(error: Exception) -> TallMeasured:
    """A cell whose measurement could not be made (a bench's SilinkError, a run that timed out): a
    failed `measure` check naming the error (gates.RAN: the build's output and reports/unmet.csv),
    function FAIL and a row per corner with its conditions and every figure left empty (no Liberty
    cell: nothing was characterized)."""
    return TallMeasured(rows=[{**conditions(c), "function": "FAIL"} for c in CORNERS],
                        checks=bench.failed(error, ()).checks, function={c: "FAIL" for c in CORNERS})


def measure(ctx: Context, cell, area: float = 0.0) -> TallMeasured:
    """The cell at both corners (module docstring). A SilinkError or time-out of its benches is left to
    the caller (flow.build.measure_cell: `failed`); only `extra_measure`'s is a failed check here."""
    corners = tuple(CORNERS)
    m = TallMeasured()
    if not has_devices(cell):
        m.checks.append(deviceless_check(ctx, cell))
        for corner in corners:
            m.function[corner] = "n/a"
            m.rows.append({**conditions(corner), "function": "n/a"})
        return m
    spec = char_spec(cell, area)
    cell.verilog_path()
    m.spec = spec
    netlist = ctx.netlist(cell.name)

    def one(corner: str) -> tuple[Check, dict, Check | None]:
        wd = ctx.workdir / "char"
        fc = (function_check(ctx, cell, spec, corner) if spec.inputs else constant_check(ctx, cell, spec, corner))
        res = characterize(cell, spec, netlist, corner, wd)
        rc = resim_check(cell, spec, res, netlist, corner, ctx.workdir / "resim") if spec.arcs else None
        return fc, res, rc
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        parts = dict(zip(corners, pool.map(one, corners)))
    for corner in corners:
        fc, res, rc = parts[corner]
        m.checks.append(fc)
        if rc:
            m.checks.append(rc)
        m.function[corner] = "pass" if fc.passed else "FAIL"
        m.liberty[corner] = res
        r = {**conditions(corner), "leakage_nw": res["leakage_avg"], "function": m.function[corner]}
        if res["arcs"]:
            a = res["arcs"][0]
            r["delay_arc"] = f"{a['arc'].related}->{a['arc'].pin}"
            r["delay_ps"] = max(mid(a, "cell_rise"), mid(a, "cell_fall")) * 1000      # the worse of the two
            r["energy_fj"] = (mid(a, "rise_power") + mid(a, "fall_power")) / 2 * 1000
        m.rows.append(r)
    extra = getattr(cell, "extra_measure", None)
    if callable(extra):
        tctx = TallContext(ctx.pex, ctx.workdir / "extra", corners, ctx.schematics, spec, dict(m.liberty))
        x = bench.attempt(lambda: extra(tctx), lambda e: bench.failed(e, (), "extra_measure"))
        m.dc += x.dc
        m.checks += x.checks
    return m
