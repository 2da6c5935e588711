"""Verification with the kit's own decks and tools: DRC, LVS, extraction; and the one place that
decides whether a tool run completed (kit DRC, kit LVS, Magic extraction, ngspice, iverilog/vvp,
OpenROAD).

A tool run counts only when it finished: its exit code, its logs and its outputs all say so. A run
that crashed, stopped early or wrote an error line raises `ToolError` (naming the run folder and
what was missing); it never yields a count of violations, an LVS outcome or waveforms. Exit codes
of the kit scripts do not tell pass/fail: DRC violations are counted from the report database, LVS
is read from the log, and both only after the run was judged complete. A kit DRC or LVS run (both
run KLayout, which sometimes dies) that did not complete is retried once in a fresh run folder;
the retry is reported (`DrcResult.retried`, `LvsResult.retried`), a second failure raises.
"""
from __future__ import annotations

import functools
import os
import re
import shutil
import signal
import subprocess
import threading
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, TypeVar

import klayout.db as kdb
import klayout.rdb as rdb

from . import pdk
from .pdk import SilinkError


BATCH_GAP_UM = 50.0     # between the layouts of one batch: beyond every rule's reach (latch-up LU.a/b: 20 um)
TIMEOUT_S = 1800        # a kit DRC / LVS run still going after this is stopped (and is a tool error)


class ToolError(SilinkError):
    """A tool run that did not complete: a crash, an error line in a log, a missing or cut output.
    Never a result: no violation count, outcome or waveform comes out of such a run."""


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


@dataclass
class LvsResult:
    passed: bool
    outcome: str            # the kit's outcome line, e.g. "Comparison mode: PASS (netlists match)."
    retried: str = ""       # set when the first run did not complete and a fresh run did (a build note)

    def __iter__(self):     # unpacks as (passed, outcome), as verify.lvs returned before
        return iter((self.passed, self.outcome))


def _kit_script(*parts: str) -> Path:
    return pdk.kit_path("libs.tech", "klayout", "tech", *parts)


def _problems(what: str, run_dir: Path, problems: list[str]) -> None:
    if problems:
        shown = problems[:8] + ([f"... and {len(problems) - 8} more"] if len(problems) > 8 else [])
        raise ToolError(f"{what} did not complete (run folder {run_dir}): " + "; ".join(shown))


def _fatal_lines(pattern: re.Pattern, texts: dict[str, str], said: str = "") -> list[str]:
    """'<where> says <line>' for the first line of each text that matches `pattern`; a line said
    already (in `said`, or by an earlier text) is not repeated."""
    out, seen = [], set()
    for where, text in texts.items():
        for line in text.splitlines():
            if pattern.search(line):
                key = line.strip()[:160]
                if key not in seen and key not in said:
                    out.append(f"{where} says '{key}'")
                seen.add(key)
                break
    return out


