"""Write a build's results: lib/<cell>.gds and .lef, reports/cml.csv, cml_dc.csv, cells/<cell>.md;
for the tall library lib/silink_tall.lef, its two Liberty files, reports/tall.csv, tall_dc.csv,
cells/tall_*.md and the block's tall_block.md (`write_tall`; the block: flow.block).

Results are written to a staging folder and moved into place only after every cell was built
and measured; rows of cells not rebuilt are kept in the tables.
"""
from __future__ import annotations

import csv
import functools
import io
import os
import re
import shutil
import time
from pathlib import Path

from silink import libraries
from silink.acceptance import targets, unmet
from silink.characterize import nldm_method, tall_function
from silink.characterize.sim import CORNERS
from silink.cml import kit_reference
from silink.crosscheck import compare, run as crosscheck
from silink.crosscheck.inputs import Inputs
from silink.errors import SilinkError
from silink.flow import block, build
from silink.kit import corners, netlist
from silink.limits import gates
from silink.signoff import independence, placement
from silink.tall import row
from silink.views import abstract, csv_tables, liberty, pins

PEX = "magic-C"   # what the pex column says: Magic extraction, parasitic C (cthresh 0)


def table_rows(res: build.Result) -> tuple[list[dict], list[dict]]:
    rows, dc = [], []
    for name, ph in res.phys.items():
        if build.is_tall(ph.cell):
            continue
        m = res.measured[name]
        common = {"cell": name, "area_um2": ph.area_um2, "drc_violations": ph.drc.violations,
                  "lvs": "pass" if gates.LVS.passes(ph.lvs_pass) else "fail", "pex": PEX}
        rows += [{**common, **r} for r in m.rows]
        dc += [{"cell": name, **r} for r in m.dc]
    return rows, dc


def _order(rows: list[dict]) -> list[dict]:
    cell_ix = {n: i for i, n in enumerate(libraries.names())}
    corner_ix = {c: i for i, c in enumerate(CORNERS)}
    return sorted(rows, key=lambda r: (cell_ix.get(r["cell"], 99), corner_ix.get(r.get("corner", ""), 9)))


def _merge(path: Path, columns: list[str], new: list[dict], rebuilt: set[str]) -> str:
    old = []
    if path.exists():
        with path.open() as f:
            old = [r for r in csv.DictReader(f) if r["cell"] not in rebuilt and r["cell"] in libraries.CELLS]
    return csv_tables.csv_text(columns, _order(old + new))


def cell_report(ph: build.Physical, m) -> str:
    c = ph.cell
    lines = [f"# {c.name}", "", c.summary + ".", "", "Regenerate: `make` (all cells) or "
             f"`python -m silink build {c.name}`.", "", "## Parameters", ""]
    lines += [f"- {k} = {v}" for k, v in vars(c.p).items()]
    lines += ["", "## Devices and their generators", "", "| device | model | generator |", "|---|---|---|"]
    sch = {d.name: d for d in netlist.parse(c.schematic()).devices}
    lines += [f"| {k} | {sch[k].model} | {g} |" for k, g in ph.generators.items()]
    lines += ["| guard ring | ptap (Activ, pSD, Cont, Metal1) | drawn by silink.layout.builder |", "",
              "## Verification", "",
              f"- size {ph.builder.bbox.w:.2f} x {ph.builder.bbox.h:.2f} um, area {ph.area_um2:.2f} um2",
              f"- kit DRC (run_drc.py --no_density): {ph.drc.violations} violations"
              + (f" {ph.drc.by_rule}" if ph.drc.violations else ""),
              f"- LVS: {ph.lvs_method}: {ph.lvs_outcome}",
              f"- extraction: Magic, parasitic C (`ext2spice cthresh 0`); simulated with ngspice", "",
              "## Checks", "", "| check | result | detail |", "|---|---|---|"]
    lines += [f"| {k.name} | {'pass' if k.passed else 'FAIL'} | {k.detail} |" for k in m.checks]
    return "\n".join(lines) + "\n"


COMPARE_COLUMNS = ["cell", "reference", "corner", "area_um2", "ref_area_um2", "delay_ps", "ref_delay_ps",
                   "fmax_ghz", "ref_fmax_ghz", "supply_ua_at_1ghz", "ref_supply_ua_at_1ghz"]
