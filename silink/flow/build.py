"""Build and verify cells: schematic -> devices -> layout -> DRC, LVS, extraction -> LEF -> benches.

Everything is produced in a build folder first; lib/ and reports/ are written only when every
requested cell got through, so a bad input leaves nothing half-written there.
"""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from silink import libraries
from silink.acceptance import product
from silink.cell import CML_LIBRARY, Cell, PIN_KINDS
from silink.characterize import bench, tall_function
from silink.crosscheck import compare
from silink.errors import SilinkError
from silink.kit import devices, netlist, tech
from silink.layout import array
from silink.layout.builder import CellBuilder
from silink.limits import gate, gates
from silink.signoff import extraction, kitdrc, kitlvs, ringqa
from silink.tall import row
from silink.views import abstract

WRAP_INV = "tall_inv_1"     # the inverter around a device-less tall cell in its LVS wrapper


@dataclass
class Physical:
    cell: Cell
    workdir: Path
    gds: Path
    cdl: Path
    builder: CellBuilder
    generators: dict[str, str]
    drc: kitdrc.DrcResult | None = None
    lvs_pass: bool = False
    lvs_outcome: str = ""
    pex: Path | None = None
    lef: str = ""
    lvs_method: str = ""            # how the LVS verdict was made (cell_lvs)
    ring: list | None = None        # tall cells: guard-ring QA breaks (ringqa.ring_breaks)
    notes: list[str] = field(default_factory=list)   # a kit LVS run that took a retry (printed, not reported)
    seconds: dict[str, float] = field(default_factory=dict)

    @property
    def area_um2(self) -> float:
        return self.builder.bbox.w * self.builder.bbox.h

    def checks(self) -> list[gate.Check]:
        return physical_checks(self.drc, self.lvs_pass, self.lvs_outcome, self.ring)


def physical_checks(drc: kitdrc.DrcResult, lvs_pass: bool, lvs_outcome: str, ring: list | None) -> list[gate.Check]:
    """A cell's kit DRC (gates.DRC), kit LVS (gates.LVS) and, for a tall cell (`ring` not None),
    guard-ring QA (gates.RING)."""
    out = [drc_check("kit DRC", drc), gates.LVS.check("kit LVS", f"LVS {lvs_outcome}", lvs_pass)]
    if ring is not None:
        out.append(gates.RING.check("guard-ring QA", f"{len(ring)} guard-ring breaks: {'; '.join(map(str, ring[:3]))}",
                                    len(ring)))
    return out


def drc_check(label: str, drc: kitdrc.DrcResult) -> gate.Check:
    """A kit DRC result (a cell's, an abutment array's) against gates.DRC."""
    return gates.DRC.check(label, f"{drc.violations} DRC violations {drc.by_rule}", drc.violations)


def device_requests(cell: Cell) -> tuple[netlist.Subckt, dict[str, devices.DeviceRequest]]:
    """Parse the schematic, bind layout options, check every device against the kit limits."""
    sch = cell.sch
    if sch.name != cell.name:
        raise SilinkError(f"{cell.name}: schematic subcircuit is named {sch.name}")
    if set(sch.ports) != set(cell.pins):
        raise SilinkError(f"{cell.name}: schematic ports {sch.ports} differ from declared pins {list(cell.pins)}")
    bad = [k for k, v in cell.pins.items() if v not in PIN_KINDS]
    if bad:
        raise SilinkError(f"{cell.name}: pins {bad} have no kind among {tuple(PIN_KINDS)}")
    opts = cell.device_options()
    unknown = set(opts) - {d.name for d in sch.devices}
    if unknown:
        raise SilinkError(f"{cell.name}: layout options for devices not in the schematic: {sorted(unknown)}")
    reqs = {d.name: devices.DeviceRequest(d, opts.get(d.name, {})) for d in sch.devices}
    for r in reqs.values():
        devices.check(r)
    return sch, reqs


def layout(cell: Cell, workdir: Path) -> Physical:
    """Generate devices and draw the cell; writes <workdir>/<cell>.gds and .cdl."""
    sch, reqs = device_requests(cell)
    workdir = workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    devs = devices.generate(reqs, workdir / "devices")
    b = CellBuilder(cell.name)
    cell.draw(b, devs)
    if not hasattr(b, "bbox"):
        raise SilinkError(f"{cell.name}: the recipe drew no prBoundary")
    missing = set(cell.pins) - set(b.pins)
    if missing:
        raise SilinkError(f"{cell.name}: the recipe drew no pin for {sorted(missing)}")
    b.to_origin()       # the GDS origin is the prBoundary's lower left, where the LEF and DEF put it
    gds, cdl = workdir / f"{cell.name}.gds", workdir / f"{cell.name}.cdl"
    b.write(gds)
    cdl.write_text(sch.text)
    (workdir / f"{cell.name}.sp").write_text(netlist.to_ngspice(sch))
    return Physical(cell, workdir, gds, cdl, b, {k: r.generator for k, r in reqs.items()})


