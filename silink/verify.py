"""Verification with the kit's own decks and tools: DRC, LVS, extraction.

Exit codes of the kit scripts do not tell pass/fail reliably: DRC violations are counted
from the report database, LVS is read from the log.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb

from . import pdk
from .pdk import SilinkError


BATCH_GAP_UM = 50.0     # between the layouts of one batch: beyond every rule's reach (latch-up LU.a/b: 20 um)


@dataclass
class DrcResult:
    violations: int
    by_rule: dict[str, int] = field(default_factory=dict)
    first: list[str] = field(default_factory=list)   # a few locations, for the report

    def add(self, rule: str, where: str) -> None:
        self.violations += 1
        self.by_rule[rule] = self.by_rule.get(rule, 0) + 1
        if len(self.first) < 10:
            self.first.append(f"{rule}: {where}")


def _kit_script(*parts: str) -> Path:
    return pdk.kit_path("libs.tech", "klayout", "tech", *parts)


def _run(cmd: list[str], log: Path, timeout: int = 1800) -> subprocess.CompletedProcess:
    res = subprocess.run(cmd, env=pdk.tool_env(log.parent / "tmp"), capture_output=True, text=True,
                         timeout=timeout)
    log.write_text(res.stdout + res.stderr)
    return res


def _kit_drc(gds: Path, top: str, run_dir: Path, mp: int) -> list[tuple[str, str, str]]:
    """Kit run_drc.py (no density) on `top` of one GDS, `mp` rule tables at a time. Returns every
    item of the report databases as (rule, cell it was found in, first value)."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    res = _run([pdk.python_exe(), str(_kit_script("drc", "run_drc.py")), f"--path={gds}",
                f"--topcell={top}", f"--run_dir={run_dir}", "--no_density", f"--mp={mp}"], run_dir / "run.log")
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise SilinkError(f"kit DRC wrote no report for {top} (exit {res.returncode}): see {run_dir/'run.log'}")
    items = []
    for path in dbs:
        db = rdb.ReportDatabase("")
        db.load(str(path))
        for item in db.each_item():
            vals = [str(v) for v in item.each_value()]
            items.append((db.category_by_id(item.category_id()).name(), db.cell_by_id(item.cell_id()).name(),
                          vals[0] if vals else ""))
    return items


def drc(gds: Path, top: str, run_dir: Path, mp: int = 1) -> DrcResult:
    """Kit run_drc.py (no density) on `top` of one GDS; every item of the report database counts.
    `mp`: rule tables run at once (the kit's --mp; 1 runs them all in one KLayout process, which
    costs the least CPU time; the kit's own default is one process per table on every core)."""
    out = DrcResult(0)
    for rule, _, where in _kit_drc(gds, top, run_dir, mp):
        out.add(rule, where)
    return out