VARIANT_COLUMNS = ["cell", "conventional", "corner", "fmax_ratio", "swing_mv", "conventional_swing_mv",
                   "tail_ua", "conventional_tail_ua", "tail_ratio"]
VARIANTS = {"cml_dffm": "cml_dff", "cml_mux2fb": "cml_mux2"}


def compare_rows(rows: list[dict], refs: dict, ref_areas: dict) -> list[dict]:
    """CML cell beside its kit reference, per corner both were measured at."""
    out = []
    by = {(r["cell"], r["corner"]): r for r in rows}
    for cell, ref in kit_reference.PAIRS.items():
        if ref not in refs:
            continue
        for rr in refs[ref].rows:
            r = by.get((cell, rr["corner"]))
            if r is None:
                continue
            out.append({"cell": cell, "reference": ref, "corner": rr["corner"], "area_um2": r["area_um2"],
                        "ref_area_um2": ref_areas[ref], "delay_ps": r.get("delay_ps"), "ref_delay_ps": rr.get("delay_ps"),
                        "fmax_ghz": r.get("fmax_ghz"), "ref_fmax_ghz": rr.get("fmax_ghz"),
                        "supply_ua_at_1ghz": r.get("tail_ua"), "ref_supply_ua_at_1ghz": rr.get("supply_ua")})
    return out


def variant_rows(rows: list[dict]) -> list[dict]:
    """The papers' circuits beside their conventional versions: toggle rate, swing, current."""
    by = {(r["cell"], r["corner"]): r for r in rows}
    out = []
    for cell, conv in VARIANTS.items():
        for corner in ("tt", "ss", "ff"):
            a, b = by.get((cell, corner)), by.get((conv, corner))
            if not a or not b:
                continue
            ratio = a["fmax_ghz"] / b["fmax_ghz"] if a.get("fmax_ghz") and b.get("fmax_ghz") else None
            out.append({"cell": cell, "conventional": conv, "corner": corner, "fmax_ratio": ratio,
                        "swing_mv": a.get("swing_mv"), "conventional_swing_mv": b.get("swing_mv"),
                        "tail_ua": a.get("tail_ua"), "conventional_tail_ua": b.get("tail_ua"),
                        "tail_ratio": a["tail_ua"] / b["tail_ua"] if a.get("tail_ua") and b.get("tail_ua") else None})
    return out


def cml_tables(res: build.Result, out: Path) -> dict[str, str]:
    """The CML library's measured tables, by their path under `out`: reports/cml.csv, cml_dc.csv,
    compare.csv (where kit references were measured) and cml_variants.csv (the cells this build did
    not rebuild kept from `out`)."""
    rows, dc = table_rows(res)
    rebuilt = set(res.phys)
    files = {"reports/cml.csv": _merge(out / "reports" / "cml.csv", csv_tables.CML_COLUMNS, rows, rebuilt),
             "reports/cml_dc.csv": _merge(out / "reports" / "cml_dc.csv", csv_tables.DC_COLUMNS, dc, rebuilt)}
    if res.references:
        files["reports/compare.csv"] = _merge(out / "reports" / "compare.csv", COMPARE_COLUMNS,
                                              compare_rows(rows, res.references, res.reference_areas), rebuilt)
    files["reports/cml_variants.csv"] = _merge(out / "reports" / "cml_variants.csv", VARIANT_COLUMNS,
                                               variant_rows(rows), rebuilt)
    return files


