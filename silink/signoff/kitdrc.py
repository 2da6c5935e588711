"""The kit's DRC (`run_drc.py --no_density`), run and judged complete.

Violations are counted from the report database, and only when every deck and table of the run
logged its completion and the merged report holds every rule category of the kit
(`data/kit_drc_categories.txt`, made by a reference run: `reference_drc_categories`). A run that
did not complete is retried once in a fresh run folder (`DrcResult.retried`); `drc_batch` checks
many layouts in one run, `BATCH_GAP_UM` apart.
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb

from silink.errors import SilinkError
from silink.kit import tech
from silink.signoff.toolrun import (ToolError, fatal_lines, fresh_dir, kit_script, raise_problems, run_tool,
                                    with_retry)


BATCH_GAP_UM = 50.0     # between the layouts of one batch: beyond every rule's reach (latch-up LU.a/b: 20 um)


@dataclass
class DrcResult:
    violations: int
    by_rule: dict[str, int] = field(default_factory=dict)
    first: list[str] = field(default_factory=list)   # a few locations, for the report
    retried: str = ""       # set when the first run did not complete and a fresh run did (a build note)

    def add(self, rule: str, where: str) -> None:
        self.violations += 1
        self.by_rule[rule] = self.by_rule.get(rule, 0) + 1
        if len(self.first) < 10:
            self.first.append(f"{rule}: {where}")


# =========================================================================== kit DRC
# What the kit's DRC logs write when something went wrong: run_drc.py's "<table> generated an
# exception" (--mp > 1) and Python tracebacks (--mp=1), its merge's "Error parsing ... Skipping."
# (a report that does not parse is left out), KLayout's crash handler's "Signal number".
KLAYOUT_FATAL = re.compile(r"exception|Exception|Traceback|Error parsing|Signal number")
DRC_EXITS = (0, 1)                  # run_drc.py: 0 clean, 1 violations; anything else: did not complete
DRC_DONE = "Total DRC Run time:"    # run_drc.py's own last log line
DRC_CATEGORIES = Path(__file__).resolve().parent / "data" / "kit_drc_categories.txt"
REFERENCE_MP = 1                    # the reference run that makes DRC_CATEGORIES: --mp=1


@dataclass(frozen=True)
class DeckRun:
    name: str       # as run_drc.py names its report and log: the table ('main', 'metal1', ...) or 'sg13g2_maximal'
    done: str       # the line the deck's log holds once it finished


def drc_deck_runs(mp: int) -> list[DeckRun]:
    """The KLayout runs run_drc.py --no_density --mp=`mp` starts, derived from the kit's deck
    folders the way run_drc.py derives them: --mp=1, the main deck with table 'main' and
    sg13g2_maximal; --mp > 1, one run per table (every *.drc under rule_decks/{feol, beol,
    forbidden, geometry, pin}, named '_'.join(stem.split('_')[2:])) and sg13g2_maximal."""
    if mp < 1:
        raise SilinkError(f"kit DRC: --mp must be at least 1, not {mp}")
    decks = kit_script("drc", "rule_decks")
    kit_script("drc", "ihp-sg13g2.drc")
    kit_script("drc", "rule_decks", "sg13g2_maximal.drc")
    if mp == 1:
        tables = ["main"]
    else:
        tables = []
        for group in ("feol", "beol", "forbidden", "geometry", "pin"):
            for f in sorted((decks / group).glob("*.drc")):
                parts = f.stem.split("_")
                tables.append("_".join(parts[2:]) if len(parts) >= 3 else f.stem)
        if not tables:
            raise SilinkError(f"kit DRC: no rule tables under {decks}")
    return ([DeckRun(t, f"KLayout DRC run for tables '{t}' completed in ") for t in tables]
            + [DeckRun("sg13g2_maximal", "KLayout DRC run for maximum ruleSet completed in ")])


@functools.lru_cache(maxsize=None)
def expected_drc_categories(path: Path = DRC_CATEGORIES) -> frozenset[str]:
    """The rule categories a complete kit DRC run (--no_density) reports, from the committed list
    made by a reference run of a known layout (`python -m silink kit-drc-categories`)."""
    if not path.exists():
        raise SilinkError(f"no list of the kit's DRC categories at {path}: make it with "
                          "`python -m silink kit-drc-categories`")
    names = [l.strip() for l in path.read_text().splitlines() if l.strip() and not l.startswith("#")]
    if not names:
        raise SilinkError(f"{path} lists no DRC category")
    return frozenset(names)


def read_drc_report(path: Path) -> tuple[set[str], list[tuple[str, str, str]]]:
    """Categories of a KLayout report database and its items as (rule, cell, first value);
    ToolError when it does not load."""
    db = rdb.ReportDatabase("")
    try:
        db.load(str(path))
    except RuntimeError as e:
        raise ToolError(f"the DRC report {path} does not load: {e}") from None
    cats: set[str] = set()

    def walk(cs):
        for c in cs:
            cats.add(c.name())
            walk(list(c.each_sub_category()))
    walk(list(db.each_category()))
    items = []
    for item in db.each_item():
        vals = [str(v) for v in item.each_value()]
        items.append((db.category_by_id(item.category_id()).name(), db.cell_by_id(item.cell_id()).name(),
                      vals[0] if vals else ""))
    return cats, items


def check_drc_run(run_dir: Path, gds: Path, top: str, mp: int, returncode: int, output: str,
                  expected: frozenset[str] | None) -> tuple[Path, list[tuple[str, str, str]]]:
    """Did run_drc.py --no_density --mp=`mp` on `top` of `gds` complete in `run_dir`? Its exit code
    is 0 or 1; every deck run it was to start (drc_deck_runs) left its log with its completion line;
    run_drc.py logged its own end; no log and not its output (`output`) holds a fatal line
    (KLAYOUT_FATAL); exactly one report is left, the merged one, it loads and holds exactly the
    `expected` rule categories (None only for the reference run that makes that list). Returns the
    report and its items; raises ToolError listing every problem."""
    problems = re.findall(r"^silink: stopped .*$", output, re.M)      # run_tool stopped it: say so first
    if returncode not in DRC_EXITS:
        problems.append(f"exit code {returncode}")
    stem = f"{Path(gds).resolve().stem}_{top}"
    texts = {"run_drc.py's output": output}
    no_log, unfinished = [], []
    decks = drc_deck_runs(mp)
    for d in decks:
        log = run_dir / f"{stem}_{d.name}.log"
        if not log.exists():
            no_log.append(d.name)
            continue
        text = log.read_text(errors="replace")
        texts[log.name] = text
        if d.done not in text:
            unfinished.append(log.name)
    own = sorted(run_dir.glob("drc_run_*.log"))
    for log in own:
        texts[log.name] = log.read_text(errors="replace")
    problems += fatal_lines(KLAYOUT_FATAL, texts, "\n".join(problems))
    if no_log:
        problems.append(f"no log of {len(no_log)} of the {len(decks)} deck runs "
                        f"({', '.join(no_log[:5])}{' ...' if len(no_log) > 5 else ''}; e.g. {stem}_{no_log[0]}.log)")
    for name in unfinished:
        problems.append(f"{name} lacks its completion line")
    if len(own) != 1:
        problems.append(f"{len(own)} run_drc.py logs (drc_run_*.log), not 1")
    for log in own:
        if DRC_DONE not in texts[log.name]:
            problems.append(f"{log.name} lacks run_drc.py's last line '{DRC_DONE} ...'")
    final = run_dir / f"{stem}_full.lyrdb"
    reports = sorted(run_dir.glob("*.lyrdb"))
    if reports != [final]:
        problems.append(f"reports {[p.name for p in reports]}, expected only the merged {final.name}")
    items: list = []
    if final.exists():
        try:
            cats, items = read_drc_report(final)
        except ToolError as e:
            problems.append(str(e))
        else:
            if expected is not None:
                missing, extra = sorted(expected - cats), sorted(cats - expected)
                if missing:
                    problems.append(f"{final.name} lacks {len(missing)} of the kit's {len(expected)} rule "
                                    f"categories ({', '.join(missing[:6])}{' ...' if len(missing) > 6 else ''})")
                if extra:
                    problems.append(f"{final.name} has {len(extra)} categories the reference list "
                                    f"{DRC_CATEGORIES.name} lacks ({', '.join(extra[:6])}): the kit changed? "
                                    "re-make it with `python -m silink kit-drc-categories`")
    raise_problems(f"kit DRC of {top}", run_dir, problems)
    return final, items


def _kit_drc_once(gds: Path, top: str, run_dir: Path, mp: int,
                  expected: frozenset[str] | None) -> tuple[Path, list[tuple[str, str, str]]]:
    """One run_drc.py --no_density run into the (fresh) `run_dir`, judged by check_drc_run: its
    report and items."""
    rc, out = run_tool([tech.python_exe(), str(kit_script("drc", "run_drc.py")), f"--path={gds}",
                        f"--topcell={top}", f"--run_dir={run_dir}", "--no_density", f"--mp={mp}"],
                       run_dir, fatal=KLAYOUT_FATAL)
    return check_drc_run(run_dir, gds, top, mp, rc, out, expected)


def _kit_drc(gds: Path, top: str, run_dir: Path, mp: int) -> tuple[list[tuple[str, str, str]], str]:
    """Kit run_drc.py (no density) on `top` of one GDS, `mp` rule tables at a time, judged complete
    (retried once in a fresh folder if not). Returns every item of its report as (rule, cell it was
    found in, first value), and the retry note ("" without a retry)."""
    expected = expected_drc_categories()
    return with_retry(f"kit DRC of {top}", run_dir, lambda d: _kit_drc_once(gds, top, d, mp, expected)[1])


def drc(gds: Path, top: str, run_dir: Path, mp: int = 1) -> DrcResult:
    """Kit run_drc.py (no density) on `top` of one GDS; every item of the report database counts,
    once the run was judged complete (check_drc_run; retried once, see DrcResult.retried).
    `mp`: rule tables run at once (the kit's --mp; 1 runs them all in one KLayout process, which
    costs the least CPU time; the kit's own default is one process per table on every core)."""
    out = DrcResult(0)
    items, out.retried = _kit_drc(gds, top, run_dir, mp)
    for rule, _, where in items:
        out.add(rule, where)
    return out


def drc_batch(layouts: dict[str, tuple[Path, str]], run_dir: Path, mp: int = 1) -> dict[str, DrcResult]:
    """One kit DRC run over many layouts (name -> (GDS, top cell)): each top cell is copied into one
    GDS, side by side BATCH_GAP_UM apart, and run_drc.py runs once on it (its start-up, about 15 s
    of CPU, is paid once rather than per cell). The deck reports an item in the cell it was found
    in: the item counts for every layout whose cell tree holds that cell; an item of the batch's
    own top cell counts for the layout under it (none should arise: the gap is beyond every rule).
    The run is judged complete as in `drc`; a retry note goes on every layout's result."""
    run_dir.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.dbu = tech.DBU
    top = ly.create_cell("silink_drc_batch")
    gap = tech.um(BATCH_GAP_UM)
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
    items, retried = _kit_drc(path, top.name, run_dir / "drc", mp)
    out = {name: DrcResult(0, retried=retried) for name in layouts}
    for rule, cell, where in items:
        hit = owners.get(cell)
        if hit is None:                     # the batch's top cell: by position
            m = re.search(r"(-?[\d.]+),(-?[\d.]+)", where)
            p = kdb.DPoint(float(m.group(1)), float(m.group(2))).to_itype(ly.dbu) if m else None
            hit = {n for n, b in boxes.items() if p is not None and b.enlarged(gap // 2).contains(p)} or set(out)
        for name in hit:
            out[name].add(rule, f"{where} (in {cell})")
    return out


# --------------------------------------------------------------------------- the reference list
def probe_layout(path: Path, violations: tuple[str, ...] = ("M1.b", "M1.d"), top: str = "probe") -> Path:
    """A known layout on Metal1 alone holding one item of each rule named (from the kit's rule table):
    'M1.b', two 1 x 1 um squares 5 nm closer than M1.b (found by the main deck's metal1 table only);
    'M1.d', a lone square of width M1.a + 40 nm, under the M1.d area (found by sg13g2_maximal only)."""
    unknown = set(violations) - {"M1.b", "M1.d"}
    if unknown:
        raise SilinkError(f"probe_layout draws M1.b and M1.d only, not {sorted(unknown)}")
    ly = kdb.Layout()
    ly.dbu = tech.DBU
    cell = ly.create_cell(top)
    m1 = ly.layer(*tech.layer("Metal1"))
    if "M1.d" in violations:
        side = tech.rule("M1_a") + 0.04
        if side * side >= tech.rule("M1_d"):
            raise SilinkError("probe_layout: the M1.d square is not under the kit's M1.d area")
        cell.shapes(m1).insert(kdb.Box(0, 0, tech.um(side), tech.um(side)))
    if "M1.b" in violations:
        gap = tech.rule("M1_b") - 0.005
        cell.shapes(m1).insert(kdb.Box(tech.um(5), 0, tech.um(6), tech.um(1)))
        cell.shapes(m1).insert(kdb.Box(tech.um(6 + gap), 0, tech.um(7 + gap), tech.um(1)))
    ly.write(str(path))
    return path


def reference_drc_categories(run_dir: Path) -> list[str]:
    """The rule categories of a complete kit DRC run (run_drc.py --no_density --mp=1, judged by
    check_drc_run without a category list) on probe_layout(), which must report exactly its one
    M1.b (main deck) and one M1.d (sg13g2_maximal) item: a run that lost a deck cannot pass for a
    reference. Sorted."""
    fresh_dir(run_dir)
    gds = probe_layout(run_dir / "probe.gds")
    drc_dir = fresh_dir(run_dir / "drc")
    report, items = _kit_drc_once(gds, "probe", drc_dir, REFERENCE_MP, None)
    found = sorted(rule for rule, _, _ in items)
    if found != ["M1.b", "M1.d"]:
        raise ToolError(f"the reference DRC run in {drc_dir} found {found} on the probe layout, "
                        "expected exactly ['M1.b', 'M1.d']")
    return sorted(read_drc_report(report)[0])


def drc_categories_text(categories: list[str]) -> str:
    """The committed list (DRC_CATEGORIES): a header saying how it was made, one category a line."""
    return "\n".join([
        f"# Rule categories of a complete kit DRC run: run_drc.py --no_density --mp={REFERENCE_MP}"
        " on silink.signoff.kitdrc.probe_layout()",
        "# (Metal1 only; the run must find exactly its M1.b and its M1.d). Made by",
        "# `python -m silink kit-drc-categories` (kitdrc.reference_drc_categories); every kit DRC run of",
        "# the build must report exactly these categories (kitdrc.check_drc_run). Sorted, one a line.",
        f"# {len(categories)} categories",
        *categories, ""])