def _run_tool(cmd: list[str], run_dir: Path, timeout: int = TIMEOUT_S, fatal: re.Pattern | None = None,
              log_name: str = "run.log") -> tuple[int, str]:
    """Run a kit script in its own process group; its stdout and stderr go to run_dir/log_name.
    The group is stopped (SIGKILL) when the run exceeds `timeout` or, with `fatal`, at the first
    output line matching it: such a run is a tool error whatever else it does (run_drc.py with
    --mp > 1 would go on through every other table after one crashed). Returns (exit code, output);
    a stopped run gets a 'silink: stopped ...' line at the end of its output."""
    env = pdk.tool_env(run_dir / "tmp")
    env["KLAYOUT_HOME"] = str(run_dir / "klayout_home")     # KLayout's own files and crash logs, not $HOME
    (run_dir / "klayout_home").mkdir(parents=True, exist_ok=True)
    proc = subprocess.Popen(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, env=env, text=True,
                            errors="replace", start_new_session=True)
    why: list[str] = []

    def stop(reason: str) -> None:
        if not why:
            why.append(reason)
        try:
            os.killpg(proc.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
    timer = threading.Timer(timeout, stop, [f"did not finish in {timeout} s"])
    timer.start()
    lines = []
    try:
        for line in proc.stdout:
            lines.append(line)
            if fatal is not None and not why and fatal.search(line):
                stop(f"at the first fatal line: {line.strip()[:160]}")
        proc.wait()
    finally:
        timer.cancel()
        proc.stdout.close()
    text = "".join(lines)
    if why:
        text += f"\nsilink: stopped {Path(cmd[1] if len(cmd) > 1 else cmd[0]).name} {why[0]}\n"
    elif proc.returncode < 0:
        text += f"\nsilink: {Path(cmd[0]).name} died of signal {-proc.returncode}\n"
    (run_dir / log_name).write_text(text)
    return proc.returncode, text


T = TypeVar("T")


def _fresh(run_dir: Path) -> Path:
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    return run_dir


def retry_dir(run_dir: Path) -> Path:
    """Where the one retry of a run in `run_dir` runs."""
    return run_dir.with_name(run_dir.name + ".retry")


def with_retry(what: str, run_dir: Path, attempt: Callable[[Path], T]) -> tuple[T, str]:
    """attempt(run_dir); on a ToolError once more in a fresh folder (retry_dir). Returns the result
    and a note saying that it took a retry ("" when it did not); a second ToolError names both."""
    again = retry_dir(run_dir)
    if again.exists():
        shutil.rmtree(again)
    try:
        return attempt(_fresh(run_dir)), ""
    except ToolError as first:
        try:
            out = attempt(_fresh(again))
        except ToolError as second:
            raise ToolError(f"{what} failed twice. First run: {first} Retry: {second}") from None
        return out, f"{what}: the first run did not complete, the retry in {again} did. First run: {first}"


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
    decks = _kit_script("drc", "rule_decks")
    _kit_script("drc", "ihp-sg13g2.drc")
    _kit_script("drc", "rule_decks", "sg13g2_maximal.drc")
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
    problems = re.findall(r"^silink: stopped .*$", output, re.M)      # _run_tool stopped it: say so first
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
    problems += _fatal_lines(KLAYOUT_FATAL, texts, "\n".join(problems))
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
    _problems(f"kit DRC of {top}", run_dir, problems)
    return final, items


def _kit_drc_once(gds: Path, top: str, run_dir: Path, mp: int,
                  expected: frozenset[str] | None) -> tuple[Path, list[tuple[str, str, str]]]:
    """One run_drc.py --no_density run into the (fresh) `run_dir`, judged by check_drc_run: its
    report and items."""
    rc, out = _run_tool([pdk.python_exe(), str(_kit_script("drc", "run_drc.py")), f"--path={gds}",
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
    ly.dbu = pdk.DBU
    cell = ly.create_cell(top)
    m1 = ly.layer(*pdk.layer("Metal1"))
    if "M1.d" in violations:
        side = pdk.rule("M1_a") + 0.04
        if side * side >= pdk.rule("M1_d"):
            raise SilinkError("probe_layout: the M1.d square is not under the kit's M1.d area")
        cell.shapes(m1).insert(kdb.Box(0, 0, pdk.um(side), pdk.um(side)))
    if "M1.b" in violations:
        gap = pdk.rule("M1_b") - 0.005
        cell.shapes(m1).insert(kdb.Box(pdk.um(5), 0, pdk.um(6), pdk.um(1)))
        cell.shapes(m1).insert(kdb.Box(pdk.um(6 + gap), 0, pdk.um(7 + gap), pdk.um(1)))
    ly.write(str(path))
    return path


def reference_drc_categories(run_dir: Path) -> list[str]:
    """The rule categories of a complete kit DRC run (run_drc.py --no_density --mp=1, judged by
    check_drc_run without a category list) on probe_layout(), which must report exactly its one
    M1.b (main deck) and one M1.d (sg13g2_maximal) item: a run that lost a deck cannot pass for a
    reference. Sorted."""
    _fresh(run_dir)
    gds = probe_layout(run_dir / "probe.gds")
    drc_dir = _fresh(run_dir / "drc")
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
        " on silink.verify.probe_layout()",
        "# (Metal1 only; the run must find exactly its M1.b and its M1.d). Made by",
        "# `python -m silink kit-drc-categories` (verify.reference_drc_categories); every kit DRC run of",
        "# the build must report exactly these categories (verify.check_drc_run). Sorted, one a line.",
        f"# {len(categories)} categories",
        *categories, ""])


# =========================================================================== kit LVS
LVS_OUTCOMES = {"Comparison mode: PASS (netlists match).": True,     # run_lvs.py's evaluate_run_outcome
                "Comparison mode: FAIL (netlists do not match).": False}
LVS_DONE = "LVS Total Run time"                                      # sg13g2.lvs's last log line
LVS_VERDICT = {True: "Congratulations! Netlists match.", False: "ERROR : Netlists don't match"}


def check_lvs_run(run_dir: Path, gds: Path, returncode: int, output: str) -> LvsResult:
    """Did run_lvs.py on `gds` complete in `run_dir`? Exit code 0 (it exits 0 on a mismatch too);
    its own log (lvs_run_*.log) holds its summary's outcome line, and the outcome is PASS or FAIL;
    the deck's log (<layout>.log) holds the deck's last line (LVS_DONE) and the verdict the outcome
    was read from; the .lvsdb and the extracted netlist exist; no log and not its output holds a
    fatal line (KLAYOUT_FATAL). Returns the outcome; raises ToolError listing every problem."""
    problems = re.findall(r"^silink: stopped .*$", output, re.M)      # _run_tool stopped it: say so first
    if returncode != 0:
        problems.append(f"exit code {returncode}")
    stem = os.path.basename(str(gds)).split(".")[0]         # as run_lvs.py names its files
    texts = {"run_lvs.py's output": output}
    own = sorted(run_dir.glob("lvs_run_*.log"))
    outcome = None
    if len(own) != 1:
        problems.append(f"{len(own)} run_lvs.py logs (lvs_run_*.log), not 1")
    for log in own:
        texts[log.name] = log.read_text(errors="replace")
        found = re.findall(r"\|\s*Outcome\s*\|\s*(.*?)\s*\|\s*$", texts[log.name], re.M)
        if not found:
            problems.append(f"{log.name} holds no outcome line ('| Outcome | ... |')")
        elif found[-1] not in LVS_OUTCOMES:
            problems.append(f"{log.name}: the outcome is '{found[-1]}', neither PASS nor FAIL")
        else:
            outcome = found[-1]
    deck_log = run_dir / f"{stem}.log"
    if not deck_log.exists():
        problems.append(f"no log of the LVS deck ({deck_log.name})")
    else:
        texts[deck_log.name] = deck_log.read_text(errors="replace")
        if LVS_DONE not in texts[deck_log.name]:
            problems.append(f"{deck_log.name} lacks the deck's last line '{LVS_DONE} ...'")
        if outcome is not None and LVS_VERDICT[LVS_OUTCOMES[outcome]] not in texts[deck_log.name]:
            problems.append(f"{deck_log.name} lacks '{LVS_VERDICT[LVS_OUTCOMES[outcome]]}'")
    for f in (run_dir / f"{stem}.lvsdb", run_dir / f"{stem}_extracted.cir"):
        if not f.exists() or f.stat().st_size == 0:
            problems.append(f"no {f.name}")
    problems += _fatal_lines(KLAYOUT_FATAL, texts, "\n".join(problems))
    _problems(f"kit LVS of {stem}", run_dir, problems)
    return LvsResult(LVS_OUTCOMES[outcome], outcome)


def lvs(gds: Path, cdl: Path, top: str, run_dir: Path, run_mode: str | None = None,
        timeout: int = TIMEOUT_S) -> LvsResult:
    """Kit run_lvs.py, judged complete (check_lvs_run; retried once in a fresh folder, see
    LvsResult.retried); PASS only when the log says so. The result unpacks as (passed, outcome).
    `run_mode` ('flat' or 'deep') is passed as --run_mode when given (blocks: 'deep')."""
    def once(d: Path) -> LvsResult:
        rc, out = _run_tool([pdk.python_exe(), str(_kit_script("lvs", "run_lvs.py")), f"--layout={gds}",
                             f"--netlist={cdl}", f"--topcell={top}", f"--run_dir={d}"]
                            + ([f"--run_mode={run_mode}"] if run_mode else []), d, timeout=timeout,
                            fatal=KLAYOUT_FATAL)
        return check_lvs_run(d, gds, rc, out)
    res, note = with_retry(f"kit LVS of {top}", run_dir, once)
    res.retried = note
    return res


# =========================================================================== Magic extraction
MAGIC_ERRORS = re.compile(r"[Ee]rror|Cannot open|couldn't be read|No such file|Creating new cell|"
                          r"nothing here to extract|[Uu]nknown command|invalid command|[Ss]egmentation|"
                          r"[Ss]ignal \d")


def check_extraction(run_dir: Path, top: str, returncode: int, log_text: str, netlist: Path) -> None:
    """Did Magic extract `top`? Exit code 0 (Magic exits 0 even when it could not read the GDS);
    its log says 'Extracting <top> into <top>.ext:' and 'exttospice finished.' and holds no error
    line (MAGIC_ERRORS: 'Cannot open ...', 'Cell ... couldn't be read', 'Creating new cell',
    'There is nothing here to extract', any 'error'); the netlist holds `.subckt <top>` and its
    `.ends`. Raises ToolError listing every problem."""
    problems = []
    if returncode != 0:
        problems.append(f"exit code {returncode}")
    for need in (f"Extracting {top} into {top}.ext:", "exttospice finished."):
        if need not in log_text:
            problems.append(f"extract.log lacks '{need}'")
    problems += _fatal_lines(MAGIC_ERRORS, {"extract.log": log_text})
    text = netlist.read_text() if netlist.exists() else ""
    m = re.search(r"^\.subckt %s\b" % re.escape(top), text, re.M)
    if not netlist.exists():
        problems.append(f"no {netlist.name}")
    elif not m:
        problems.append(f"{netlist.name} holds no '.subckt {top}'")
    elif not re.search(r"^\.ends\b", text[m.end():], re.M):
        problems.append(f"{netlist.name}: '.subckt {top}' has no '.ends'")
    _problems(f"Magic extraction of {top}", run_dir, problems)


def extract(gds: Path, top: str, run_dir: Path, canonical: bool = False) -> Path:
    """Magic extraction with parasitic capacitance (cthresh 0) into an ngspice subcircuit, judged
    complete by check_extraction.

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
    try:
        res = subprocess.run([pdk.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(pdk.magicrc()),
                              str(script)], cwd=run_dir, env=pdk.tool_env(), capture_output=True, text=True,
                             timeout=600, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise ToolError(f"Magic extraction of {top} did not finish in 600 s (run folder {run_dir})") from None
    log = res.stdout + res.stderr
    (run_dir / "extract.log").write_text(log)
    check_extraction(run_dir, top, res.returncode, log, out)
    if canonical:
        out.write_text(_sort_caps(out.read_text()))
    return out


# =========================================================================== ngspice
# What ngspice-45 prints when an analysis did not finish (seen on decks made to fail: a transient
# whose tolerances no step can meet, an operating point that does not converge):
#   doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.58507e-32: trouble with node "b"
#   doAnalyses: OP:  Timestep too small; trouble with node "b"
#   Error: Transient op failed, timestep too small
#   Error: The operating point could not be simulated successfully.
#   Transient solution failed - / DC solution failed -
#   run simulation(s) aborted
#   Error: no such vector v(a)          (wrdata asked for a vector the run did not make)
# and it then exits 1. wrdata still writes what the run reached.
NGSPICE_FATAL = re.compile(r"[Tt]imestep too small|^doAnalyses:|simulation\(s\) aborted|solution failed|"
                           r"could not be simulated|[Nn]o convergence|op failed|no such vector|"
                           r"^Error|[Ss]egmentation|[Ss]ignal \d", re.M)
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


def spice_number(tok: str) -> float:
    """A SPICE number: '8n', '1.2e-08', '10ps', '2meg'."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", tok.strip().lower())
    if not m:
        raise SilinkError(f"not a SPICE number: '{tok}'")
    return float(m.group(1)) * _SCALE.get(m.group(2) or "", 1.0)