def build_and_write(names: list[str], out: Path, build_dir: Path, jobs: int = 4) -> build.Result:
    t0 = time.monotonic()
    todo = build.resolve(names)
    res = build.run(todo, build_dir, jobs=jobs)
    t1 = time.monotonic()
    refs, ref_areas, ref_netlists = kit_reference.run_all(list(res.phys), {n: p.pex for n, p in res.phys.items()},
                                                          build_dir.resolve())
    res.references, res.reference_areas = refs, ref_areas
    res.seconds["kit references"] = time.monotonic() - t1
    # views checked against the layout they describe, and the library checked against the kit's
    for name, ph in res.phys.items():
        res.add(name, abstract.lef_pin_check(abstract.lef_pin_errors(abstract.lef_library([ph.lef]), ph.gds, name,
                                                                     ph.cell.sch.ports, ph.cell.pins)))
    matches = independence.closest({n: ph.gds for n, ph in res.phys.items()})
    for m in matches:
        res.add(m.cell, independence.check(m))
    cml = {n: ph for n, ph in res.phys.items() if not build.is_tall(ph.cell)}
    stage = build_dir / "_stage"
    if stage.exists():
        shutil.rmtree(stage)
    (stage / "lib").mkdir(parents=True)
    (stage / "reports" / "cells").mkdir(parents=True)
    for name, ph in res.phys.items():
        shutil.copy(ph.gds, stage / "lib" / f"{name}.gds")
        if name in cml:         # a tall cell's LEF is in the library LEF, its report written by write_tall
            (stage / "lib" / f"{name}.lef").write_text(abstract.lef_library([ph.lef]))
            (stage / "reports" / "cells" / f"{name}.md").write_text(cell_report(ph, res.measured[name]))
    write_tall(res, out, stage, build_dir)
    placed(res, stage, build_dir)
    for rel, text in cml_tables(res, out).items():
        (stage / rel).write_text(text)
    (stage / "reports" / "independence.csv").write_text(_merge(
        out / "reports" / "independence.csv", independence.COLUMNS,
        [independence.row(m) for m in matches],
        set(res.phys)))
    if set(res.phys) == set(libraries.CELLS):      # a full build: every table and Liberty file is staged
        independent(res, stage, ref_netlists, build_dir, jobs)
    # the list, judged on the output as this build leaves it: staged files over those already there
    (stage / "reports" / "unmet.csv").write_text(unmet_text(res, _overlay(stage, out), out))
    for f in sorted(stage.rglob("*")):
        if f.is_file():
            dest = out / f.relative_to(stage)
            dest.parent.mkdir(parents=True, exist_ok=True)
            os.replace(f, dest)
    res.seconds["total"] = time.monotonic() - t0
    (build_dir / "timing.md").write_text(res.timing_md())        # run-dependent: not a report
    return res


def placed(res: build.Result, stage: Path, build_dir: Path) -> None:
    """Every cell built, placed from the LEF files as staged (its own, or the tall library's) by
    OpenROAD in the four orientations and merged by OpenROAD-flow-scripts (signoff.placement): a
    check per cell."""
    t0 = time.monotonic()
    lefs = sorted((stage / "lib").glob("*.lef"))
    errors = placement.placed_errors(lefs, {n: ph.gds for n, ph in res.phys.items()}, build_dir / "lef_placed",
                                     ports={n: ph.cell.sch.ports for n, ph in res.phys.items()},
                                     kinds={n: ph.cell.pins for n, ph in res.phys.items()})
    for name, errs in errors.items():
        res.add(name, abstract.lef_placed_check(errs))
    res.seconds["LEF placed by OpenROAD, merged by ORFS"] = time.monotonic() - t0


def independent(res: build.Result, stage: Path, ref_netlists: dict[str, Path], build_dir: Path, jobs: int) -> None:
    """The independent bench (silink.crosscheck) over the staged tables and Liberty files:
    reports/independent.csv, and its checks under the subject crosscheck SUBJECT."""
    t0 = time.monotonic()
    inp = Inputs(stage, {**{n: ph.pex for n, ph in res.phys.items()}, **ref_netlists},
                 {n: ph.gds for n, ph in res.phys.items()}, build_dir.resolve() / "independent", jobs)
    comps = crosscheck.comparisons(inp)
    (stage / "reports" / "independent.csv").write_text(crosscheck.table_text(comps))
    res.add(compare.SUBJECT, *compare.summary(comps))
    res.seconds["independent bench"] = time.monotonic() - t0


def _overlay(stage: Path, out: Path):
    """A file of the output as the build will leave it: the staged copy, else the one in place (each
    read once: the parts' evidence asks for the same tables many times)."""
    @functools.cache
    def text(rel: str) -> str | None:
        for base in (stage, out):
            if (base / rel).is_file():
                return (base / rel).read_text()
        return None
    return text


def subjects() -> set[str]:
    """Every subject a check of a build can have: the registered cells, the kit references they are
    paired with, the abutment arrays, the block."""
    return (set(libraries.CELLS) | set(kit_reference.PAIRS.values()) | {label for label, _ in build.ARRAYS.values()}
            | {build.BLOCK, compare.SUBJECT})