def is_tall(cell: Cell) -> bool:
    return cell.library == row.LIBRARY


def lef_class(cell: Cell, b: CellBuilder) -> str:
    """The cell's LEF class; a tall cell's CORE gets the LEF subclass that says what it is (a cell
    may name it as `lef_subclass`): WELLTAP for a device-less cell with tap rings, SPACER for one
    without (fills), TIEHIGH / TIELOW for a cell whose only output is the constant 1 / 0."""
    if not is_tall(cell) or cell.lef_class != "CORE":
        return cell.lef_class
    sub = getattr(cell, "lef_subclass", None)
    if sub is None and not cell.sch.devices:
        li = b.ly.find_layer(*tech.layer("Activ"))
        sub = "WELLTAP" if li is not None and not b.top.bbox_per_layer(li).empty() else "SPACER"
    if sub is None:
        f = getattr(cell, "function", None) or {}
        if len(f) == 1 and not [p for p, k in cell.pins.items() if k == "input"]:
            sub = {"1": "TIEHIGH", "0": "TIELOW"}.get(next(iter(f.values())).strip())
    return f"CORE {sub}" if sub else "CORE"


def cell_lvs(ph: Physical, cdl: Path, run_dir: Path, gds: Path | None = None) -> tuple[kitlvs.LvsResult, str]:
    """The LVS of a drawn cell as the build runs it, against the schematic `cdl` (the build's own,
    ph.cdl, or a test's damaged copy) and the layout `gds` (default ph.gds): the schematic's .SUBCKT
    ports in the cell's declared pin order (kitlvs.port_order_problem; the deck pairs ports by
    name; when they are not, the verdict fails without a kit run), then the kit LVS of the cell or,
    for a device-less tall cell, of its wrapper `inverter | cell | inverter` (array.lvs_wrapper; the
    kit LVS cannot compare an empty circuit), whose schematic holds the cell's by position.
    Returns the verdict and how it was made."""
    cell, gds = ph.cell, gds or ph.gds
    wrapped = is_tall(cell) and not cell.sch.devices
    kit_of = (f"a wrapper, {cell.name} abutted between two {WRAP_INV}, supply labels only on {cell.name}, against the "
              f"two inverters' schematic and {cell.name}'s" if wrapped else "the cell against its schematic")
    method = (("no devices: " if wrapped else "")
              + f"its schematic's .SUBCKT ports in the cell's pin order, then kit LVS (run_lvs.py) of {kit_of}")
    schematic = cdl.read_text()
    problem = kitlvs.port_order_problem(schematic, cell.name, list(cell.pins))
    if problem:
        return kitlvs.LvsResult(False, f"{problem}; the kit LVS was not run"), method
    if not wrapped:
        return kitlvs.lvs(gds, cdl, cell.name, run_dir / "lvs"), method
    inv = libraries.get(WRAP_INV)()
    iph = layout(inv, run_dir / "wrap" / "inv")
    wgds, wcdl, top = array.lvs_wrapper(gds, cell.name, iph.gds, inv.name, inv.sch.text, run_dir / "wrap",
                                        schematic, list(cell.pins))
    kit = kitlvs.lvs(wgds, wcdl, top, run_dir / "wrap" / "lvs")
    kit.outcome = f"wrapper {WRAP_INV} | {cell.name} | {WRAP_INV}: {kit.outcome}"
    return kit, method


def drawn(cell: Cell, workdir: Path) -> Physical:
    """The layout and its abstract view (LEF)."""
    t0 = time.monotonic()
    ph = layout(cell, workdir)
    ph.lef = abstract.lef(ph.builder, cell.pins, lef_class(cell, ph.builder), cell.lef_site)
    ph.seconds["layout"] = time.monotonic() - t0
    return ph


def checked(ph: Physical) -> Physical:
    """LVS (cell_lvs), extraction and (tall cells) guard-ring QA of a drawn cell; its kit DRC runs
    with the library's (library_drc)."""
    cell, workdir = ph.cell, ph.workdir
    t0 = time.monotonic()
    lvs, ph.lvs_method = cell_lvs(ph, ph.cdl, workdir)
    ph.lvs_pass, ph.lvs_outcome = lvs.passed, lvs.outcome
    ph.notes += [lvs.retried] if lvs.retried else []
    t1 = time.monotonic()
    ph.pex = extraction.extract(ph.gds, cell.name, workdir / "pex", canonical=is_tall(cell))
    t2 = time.monotonic()
    if is_tall(cell):
        ph.ring = ringqa.ring_breaks(ph.gds, cell.name, cell.rings)
    ph.seconds.update({"lvs": t1 - t0, "pex": t2 - t1, "ring": time.monotonic() - t2})
    return ph


