"""The one list of what the product does not yet meet: `reports/unmet.csv` (written by every build,
printed last by `make test`; `make release` refuses while it holds a row). Its rows, in this order:

  - **targets** (acceptance.targets): a figure a source states, with its limit. A row when the
    build measures it and misses; `not measured` when no bench measures it yet; `not measured (no
    value in this build)` when its row or value is missing from this build's final tables; `not
    measured (<why>)` when the build measured it otherwise than the target states (the block's slack
    at a clock that is not the DCO's period); `undefined: <why>` when it has none (a ratio over a rate of 0).
  - **parts** (acceptance.product): a part of the product, with the evidence that shows it built.
    `not built` while any of that evidence is missing; `not built (failed: ...)` while a check it
    names fails. A part leaves the list only when all its evidence is there and every check it
    names ran in this build and passed.
  - **failed checks** of the build: `<subject>: <check> failed: <detail>`, its subject (a cell, a
    kit reference, an abutment array, the block) named in `where`.

No build drops a row it did not re-judge: a target this build could not evaluate (the block did
not run), a part whose checks did not run in it, and a failed check of a subject this build did
not judge (a cell not rebuilt, a kit reference not re-measured, an abutment array not over the
whole library, the block) keep their rows of the list the build starts from. A build into a
folder without a list judges what it could not evaluate as `not measured` / `not built`.
"""
from __future__ import annotations

import csv
import io
from typing import Callable

from silink.acceptance.product import BUILT, MISSING, Part, UNJUDGED, check_row, check_subject, parts
from silink.acceptance.targets import (Build, COLUMNS, NOT_BUILT, NOT_MEASURED, NO_VALUE, NotJudged,
                                       NotMeasuredHere, Tables, Target, UNMET, Undefined, fmt, targets)
from silink.errors import SilinkError


def _not_judged(name: str, row: Callable[[str], dict], old: list[dict] | None, prev: dict, fresh: str) -> list[dict]:
    """The row of a target or part this build could not judge: its state in the old list (none when
    the old list lacks it: it was met or built); `fresh` when there is no old list."""
    if old is None:
        return [row(fresh)]
    return [row(prev[name]["measured"])] if name in prev else []


def target_rows(tables: Tables, old: list[dict] | None = None, declared: list[Target] | None = None) -> list[dict]:
    """The targets not met, in the order of `declared` (default targets()). A target this build could
    not evaluate keeps its row of `old` (none: it was met); without an old list it is `not measured`."""
    prev = {r["figure"]: r for r in old or []}
    rows = []
    for t in targets() if declared is None else declared:
        if t.read is None:
            rows.append(t.row(NOT_MEASURED))
            continue
        try:
            v = t.read(tables)
        except NotJudged as e:
            rows += _not_judged(t.figure, t.row, old, prev, f"{NOT_MEASURED} (not evaluated in this build: {e})")
            continue
        except NotMeasuredHere as e:
            rows.append(t.row(f"{NOT_MEASURED} ({e})"))
            continue
        except Undefined as e:
            rows.append(t.row(f"undefined: {e}"))
            continue
        if v is None:
            rows.append(t.row(NO_VALUE))
        elif not t.met(v):
            rows.append(t.row(fmt(v)))
    return rows


def part_rows(b: Build, old: list[dict] | None = None, declared: list[Part] | None = None) -> list[dict]:
    """The parts not built, in the order of `declared` (default parts()). A part whose checks this
    build did not judge keeps its row of `old` (none: it was built); without an old list it is `not built`."""
    prev = {r["figure"]: r for r in old or []}
    rows = []
    for p in parts() if declared is None else declared:
        state, why = p.judge(b)
        if state == BUILT:
            continue
        if state == UNJUDGED:
            rows += _not_judged(p.name, p.row, old, prev, f"{NOT_BUILT} (not judged in this build)")
            continue
        rows.append(p.row(NOT_BUILT if state == MISSING else f"{NOT_BUILT} (failed: {why})"))
    return rows


def unmet_rows(b: Build, old: list[dict] | None) -> tuple[list[dict], list[str]]:
    """The list (targets, parts, failed checks) and notes on old rows it dropped. `old`: the list the
    build starts from (None: there is none)."""
    ts, ps = targets(), parts()
    declared = {t.figure for t in ts} | {p.name for p in ps}
    kept, notes = [], []
    for r in old or []:
        if r["figure"] in declared:
            continue
        subject = check_subject(r)
        if subject in b.judged:
            continue                    # re-judged: this build's own failures of it follow
        if subject is None or subject not in b.subjects:
            if b.full:                  # nothing makes this row any more: only a full build may drop it
                notes.append(f"{UNMET}: dropped a row no target, part or check makes: {r['figure']}")
                continue
        kept.append(r)                  # a row this build did not re-judge
    new = [check_row(s, c) for s, cs in b.checks.items() for c in cs if not c.passed]
    checks = list({r["figure"]: r for r in kept + new}.values())
    return target_rows(b.tables, old, ts) + part_rows(b, old, ps) + checks, notes


def parse(text: str, source: str) -> list[dict]:
    """The rows of an unmet list's CSV text (from `source`, for the error): its header line must be
    exactly the columns, every row must fill them."""
    if not text.strip():
        raise SilinkError(f"{source} is empty: it has no header line ({','.join(COLUMNS)})")
    head, *records = list(csv.reader(io.StringIO(text)))
    if head != COLUMNS:
        raise SilinkError(f"{source}: its first line {text.splitlines()[0]!r} is not the header {','.join(COLUMNS)}")
    rows = []
    for i, r in enumerate(records, start=2):
        if r:
            if len(r) != len(COLUMNS):
                raise SilinkError(f"{source}: row {i} has {len(r)} fields, expected {len(COLUMNS)}: {r}")
            rows.append(dict(zip(COLUMNS, r)))
    return rows


def read(path, missing_ok: bool = False) -> list[dict] | None:
    """The rows of an unmet list on disk; None when it does not exist and `missing_ok`."""
    if not path.exists():
        if missing_ok:
            return None
        raise SilinkError(f"no {path}: run `make` to write it")
    return parse(path.read_text(), str(path))


def table_text(rows: list[dict]) -> str:
    """The list for a terminal: one line per row."""
    if not rows:
        return "(none: every stated figure is met and every part is built)\n"
    w = max(len(r["figure"]) for r in rows)
    lines = [f"{r['figure']:<{w}}  target {r['target']} {r['unit']}".rstrip() + f"  measured {r['measured']}"
             + f"  ({r['where']})" for r in rows]
    return "\n".join(lines) + "\n"