def facts(res: build.Result, file) -> targets.Build:
    """A build as the unmet list judges it; `file(rel)`: the text of an output file, or None."""
    def rows(rel: str) -> list[dict]:
        text = file(rel)
        return list(csv.DictReader(io.StringIO(text))) if text is not None else []
    tables = targets.Tables(rows("reports/cml.csv"), rows("reports/cml_variants.csv"), res.block, res.block_ran)
    return targets.Build(tables, res.checks(), res.judged(), file, subjects())


def unmet_text(res: build.Result, file, out: Path) -> str:
    """reports/unmet.csv: targets not met, parts not built, failed checks (silink.acceptance.unmet), judged on
    the output as this build leaves it; rows of the list in `out` that this build did not re-judge kept."""
    got, notes = unmet.unmet_rows(facts(res, file), unmet.read(out / targets.UNMET, missing_ok=True))
    res.notes += notes
    return csv_tables.csv_text(targets.COLUMNS, got)


# =========================================================================== the tall CMOS library
TALL_LEF = f"{row.LIBRARY}.lef"
TALL_LIB = {c: f"{corners.library_name(lc)}.lib" for c, lc in tall_function.LIB_CORNER.items()}   # tt, ss
_MACRO = re.compile(r"^MACRO (\S+)\n.*?^END \1\n", re.S | re.M)
_LIBCELL = re.compile(r"^  cell \((\S+)\) \{\n.*?^  \}\n", re.S | re.M)


def _tall_names(res: build.Result) -> list[str]:
    return [n for n in libraries.names(row.LIBRARY) if n in res.phys]


def _keep_old(path: Path, pattern: re.Pattern, rebuilt: set[str]) -> dict[str, str]:
    """Blocks (LEF macros, Liberty cell groups) of a committed file for registered cells not rebuilt."""
    if not path.exists():
        return {}
    tall = set(libraries.names(row.LIBRARY))
    return {m.group(1): m.group(0) for m in pattern.finditer(path.read_text())
            if m.group(1) in tall and m.group(1) not in rebuilt}


def _ordered(blocks: dict[str, str]) -> list[str]:
    return [blocks[n] for n in libraries.names(row.LIBRARY) if n in blocks]


def tall_lef(res: build.Result, old: Path) -> str:
    """One library LEF: header, the row's SITE, every tall macro (cells not rebuilt: as committed)."""
    rebuilt = set(_tall_names(res))
    blocks = {**_keep_old(old, _MACRO, rebuilt), **{n: res.phys[n].lef for n in rebuilt}}
    return abstract.lef_library(_ordered(blocks), (row.lef_site(),))


NO_FUNCTION = "__none__"


def _with_functions(spec: nldm_method.CharSpec) -> nldm_method.CharSpec:
    missing = [o for o in spec.outputs if o not in spec.functions]
    if not missing:
        return spec
    return nldm_method.CharSpec(**{**spec.__dict__, "functions": {**spec.functions, **{o: NO_FUNCTION for o in missing}}})


def tall_liberty(res: build.Result, corner: str, old: Path) -> str:
    """The Liberty of one corner ("tt" -> typical, "ss" -> slow): every characterized tall cell.
    Device-less cells (tap, fills) are physical only and have no Liberty cell."""
    lc = tall_function.LIB_CORNER[corner]
    c = corners.corner_of(lc)
    have = [(_with_functions(res.measured[n].spec), res.measured[n].liberty[corner]) for n in _tall_names(res)
            if getattr(res.measured[n], "spec", None) is not None and corner in res.measured[n].liberty]
    # an output with no Boolean function (an oscillator's) is written without a function attribute
    text = liberty.liberty_text(corners.library_name(lc), c.opcond, lc, have).replace(
        f'      function : "{NO_FUNCTION}";\n', "")
    rebuilt = set(_tall_names(res))
    groups = {**_keep_old(old, _LIBCELL, rebuilt), **{m.group(1): m.group(0) for m in _LIBCELL.finditer(text)}}
    head = text[:m.start()] if (m := _LIBCELL.search(text)) else text[:text.rindex("}")]
    return head + "".join(_ordered(groups)) + "}\n"


