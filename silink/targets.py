"""The figures the README or an issue states as targets, and the one list of those not met.

`reports/unmet.csv` (written by every build, printed last by `make test`, refused by `make release`
while it holds a row) holds:
  - every target below that the build measures and misses;
  - every target that no bench measures yet ("not measured"): it is not met until it is measured;
  - every check of the build that failed (cell and check, its detail), beside the targets.
A figure leaves the list only by being met. Targets are facts of the specification, never measured
values; what is measured comes from the build's own tables and results.
"""
from __future__ import annotations

import csv
import io
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from . import gates
from .pdk import SilinkError

COLUMNS = ["figure", "target", "measured", "unit", "where"]
NOT_MEASURED = "not measured"


@dataclass
class Tables:
    """What a target reads: the final tables of the build (rows of cells not rebuilt included), and
    the block's result when the block ran in this build."""
    cml: list[dict]                 # reports/cml.csv rows
    variants: list[dict]            # reports/cml_variants.csv rows
    block: object | None = None     # block.BlockResult
    block_ran: bool = False

    def cml_value(self, cell: str, corner: str, column: str) -> float | None:
        return _value(self.cml, "reports/cml.csv", cell, corner, column)

    def ratio(self, cell: str, corner: str) -> float | None:
        return _value(self.variants, "reports/cml_variants.csv", cell, corner, "fmax_ratio")

    def block_slack(self, kind: str) -> float | None:
        if not self.block_ran:
            raise LookupError("the block did not run in this build")
        return None if self.block is None else getattr(self.block, kind)


def _value(rows: list[dict], table: str, cell: str, corner: str, column: str) -> float | None:
    """`column` of the (cell, corner) row of a table; None when empty; LookupError without the row."""
    for r in rows:
        if r["cell"] == cell and r["corner"] == corner:
            v = r.get(column)
            return float(v) if v not in (None, "") else None
    raise LookupError(f"no {cell} row at {corner} in {table}")


@dataclass(frozen=True)
class Target:
    figure: str
    op: str                          # ">=" or "<=": the figure meets the target when value op limit
    limit: float
    unit: str
    source: str                      # who states the target
    where: str                       # where the figure is (or will be) reported
    read: Callable[[Tables], float | None] | None = None     # None: no bench measures it yet
    decided_by: gates.Limit | None = None    # a registered gate deciding it (else one made from op and limit)

    @property
    def gate(self) -> gates.Limit:
        if self.decided_by is not None:
            return self.decided_by
        if self.op not in (">=", "<="):
            raise SilinkError(f"target {self.figure}: unknown comparison {self.op}")
        side = {"low": self.limit} if self.op == ">=" else {"high": self.limit}
        return gates.Limit(key="target", subject=self.figure, judges=self.figure, unit=self.unit,
                           where="targets.Target.met", **side)

    def met(self, value: float) -> bool:
        return self.gate.passes(value)

    @property
    def target_text(self) -> str:
        return f"{self.op} {self.limit:g}"


def _cml_swing_cells() -> list[type]:
    """CML cells with a stated swing (issue #12: each reaches it at the typical and slow corners)."""
    from . import cells
    from .cml import CmlCell
    return [c for c in cells.CELLS.values() if issubclass(c, CmlCell)]


