"""Write a build's results: lib/<cell>.gds and .lef, reports/cml.csv, cml_dc.csv, cells/<cell>.md.

Results are written to a staging folder and moved into place only after every cell was built
and measured; rows of cells not rebuilt are kept in the tables.
"""
from __future__ import annotations

import csv
import os
import shutil
import time
from pathlib import Path

from . import array, build, cells, independence, reference, verify, views
from .sim import CORNERS

PEX = "magic-C"   # what the pex column says: Magic extraction, parasitic C (cthresh 0)


def table_rows(res: build.Result) -> tuple[list[dict], list[dict]]:
    rows, dc = [], []
    for name, ph in res.phys.items():
        m = res.measured[name]
        common = {"cell": name, "area_um2": ph.area_um2, "drc_violations": ph.drc.violations,
                  "lvs": "pass" if ph.lvs_pass else "fail", "pex": PEX}
        rows += [{**common, **r} for r in m.rows]
        dc += [{"cell": name, **r} for r in m.dc]
    return rows, dc


def _order(rows: list[dict]) -> list[dict]:
    cell_ix = {n: i for i, n in enumerate(cells.names())}
    corner_ix = {c: i for i, c in enumerate(CORNERS)}
    return sorted(rows, key=lambda r: (cell_ix.get(r["cell"], 99), corner_ix.get(r.get("corner", ""), 9)))


def _merge(path: Path, columns: list[str], new: list[dict], rebuilt: set[str]) -> str:
    old = []
    if path.exists():
        with path.open() as f:
            old = [r for r in csv.DictReader(f) if r["cell"] not in rebuilt and r["cell"] in cells.CELLS]
    return views.csv_text(columns, _order(old + new))


def cell_report(ph: build.Physical, m) -> str:
    c = ph.cell
    lines = [f"# {c.name}", "", c.summary + ".", "", "Regenerate: `make` (all cells) or "
             f"`python -m silink build {c.name}`.", "", "## Parameters", ""]
    lines += [f"- {k} = {v}" for k, v in vars(c.p).items()]
    lines += ["", "## Devices and their generators", "", "| device | model | generator |", "|---|---|---|"]
    sch = {d.name: d for d in build.schematic.parse(c.schematic()).devices}
    lines += [f"| {k} | {sch[k].model} | {g} |" for k, g in ph.generators.items()]
    lines += ["| guard ring | ptap (Activ, pSD, Cont, Metal1) | drawn by silink.layout |", "",
              "## Verification", "",
              f"- size {ph.builder.bbox.w:.2f} x {ph.builder.bbox.h:.2f} um, area {ph.area_um2:.2f} um2",
              f"- kit DRC (run_drc.py --no_density): {ph.drc.violations} violations"
              + (f" {ph.drc.by_rule}" if ph.drc.violations else ""),
              f"- kit LVS (run_lvs.py): {ph.lvs_outcome}",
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
    for cell, ref in reference.PAIRS.items():
        if ref not in refs:
            continue
        for rr in refs[ref].rows:
            r = by.get((cell, rr["corner"]))
            if r is None:
                continue
            out.append({"cell": cell, "reference": ref, "corner": rr["corner"], "area_um2": r["area_um2"],
                        "ref_area_um2": ref_areas[ref], "delay_ps": r["delay_ps"], "ref_delay_ps": rr["delay_ps"],
                        "fmax_ghz": r["fmax_ghz"], "ref_fmax_ghz": rr["fmax_ghz"],
                        "supply_ua_at_1ghz": r["tail_ua"], "ref_supply_ua_at_1ghz": rr["supply_ua"]})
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
                        "swing_mv": a["swing_mv"], "conventional_swing_mv": b["swing_mv"],
                        "tail_ua": a["tail_ua"], "conventional_tail_ua": b["tail_ua"],
                        "tail_ratio": a["tail_ua"] / b["tail_ua"]})
    return out


def build_and_write(names: list[str], out: Path, build_dir: Path, jobs: int = 4) -> build.Result:
    t0 = time.monotonic()
    todo = build.resolve(names)
    res = build.run(todo, build_dir, jobs=jobs)
    t1 = time.monotonic()
    refs, ref_areas = reference.run_all(list(res.phys), {n: p.pex for n, p in res.phys.items()},
                                        build_dir.resolve())
    res.references = refs
    res.seconds = {"cells, physical and measured": t1 - t0, "kit references": time.monotonic() - t1}
    # views checked against the layout they describe, and the library checked against the kit's
    for name, ph in res.phys.items():
        res.other += views.lef_pin_errors(views.lef_library([ph.lef]), ph.gds, name)
    matches = independence.closest({n: ph.gds for n, ph in res.phys.items()})
    res.other += [f"{m.cell}: its Activ/GatPoly/Metal1 equal kit cell {m.closest}" for m in matches
                  if m.xor_fraction <= independence.SAME]
    if len(res.phys) > 1:                               # the cells abutted, as drawn and mirrored
        t2 = time.monotonic()
        gds = array.abutment({n: ph.gds for n, ph in res.phys.items()}, build_dir / "abut_array.gds")
        res.abutment = verify.drc(gds, "abut_array", build_dir / "abut_drc")
        res.seconds["abutment array DRC"] = time.monotonic() - t2
        if res.abutment.violations:
            res.other.append(f"abutment array: {res.abutment.violations} DRC violations {res.abutment.by_rule}")
    stage = build_dir / "_stage"
    if stage.exists():
        shutil.rmtree(stage)
    (stage / "lib").mkdir(parents=True)
    (stage / "reports" / "cells").mkdir(parents=True)
    for name, ph in res.phys.items():
        shutil.copy(ph.gds, stage / "lib" / f"{name}.gds")
        (stage / "lib" / f"{name}.lef").write_text(views.lef_library([ph.lef]))
        (stage / "reports" / "cells" / f"{name}.md").write_text(cell_report(ph, res.measured[name]))
    rows, dc = table_rows(res)
    rebuilt = set(res.phys)
    (stage / "reports" / "cml.csv").write_text(_merge(out / "reports" / "cml.csv", views.CML_COLUMNS, rows, rebuilt))
    (stage / "reports" / "cml_dc.csv").write_text(
        _merge(out / "reports" / "cml_dc.csv", views.DC_COLUMNS, dc, rebuilt))
    if refs:
        (stage / "reports" / "compare.csv").write_text(
            _merge(out / "reports" / "compare.csv", COMPARE_COLUMNS, compare_rows(rows, refs, ref_areas), rebuilt))
    (stage / "reports" / "independence.csv").write_text(_merge(
        out / "reports" / "independence.csv", independence.COLUMNS,
        [{"cell": m.cell, "closest_kit_cell": m.closest, "xor_fraction": m.xor_fraction} for m in matches],
        rebuilt))
    (stage / "reports" / "cml_variants.csv").write_text(
        _merge(out / "reports" / "cml_variants.csv", VARIANT_COLUMNS, variant_rows(rows), rebuilt))
    for f in sorted(stage.rglob("*")):
        if f.is_file():
            dest = out / f.relative_to(stage)
            dest.parent.mkdir(parents=True, exist_ok=True)
            os.replace(f, dest)
    res.seconds["total"] = time.monotonic() - t0
    (build_dir / "timing.md").write_text(res.timing_md())        # run-dependent: not a report
    return res