def tall_rows(res: build.Result) -> tuple[list[dict], list[dict]]:
    rows, dc = [], []
    for name in _tall_names(res):
        ph, m = res.phys[name], res.measured[name]
        lvs = ("pass" if gates.LVS.passes(ph.lvs_pass) else "fail") + (" (wrapper)" if not ph.cell.sch.devices else "")
        ring = "clean" if gates.RING.passes(len(ph.ring)) else f"{len(ph.ring)} breaks"
        common = {"cell": name, "area_um2": ph.area_um2, "drc_violations": ph.drc.violations, "lvs": lvs,
                  "ringqa": ring}
        rows += [{**common, **r} for r in m.rows]
        dc += [{"cell": name, **r} for r in m.dc]
        for corner, lr in getattr(m, "liberty", {}).items():
            for (d, clk), vals in sorted(lr["constraints"].items()):
                for (kind, edge), v in sorted(vals.items()):
                    dc.append({"cell": name, "corner": corner, "quantity": f"{kind}_{d}_{edge}_ps", "value": v * 1000})
            for pin, cap in sorted(lr["caps"].items()):
                dc.append({"cell": name, "corner": corner, "quantity": f"cap_{pin}_ff",
                           "value": (cap["rise"] + cap["fall"]) / 2 * 1000})
    return rows, dc


def tall_cell_report(ph: build.Physical, m) -> str:
    c = ph.cell
    lines = [f"# {c.name}", "", c.summary + ".", "", f"Library `{row.LIBRARY}` (tall CMOS row, "
             f"{row.SITE_W:.2f} x {row.HEIGHT:.2f} um site `{row.SITE}`). Regenerate: `make` (all cells) or "
             f"`python -m silink build {c.name}`.", "", "## Parameters", ""]
    lines += [f"- {k} = {v}" for k, v in vars(c.p).items()] or ["- none"]
    if getattr(c, "function", None):
        lines += [f"- function: " + ", ".join(f"{k} = {v}" for k, v in c.function.items())]
    if getattr(c, "ff", None):
        lines += [f"- flip-flop: clocked on {c.ff['clocked_on']}, next state {c.ff['next_state']}"]
    lines += ["", "## Devices and their generators", ""]
    if ph.generators:
        sch = {d.name: d for d in c.sch.devices}
        lines += ["| device | model | generator |", "|---|---|---|"]
        lines += [f"| {k} | {sch[k].model} | {g} |" for k, g in ph.generators.items()]
    else:
        lines += ["No transistors."]
    lines += ["", "Rails, NWell, reserved Metal3 tracks (and, in cells that carry them, the tap rings): the row "
              "template (`silink.tall.row`), drawn by `silink.tall.frame`.", "", "## Verification", "",
              f"- size {ph.builder.bbox.w:.2f} x {ph.builder.bbox.h:.2f} um ({round(ph.builder.bbox.w / row.SITE_W)} "
              f"site{'s' if round(ph.builder.bbox.w / row.SITE_W) > 1 else ''}), area {ph.area_um2:.2f} um2; LEF {ph.lef.splitlines()[1].strip().rstrip(' ;')}",
              f"- kit DRC (run_drc.py --no_density): {ph.drc.violations} violations"
              + (f" {ph.drc.by_rule}" if ph.drc.violations else ""),
              f"- LVS: {ph.lvs_method}: {ph.lvs_outcome}",
              f"- guard-ring QA (silink.signoff.ringqa): " + ("no breaks" if not ph.ring else "; ".join(map(str, ph.ring))),
              "- extraction: Magic, parasitic C (`ext2spice cthresh 0`), capacitors sorted"
              + ("; simulated with ngspice" if c.sch.devices else " (nothing to simulate)"), ""]
    lib = getattr(m, "liberty", {})
    if lib:
        lines += ["## Liberty (NLDM, extracted netlist)", "",
                  f"At the grid centre ({nldm_method.SLEW_MID_NS:g} ns input transition, {nldm_method.LOAD_MID_PF:g} pF load).",
                  "", "| corner | arc | cell_rise (ps) | cell_fall (ps) | rise_transition (ps) | "
                  "fall_transition (ps) | energy rise/fall (fJ) |", "|---|---|---|---|---|---|---|"]
        for corner, r in lib.items():
            for a in r["arcs"]:
                arc = a["arc"]
                v = {t: tall_function.mid(a, t) * 1000 for t in ("cell_rise", "cell_fall", "rise_transition",
                                                                 "fall_transition", "rise_power", "fall_power")}
                lines.append(f"| {corner} ({r['vdd']:g} V, {r['temp']:g} C) | {arc.related} -> {arc.pin} "
                             f"({arc.kind}) | {v['cell_rise']:.1f} | {v['cell_fall']:.1f} | "
                             f"{v['rise_transition']:.1f} | {v['fall_transition']:.1f} | "
                             f"{v['rise_power']:.2f} / {v['fall_power']:.2f} |")
        lines += ["", "| corner | leakage (nW) | input capacitance (fF) |", "|---|---|---|"]
        for corner, r in lib.items():
            caps = ", ".join(f"{p} {(c_['rise'] + c_['fall']) / 2 * 1000:.2f}" for p, c_ in r["caps"].items())
            lines.append(f"| {corner} | {r['leakage_avg']:.4f} | {caps or '-'} |")
        lines.append("")
    lines += ["## Checks", "", "| check | result | detail |", "|---|---|---|"]
    lines += [f"| {k.name} | {'pass' if k.passed else 'FAIL'} | {k.detail} |" for k in m.checks]
    if m.dc:
        lines += ["", "## Further measured quantities", "", "| corner | quantity | value | low | high | pass |",
                  "|---|---|---|---|---|---|"]
        lines += [f"| {r.get('corner', '')} | {r['quantity']} | {csv_tables.fmt('value', r.get('value'))} | "
                  f"{csv_tables.fmt('low', r.get('low'))} | {csv_tables.fmt('high', r.get('high'))} | "
                  f"{csv_tables.fmt('pass', r.get('pass'))} |" for r in m.dc]
    return "\n".join(lines) + "\n"