def targets() -> list[Target]:
    slack = "reports/tall_block.md"
    out = [
        Target("tdc_block worst setup slack at the DCO's period (typical Liberty)", ">=", 0.0, "ns",
               "issue #10 (README: the TDC block)", slack, lambda t: t.block_slack("slack_max"), gates.SLACK),
        Target("tdc_block worst hold slack at the DCO's period (typical Liberty)", ">=", 0.0, "ns",
               "issue #10 (README: the TDC block)", slack, lambda t: t.block_slack("slack_min"), gates.SLACK),
        Target("tdc_block worst setup slack at slow_1p08V_125C with max RC", ">=", 0.0, "ns", "issue #14", slack,
               decided_by=gates.SLACK),
        Target("tdc_block worst hold slack at fast_1p32V_m40C with min RC", ">=", 0.0, "ns", "issue #14", slack,
               decided_by=gates.SLACK),
    ]
    for corner in ("tt", "ss"):
        out += [
            Target(f"cml_dffm / cml_dff toggle-rate ratio at {corner}", ">=", 1.0, "",
                   "issue #13 (paper 000 claims 1.10)", "reports/cml_variants.csv",
                   lambda t, c=corner: t.ratio("cml_dffm", c)),
            Target(f"cml_mux2fb / cml_mux2 toggle-rate ratio at {corner}", ">=", 1.10, "",
                   "paper 000 (new selector >10 % faster), issue #10", "reports/cml_variants.csv",
                   lambda t, c=corner: t.ratio("cml_mux2fb", c)),
        ]
    out += [
        Target("cml_dff area", "<=", 200.0, "um2", "issue #13", "reports/cml.csv",
               lambda t: t.cml_value("cml_dff", "tt", "area_um2")),
        Target("cml_buf delay at tt", "<=", 20.0, "ps", "issue #13", "reports/cml.csv",
               lambda t: t.cml_value("cml_buf", "tt", "delay_ps")),
        Target("cml_buf delay at slow_1p08V_125C", "<=", 23.0, "ps", "issue #13", "reports/cml.csv"),
        Target("cml_dff divide-by-two toggle rate at typ", ">=", 4.7, "GHz", "issue #13 (definition: #11)",
               "reports/cml.csv"),
        Target("cml_dff divide-by-two toggle rate at slow_1p08V_125C", ">=", 3.7, "GHz",
               "issue #13 (definition: #11)", "reports/cml.csv"),
        # the selector's toggle-rate search clocks S: its output carries two bits per select period
        Target("cml_mux2 output data rate at tt (2 x the select clock of fmax_ghz)", ">=", 8.0, "Gb/s",
               "issue #13", "reports/cml.csv", lambda t: _times(t.cml_value("cml_mux2", "tt", "fmax_ghz"), 2)),
        # the XOR's search gives each input a new bit every period
        Target("cml_xor2 input data rate at tt (fmax_ghz: a new bit per input per period)", ">=", 8.0, "Gb/s",
               "issue #13", "reports/cml.csv", lambda t: t.cml_value("cml_xor2", "tt", "fmax_ghz")),
    ]
    for cell in _cml_swing_cells():
        out.append(Target(f"{cell.name} single-ended swing at slow_1p08V_125C (its stated minimum)", ">=",
                          cell.stated_swing_mv, "mV", "issue #12", "reports/cml.csv"))
    return out


def _times(v: float | None, k: float) -> float | None:
    return None if v is None else v * k


def _fmt(v: float) -> str:
    return f"{v:.3f}".rstrip("0").rstrip(".") if abs(v) < 1000 else f"{v:.0f}"


def target_rows(tables: Tables) -> tuple[list[dict], set[str]]:
    """(rows of the targets not met, figures this build could not evaluate: their old rows are kept)."""
    rows, unknown = [], set()
    for t in targets():
        base = {"figure": t.figure, "target": t.target_text, "unit": t.unit, "where": f"{t.where}; target: {t.source}"}
        if t.read is None:
            rows.append({**base, "measured": NOT_MEASURED})
            continue
        try:
            v = t.read(tables)
        except LookupError:
            unknown.add(t.figure)
            continue
        if v is None:
            rows.append({**base, "measured": NOT_MEASURED + " (no value in this build)"})
        elif not t.met(v):
            rows.append({**base, "measured": _fmt(v)})
    return rows, unknown


CHECK_WHERE = "make (the build's checks)"      # the `where` of a failed check's row


def check_rows(failures: list[str]) -> list[dict]:
    """A failed check of the build ("cell: check failed: detail", or a library-wide one)."""
    return [{"figure": f, "target": "pass", "measured": "FAIL", "unit": "", "where": CHECK_WHERE} for f in failures]


def unmet_rows(tables: Tables, failures: list[str], old: list[dict], rebuilt: set[str]) -> list[dict]:
    """The list: targets not met (in the order of targets()), then failed checks. Rows of the old
    list are kept for targets this build could not evaluate and for failed checks of cells it did
    not rebuild."""
    from . import cells
    rows, unknown = target_rows(tables)

    def stale_check(r: dict) -> bool:           # a failed check of a registered cell not rebuilt
        cell = r["figure"].split(":")[0]
        return r["where"] == CHECK_WHERE and cell in cells.CELLS and cell not in rebuilt
    order = {t.figure: i for i, t in enumerate(targets())}
    rows = sorted(rows + [r for r in old if r["figure"] in unknown], key=lambda r: order[r["figure"]])
    return rows + [r for r in old if stale_check(r)] + check_rows(failures)


def parse(text: str, source: str) -> list[dict]:
    """The rows of an unmet list's CSV text (from `source`, for the error), its columns checked."""
    rows = list(csv.DictReader(io.StringIO(text)))
    if rows and list(rows[0]) != COLUMNS:
        raise SilinkError(f"{source}: columns {list(rows[0])}, expected {COLUMNS}")
    return rows


def read(path: Path, missing_ok: bool = False) -> list[dict]:
    if not path.exists():
        if missing_ok:
            return []
        raise SilinkError(f"no {path}: run `make` to write it")
    return parse(path.read_text(), str(path))


def table_text(rows: list[dict]) -> str:
    """The list for a terminal: one line per row."""
    if not rows:
        return "(none: every stated figure is met)\n"
    w = max(len(r["figure"]) for r in rows)
    lines = [f"{r['figure']:<{w}}  target {r['target']} {r['unit']}".rstrip() + f"  measured {r['measured']}"
             + f"  ({r['where']})" for r in rows]
    return "\n".join(lines) + "\n"