def deck_analysis(deck: str) -> tuple[str, tuple[float, ...]]:
    """The deck's one analysis: ('tran', (stop time s,)), ('dc', (start, stop, step)) of a sweep of
    one source, or ('op', ())."""
    found = []
    for line in deck.splitlines():
        tok = line.split()
        kind = tok[0].lower() if tok else ""
        if kind == ".tran":
            if len(tok) < 3:
                raise SilinkError(f"a .tran line without a stop time: '{line}'")
            found.append(("tran", (spice_number(tok[2]),)))
        elif kind == ".op":
            found.append(("op", ()))
        elif kind == ".dc":
            if len(tok) != 5:
                raise SilinkError(f"sim.run judges a .dc sweep of one source only, not '{line}'")
            found.append(("dc", tuple(spice_number(t) for t in tok[2:5])))
        elif kind in (".ac", ".noise", ".tf", ".pz", ".sens", ".disto", ".pss", ".sp"):
            raise SilinkError(f"sim.run judges .tran, .dc and .op decks only, not '{tok[0]}'")
    if len(found) != 1:
        raise SilinkError(f"a deck for sim.run holds one .tran, .dc or .op line, this one {len(found)}")
    return found[0]


def check_ngspice_run(workdir: Path, tag: str, deck: str, returncode: int, log_text: str, data: Path,
                      signals: list[str]) -> dict[str, "np.ndarray"]:
    """Did ngspice finish the deck's analysis? Exit code 0; its log holds no failure line
    (NGSPICE_FATAL); the wrdata file exists, its header names every requested vector, it ends with
    a whole line, every row holds one finite number per column, and the data covers the whole
    analysis: a transient reaches its stop time (to 1 ppm), a .dc sweep runs from its start to its
    stop value (to half a step), an operating point is one row. Returns vector -> array (with the
    scale column); raises ToolError."""
    import numpy as np
    problems = []
    if returncode != 0:
        problems.append(f"exit code {returncode}")
    problems += _fatal_lines(NGSPICE_FATAL, {f"{tag}.log": log_text})
    kind, args = deck_analysis(deck)
    out: dict = {}
    if not data.exists():
        problems.append(f"no data file {data.name}")
    else:
        raw = data.read_text(errors="replace")
        lines = raw.splitlines()
        names = lines[0].split() if lines else []
        if raw and not raw.endswith("\n"):
            problems.append(f"{data.name} ends inside a line (cut)")
        missing = [s for s in signals if s not in names]
        if not names:
            problems.append(f"{data.name} is empty")
        elif missing:
            problems.append(f"{data.name} lacks the vectors {missing}")
        bad = [(i, l) for i, l in enumerate(lines[1:], 2) if len(l.split()) != len(names)]
        if names and bad:
            problems.append(f"{data.name} line {bad[0][0]} holds {len(bad[0][1].split())} fields, "
                            f"not {len(names)}: '{bad[0][1][:80]}'")
        if names and not problems:
            try:
                arr = np.loadtxt(lines[1:], ndmin=2) if len(lines) > 1 else np.zeros((0, len(names)))
            except ValueError as e:
                problems.append(f"{data.name} does not read as numbers: {e}")
            else:
                problems += _coverage(data.name, arr, kind, args)
                if not problems:
                    out = {n: arr[:, i] for i, n in enumerate(names)}
    _problems(f"ngspice deck {tag}", workdir, problems)
    return out