def tall_tables(res: build.Result, out: Path) -> dict[str, str]:
    """The tall library's measured views, by their path under `out`: both Liberty files,
    reports/tall.csv and tall_dc.csv (the cells this build did not rebuild kept from `out`)."""
    rows, dc = tall_rows(res)
    rebuilt = set(_tall_names(res))
    files = {f"lib/{fname}": tall_liberty(res, corner, out / "lib" / fname) for corner, fname in TALL_LIB.items()}
    files["reports/tall.csv"] = _merge(out / "reports" / "tall.csv", csv_tables.TALL_COLUMNS, rows, rebuilt)
    files["reports/tall_dc.csv"] = _merge(out / "reports" / "tall_dc.csv", csv_tables.DC_COLUMNS, dc, rebuilt)
    return files


def view_pin_errors(cells: list, lib: Path) -> dict[str, list[str]]:
    """Tall cells' pins in the Liberty files under `lib` (each corner's) and in their Verilog models,
    against their declared kinds (views.pins): cell name -> its errors."""
    errors: dict[str, list[str]] = {c.name: [] for c in cells}
    for corner, fname in TALL_LIB.items():
        path = lib / fname
        found = pins.liberty_pin_errors({c.name: c.pins for c in cells}, path.read_text(), f"{fname} ({corner})") \
            if path.is_file() else {c.name: [f"{c.name}: no Liberty file {fname}"] for c in cells}
        for name, errs in found.items():
            errors[name] += errs
    for c in cells:
        try:
            model = c.verilog_path()
        except SilinkError:
            model = None
        errors[c.name] += pins.verilog_pin_errors(c.name, c.pins, model.read_text() if model else None,
                                                  c.model_name, model.name if model else "the Verilog model")
    return errors


def write_tall(res: build.Result, out: Path, stage: Path, build_dir: Path) -> None:
    """Stage the tall library's views and reports (nothing is written when no tall cell was built)."""
    names = _tall_names(res)
    if not names:
        return
    for name in names:
        ph, m = res.phys[name], res.measured[name]
        (stage / "reports" / "cells" / f"{name}.md").write_text(tall_cell_report(ph, m))
    lef = stage / "lib" / TALL_LEF
    lef.write_text(tall_lef(res, out / "lib" / TALL_LEF))
    for rel, text in tall_tables(res, out).items():
        (stage / rel).write_text(text)
    for name, errors in view_pin_errors([res.phys[n].cell for n in names], stage / "lib").items():
        res.add(name, pins.view_pins_check(errors))
    report = block.tall_block(res, build_dir, lef, stage / "lib" / TALL_LIB["tt"], stage / "reports" / "tall_dc.csv")
    if report is not None:
        (stage / "reports" / "tall_block.md").write_text(report)