def drc_batch(layouts: dict[str, tuple[Path, str]], run_dir: Path, mp: int = 1) -> dict[str, DrcResult]:
    """One kit DRC run over many layouts (name -> (GDS, top cell)): each top cell is copied into one
    GDS, side by side BATCH_GAP_UM apart, and run_drc.py runs once on it (its start-up, about 15 s
    of CPU, is paid once rather than per cell). The deck reports an item in the cell it was found
    in: the item counts for every layout whose cell tree holds that cell; an item of the batch's
    own top cell counts for the layout under it (none should arise: the gap is beyond every rule)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.dbu = pdk.DBU
    top = ly.create_cell("silink_drc_batch")
    gap = pdk.um(BATCH_GAP_UM)
    owners: dict[str, set[str]] = {}                # cell name in the batch -> layouts holding it
    boxes: dict[str, kdb.Box] = {}
    x = 0
    for name, (gds, cell) in layouts.items():
        src = kdb.Layout()
        src.read(str(gds))
        if not src.has_cell(cell):
            raise SilinkError(f"DRC batch: {gds} has no cell {cell}")
        c = ly.create_cell(cell)            # a name taken already gets a $n suffix
        c.copy_tree(src.cell(cell))
        bb = c.bbox()
        t = kdb.Trans(kdb.Point(x - bb.left, -bb.bottom))
        top.insert(kdb.CellInstArray(c.cell_index(), t))
        boxes[name] = bb.transformed(t)
        for ci in [c.cell_index(), *c.called_cells()]:
            owners.setdefault(ly.cell(ci).name, set()).add(name)
        x += bb.width() + gap
    path = run_dir / "batch.gds"
    ly.write(str(path))
    out = {name: DrcResult(0) for name in layouts}
    for rule, cell, where in _kit_drc(path, top.name, run_dir / "drc", mp):
        hit = owners.get(cell)
        if hit is None:                     # the batch's top cell: by position
            m = re.search(r"(-?[\d.]+),(-?[\d.]+)", where)
            p = kdb.DPoint(float(m.group(1)), float(m.group(2))).to_itype(ly.dbu) if m else None
            hit = {n for n, b in boxes.items() if p is not None and b.enlarged(gap // 2).contains(p)} or set(out)
        for name in hit:
            out[name].add(rule, f"{where} (in {cell})")
    return out


def lvs(gds: Path, cdl: Path, top: str, run_dir: Path, run_mode: str | None = None,
        timeout: int = 1800) -> tuple[bool, str]:
    """Kit run_lvs.py; PASS only when the log says so. Returns (passed, outcome line).
    `run_mode` ('flat' or 'deep') is passed as --run_mode when given (blocks: 'deep')."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    res = _run([pdk.python_exe(), str(_kit_script("lvs", "run_lvs.py")), f"--layout={gds}",
                f"--netlist={cdl}", f"--topcell={top}", f"--run_dir={run_dir}"]
               + ([f"--run_mode={run_mode}"] if run_mode else []), run_dir / "run.log", timeout=timeout)
    m = re.search(r"Outcome\s*\|\s*(.*?)\s*\|", res.stdout + res.stderr)
    outcome = m.group(1) if m else "no outcome in the LVS log"
    return ("Comparison mode: PASS" in outcome), outcome


def extract(gds: Path, top: str, run_dir: Path, canonical: bool = False) -> Path:
    """Magic extraction with parasitic capacitance (cthresh 0) into an ngspice subcircuit.

    `canonical`: Magic writes the parasitic capacitors in an order that changes from run to run
    (same values); the simulator then sums in another order and results move in the 10th digit.
    With canonical=True the capacitor lines are sorted (by their nodes and value) and renumbered,
    so that one layout always gives one netlist text (the tall library's Liberty files are
    compared byte for byte)."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    out = run_dir / f"{top}_pex.spice"
    script = run_dir / "extract.tcl"
    script.write_text("\n".join([
        "drc off", "crashbackups stop", f"gds read {gds}", f"load {top}", "select top cell",
        "extract path .", "extract all", "ext2spice lvs", "ext2spice cthresh 0",
        "ext2spice subcircuit top on", f"ext2spice -o {out.name}", "quit -noprompt", ""]))
    res = subprocess.run([pdk.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(pdk.magicrc()),
                          str(script)], cwd=run_dir, env=pdk.tool_env(), capture_output=True, text=True,
                         timeout=600)
    (run_dir / "extract.log").write_text(res.stdout + res.stderr)
    if not out.exists() or f".subckt {top}" not in out.read_text():
        raise SilinkError(f"Magic extraction of {top} failed: see {run_dir / 'extract.log'}")
    if canonical:
        out.write_text(_sort_caps(out.read_text()))
    return out


def _sort_caps(text: str) -> str:
    """Capacitor lines `C<n> a b value [...]` of every subcircuit sorted and renumbered C0, C1, ..."""
    lines = text.splitlines()
    out, caps = [], []

    def flush():
        keyed = sorted((sorted(c.split()[1:3]), c.split()[3:]) for c in caps)
        out.extend(" ".join([f"C{i}", *nodes, *rest]) for i, (nodes, rest) in enumerate(keyed))
        caps.clear()
    for line in lines:
        if re.match(r"^C\d+\s", line):
            caps.append(line)
            continue
        flush()
        out.append(line)
    flush()
    return "\n".join(out) + "\n"