def _coverage(name: str, arr, kind: str, args: tuple[float, ...]) -> list[str]:
    """What a wrdata table (rows x columns, scale first) lacks to cover the analysis `kind`."""
    import numpy as np
    if len(arr) == 0:
        return [f"{name} holds no data row"]
    if not np.all(np.isfinite(arr)):
        return [f"{name} holds values that are not finite (nan/inf)"]
    if kind == "op" and len(arr) != 1:
        return [f"{name} holds {len(arr)} rows for an operating point, not 1"]
    if kind == "tran" and arr[-1, 0] < args[0] * (1 - 1e-6):
        return [f"{name} ends at {arr[-1, 0]:.6g} s, before the stop time {args[0]:.6g} s"]
    if kind == "dc" and (abs(arr[0, 0] - args[0]) > abs(args[2]) / 2 or abs(arr[-1, 0] - args[1]) > abs(args[2]) / 2):
        return [f"{name} sweeps {arr[0, 0]:.6g} .. {arr[-1, 0]:.6g}, not {args[0]:.6g} .. {args[1]:.6g}"]
    return []


# =========================================================================== Icarus Verilog
VVP_FATAL = re.compile(r"^(FATAL|ERROR|Error|VVP error|internal error)|[Ss]egmentation", re.M)
VVP_DONE = re.compile(r"\$finish called at", re.M)