CML_ARRAY, TALL_ARRAY = "abut_array", "tall_abut_array"
# each abutment array: the subject its checks are reported under, the library it must hold whole
ARRAYS = {CML_ARRAY: ("abutment array", CML_LIBRARY), TALL_ARRAY: ("tall abutment array", row.LIBRARY)}
BLOCK = "block"             # the subject of the TDC block's checks


def abutment_arrays(phys: dict[str, Physical], build_dir: Path) -> tuple[dict[str, tuple[Path, str]], int]:
    """The abutment arrays of the cells drawn: the CML cells as drawn and mirrored (array.abutment);
    the tall cells as OpenROAD places them (array.tall_abutment), starting on a cell that carries
    its rings. Returns name -> (GDS, top cell) and the tall array's cells per row."""
    out, per_row = {}, 0
    cml = {n: ph.gds for n, ph in phys.items() if not is_tall(ph.cell)}
    if len(cml) > 1:
        out[CML_ARRAY] = (array.abutment(cml, build_dir / f"{CML_ARRAY}.gds", CML_ARRAY), CML_ARRAY)
    names = [n for n in libraries.names(row.LIBRARY) if n in phys]
    if len(names) > 1:
        taps = {n for n in names if "SPACER" not in phys[n].lef.splitlines()[1]}     # all but the fills
        order = sorted(names, key=lambda n: (n not in taps, names.index(n)))
        gds, seq = array.tall_abutment({n: phys[n].gds for n in names}, order, build_dir / f"{TALL_ARRAY}.gds",
                                       row.HEIGHT, TALL_ARRAY, tap_cells=taps)
        out[TALL_ARRAY], per_row = (gds, TALL_ARRAY), len(seq)
    return out, per_row


def library_drc(phys: dict[str, Physical], build_dir: Path) -> tuple[dict[str, kitdrc.DrcResult], int]:
    """One kit DRC run (kitdrc.drc_batch) over every cell drawn and the abutment arrays: sets each
    cell's `drc`; returns the arrays' results and the tall array's cells per row."""
    arrays, per_row = abutment_arrays(phys, build_dir)
    res = kitdrc.drc_batch({**{n: (ph.gds, n) for n, ph in phys.items()}, **arrays}, build_dir / "drc_batch")
    for n, ph in phys.items():
        ph.drc = res[n]
    return {n: res[n] for n in arrays}, per_row


@dataclass
class Result:
    phys: dict[str, Physical]
    measured: dict[str, bench.Measured]
    references: dict[str, bench.Measured] = field(default_factory=dict)   # kit cells, measured only
    reference_areas: dict[str, float] = field(default_factory=dict)       # their prBoundary areas (um2)
    more_checks: dict[str, list[gate.Check]] = field(default_factory=dict)   # subject -> checks beside the
    #                                                    cells' own: LEF pins, independence, the abutment arrays
    seconds: dict[str, float] = field(default_factory=dict)   # wall time of the library-wide stages
    abutment: kitdrc.DrcResult | None = None           # kit DRC of every cell abutted to its neighbours
    tall_abutment: kitdrc.DrcResult | None = None      # kit DRC of the tall cells' abutment array
    tall_abutment_cells: int = 0                       # cells per row of that array
    block: object | None = None                        # tdc.BlockResult of the TDC block, when run
    block_ran: bool = False                            # the block stage ran in this build (passed or not)
    block_checks: list = field(default_factory=list)   # its checks (block.block_checks)
    notes: list[str] = field(default_factory=list)     # stages not run in a partial build, tool runs that
    #                                                    took a retry (not failures; not in the reports)

    def timing_md(self) -> str:
        """Per stage: seconds summed over the cells (they run in parallel) and the slowest cell."""
        stages = ["layout", "lvs", "pex", "ring", "measure"]
        lines = ["| stage | sum over cells (s) | slowest cell |", "|---|---|---|"]
        for st in stages:
            per = {n: ph.seconds.get(st, 0.0) for n, ph in self.phys.items()}
            if not any(per.values()):
                continue
            slow = max(per, key=per.get)
            lines.append(f"| {st} | {sum(per.values()):.0f} | {slow} ({per[slow]:.0f} s) |")
        lines += [f"| {k} (wall) | {v:.0f} | |" for k, v in self.seconds.items()]
        return "\n".join(lines) + "\n"

    def add(self, subject: str, *checks: gate.Check) -> None:
        self.more_checks.setdefault(subject, []).extend(checks)

    def checks(self) -> dict[str, list[gate.Check]]:
        """Every check of this build by subject: each cell (physical, measured, LEF pins,
        independence), each kit reference, each abutment array, the block."""
        out: dict[str, list[gate.Check]] = {}
        for name, ph in self.phys.items():
            out.setdefault(name, []).extend(ph.checks())
        for name, m in {**self.measured, **self.references}.items():
            out.setdefault(name, []).extend(m.checks)
        for subject, cs in self.more_checks.items():
            out.setdefault(subject, []).extend(cs)
        if self.block_checks:
            out.setdefault(BLOCK, []).extend(self.block_checks)
        return out

    def failures(self) -> list[str]:
        return [product.check_text(s, c) for s, cs in self.checks().items() for c in cs if not c.passed]

    def judged(self) -> set[str]:
        """The subjects all of whose checks ran in this build: the cells built, the kit references
        measured, an abutment array holding every cell of its library, the block when it ran."""
        out = set(self.phys) | set(self.references)
        for label, lib in ARRAYS.values():
            if label in self.more_checks and set(libraries.names(lib)) <= set(self.phys):
                out.add(label)
        if self.block_checks:
            out.add(BLOCK)
        if compare.SUBJECT in self.more_checks:      # the independent bench ran (a full build)
            out.add(compare.SUBJECT)
        return out


