"""Write a build's results: lib/<cell>.gds and .lef, reports/cml.csv, cml_dc.csv, cells/<cell>.md.

Results are written to a staging folder and moved into place only after every cell was built
and measured; rows of cells not rebuilt are kept in the tables.
"""
from __future__ import annotations

import csv
import os
import shutil
from pathlib import Path

from . import build, cells, views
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
    return sorted(rows, key=lambda r: (cell_ix.get(r["cell"], 99), corner_ix.get(r["corner"], 9)))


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


def build_and_write(names: list[str], out: Path, build_dir: Path, jobs: int = 4) -> build.Result:
    todo = build.resolve(names)
    res = build.run(todo, build_dir, jobs=jobs)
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
    for f in sorted(stage.rglob("*")):
        if f.is_file():
            dest = out / f.relative_to(stage)
            dest.parent.mkdir(parents=True, exist_ok=True)
            os.replace(f, dest)
    return res