def check_iverilog(workdir: Path, model: str, returncode: int, log_text: str) -> None:
    """iverilog compiled the bench: exit code 0 (it writes no file on an error)."""
    _problems(f"iverilog on {model}", workdir,
              [f"exit code {returncode}: {log_text.strip()[:300]}"] if returncode != 0 else [])


def check_vvp(workdir: Path, model: str, returncode: int, log_text: str, rows: int, expected: int) -> None:
    """vvp ran the bench to its end: exit code 0, its '$finish called at' line (the bench ends with
    $finish after the last sample), no FATAL/ERROR line, and one sample row per requested sample."""
    problems = [f"exit code {returncode}"] if returncode != 0 else []
    if not VVP_DONE.search(log_text):
        problems.append("no '$finish called at' line: the bench did not reach its end")
    problems += _fatal_lines(VVP_FATAL, {"vvp.log": log_text})
    if rows != expected:
        problems.append(f"{rows} samples, expected {expected}")
    _problems(f"vvp on the bench of {model}", workdir, problems)


# =========================================================================== OpenROAD
OPENROAD_FATAL = re.compile(r"\[ERROR|^Error: ", re.M)


def check_openroad(run_dir: Path, returncode: int, log_text: str, done: re.Pattern) -> None:
    """OpenROAD ran its script to the end: exit code 0, no '[ERROR ...]' and no Tcl 'Error: ' line
    (OpenROAD 26Q2 prints e.g. '[ERROR ORD-0001] x.lef does not exist.' then
    'Error: flow.tcl, 2 ORD-0001' and exits 1), and the script's own last line (`done`)."""
    problems = [f"exit code {returncode}"] if returncode != 0 else []
    problems += [f"openroad.log says '{l.strip()[:160]}'" for l in log_text.splitlines()
                 if OPENROAD_FATAL.search(l)][:5]
    if not done.search(log_text):
        problems.append(f"openroad.log lacks the script's last line (/{done.pattern}/)")
    _problems("OpenROAD", run_dir, problems)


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