def measure_cell(c: Cell, ctx: bench.Context, area_um2: float) -> bench.Measured:
    """A tall cell measured by the library's bench (characterize.tall_function), a CML cell by its own.
    A cell that cannot be measured (a SilinkError, a run that timed out) fails its measurement, not
    the whole build: its `measure` check fails and its rows leave every figure empty
    (tall_function.failed, bench.failed; bench.attempt). A tool run that did not complete stops the
    build, as everywhere."""
    if is_tall(c):
        return bench.attempt(lambda: tall_function.measure(ctx, c, area_um2), tall_function.failed)
    return bench.attempt(lambda: c.measure(ctx), lambda e: bench.failed(e, ctx.corners))


def resolve(names: list[str] | None) -> list[Cell]:
    """Cell names -> cell objects with their default parameters; all dependencies of benches added."""
    names = list(names or libraries.names())
    cells = [libraries.get(n)() for n in names]
    have = {c.name for c in cells}
    for c in list(cells):
        for dep in c.bench_uses:
            if dep not in have:
                cells.append(libraries.get(dep)())
                have.add(dep)
    return cells


def run(cells: list[Cell], build_dir: Path, corners=("tt", "ss", "ff"), jobs: int = 4) -> Result:
    """Every cell drawn in parallel; then one kit DRC of them all and their abutment arrays, beside
    the cells' LVS, extraction and benches, all in parallel."""
    build_dir = build_dir.resolve()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        t0 = time.monotonic()
        phys = dict(zip([c.name for c in cells], pool.map(lambda c: drawn(c, build_dir / c.name), cells)))

        def drc_all():
            t = time.monotonic()
            got = library_drc(phys, build_dir)
            return got, time.monotonic() - t
        drc_job = pool.submit(drc_all)
        list(pool.map(checked, phys.values()))
        pex = {n: ph.pex for n, ph in phys.items()}
        sch = {n: ph.workdir / f"{n}.sp" for n, ph in phys.items()}

        def measure(c: Cell) -> bench.Measured:
            t0 = time.monotonic()
            ctx = bench.Context(pex, build_dir / c.name / "sim", tuple(corners), sch)
            m = measure_cell(c, ctx, phys[c.name].area_um2)
            phys[c.name].seconds["measure"] = time.monotonic() - t0
            return m
        # the largest benches first: the longest job then starts at once rather than last
        order = sorted(cells, key=lambda c: -len(c.sch.devices))
        measured = dict(zip([c.name for c in order], pool.map(measure, order)))
        (arrays, per_row), drc_s = drc_job.result()
    res = Result(phys, {c.name: measured[c.name] for c in cells},
                 abutment=arrays.get(CML_ARRAY), tall_abutment=arrays.get(TALL_ARRAY), tall_abutment_cells=per_row)
    res.seconds = {"cells, physical and measured": time.monotonic() - t0,
                   "kit DRC of every cell and the abutment arrays, one run": drc_s}
    # kit DRC / LVS runs that completed only on their retry: said by the build, kept out of the reports
    res.notes += [n for ph in phys.values() for n in ph.notes]
    res.notes += sorted({r.retried for r in [*(ph.drc for ph in phys.values()), *arrays.values()] if r.retried})
    for name, (label, _) in ARRAYS.items():
        if name in arrays:
            res.add(label, drc_check("kit DRC", arrays[name]))
    return res
