"""Place and route of the TDC block on the tall library `silink_tall`, with plain OpenROAD Tcl.

    res = tdc_flow.run(build_dir, lef_files, lib_files, cell_gds, cell_cdl)    # -> tdc.BlockResult
    res = tdc_flow.run(build_dir, *stub.stub_library(tmp))                    # before the real cells exist
    merged.verify_block(res)                                                  # kit DRC + LVS of res.gds

Steps (each writes into `build_dir`), one module each:

1. blocks.tdc: `tdc_design()` describes the block (instances, pin *roles* -> nets);
   `lef_read.resolve_pins()` reads the real pin names from the library LEF (`lef_read.PIN_ROLES` is
   the one table of accepted names), and `verilog()` writes the structural netlist. `sdc()` writes
   the constraints, `floorplan()` sizes the core.
2. blocks.openroad: `flow_tcl()` writes `flow.tcl`, run by `openroad -exit`: kit tech LEF + library
   LEF + Liberty, floorplan on the tall site, tracks, explicit tap columns, power grid, pin
   placement, global and detailed placement, fillers, global and detailed routing on
   Metal2..Metal5, DEF / Verilog / ODB, timing report (OpenSTA inside OpenROAD, wire parasitics
   estimated from the global route).
3. blocks.merged: `merge_gds()`: KLayout reads the kit tech LEF, the library LEF and the routed DEF
   with the kit's layer map, and takes every cell from its generated GDS (never the LEF abstract).
4. blocks.merged: `verify_block()`: kit DRC (zero violations) and kit LVS of the merged GDS against
   `block_cdl()`, the routed Verilog netlist expanded with the cells' CDL subcircuits.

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

import re
import shutil
import time
from pathlib import Path

from silink.blocks.lef_read import PIN_ROLES, read_lef, resolve_pins
from silink.blocks.merged import block_cdl, connectivity, merge_gds
from silink.blocks.openroad import (def_components, flow_tcl, missing_components, route_violations, run_openroad,
                                    sta_clocks, tech_lef, worst_slack)
from silink.blocks.stub import stub_library
from silink.blocks.tdc import (BlockResult, CELLS, DCO_PERIOD_NS, Design, TOP, floorplan, sdc, tdc_design,
                               verilog)
from silink.errors import SilinkError
from silink.kit import tech
from silink.tall import row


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
                            threads=threads or tech.cores(), dco_name=dco))
    res = BlockResult(build_dir, design, pins, fp, v, s, tcl, build_dir / "openroad.log")
    res.seconds["prepare"] = time.monotonic() - t0
    res.def_file = build_dir / f"{TOP}.def"
    res.routed_verilog = build_dir / f"{TOP}_routed.v"
    res.timing = build_dir / "timing.rpt"
    # the flow's files read below: the run is complete only with each of them written (route_drc.rpt
    # is empty when the router left no violation)
    res.seconds.update(run_openroad(tcl, res.log, outputs=(res.def_file, res.routed_verilog, res.timing,
                                                           build_dir / "route_drc.rpt")))
    res.components, res.unplaced = def_components(res.def_file)
    wrong = missing_components(res.components, design, fp)
    if wrong:
        raise SilinkError(f"{res.def_file} is not the block the flow placed ({len(wrong)} instances): "
                          + "; ".join(wrong[:10]))
    res.route_violations = route_violations(res.log.read_text(), build_dir / "route_drc.rpt")
    res.slack_max, res.slack_min = worst_slack(res.timing, "max"), worst_slack(res.timing, "min")
    res.clocks = sta_clocks(res.timing)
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
