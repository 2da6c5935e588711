"""The targets (`targets()`): a figure a source states, with its limit, judged on a build's final
tables (`Tables`, `Build`). Targets are facts of the specification, never measured values; each
names its source (an issue by its title, with its number while it is open; a paper; the
product). Also the columns and wording of the list they go into (acceptance.unmet).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable

from silink import libraries
from silink.cml.cell import CmlCell
from silink.errors import SilinkError
from silink.limits import gate, gates

COLUMNS = ["figure", "target", "measured", "unit", "where"]
NOT_MEASURED = "not measured"
NO_VALUE = NOT_MEASURED + " (no value in this build)"
NOT_BUILT = "not built"
UNMET = "reports/unmet.csv"


# =========================================================================== sources
@dataclass(frozen=True)
class Issue:
    number: int
    title: str
    open: bool = True

    def __str__(self) -> str:
        return f'issue "{self.title}"' + (f" (#{self.number})" if self.open else "")


FIGURES = Issue(11, "Figures a library user would measure: standard definitions, and an independent bench for "
                    "every reported figure and Liberty entry type")
CORNERS = Issue(12, "The CML set at the kit's own corners: a bias that holds the swing over supply and "
                    "temperature, every cell working at 1.08 V and 125 C")
TALL = Issue(14, "The tall library as a library user expects it: drives, a fast corner, every view the kit "
                 "ships, and a TDC block that meets timing")
NOISE = Issue(15, "Supply-noise evidence: supply-current ripple and substrate-tap current of every oscillator "
                  "and flip-flop chain, beside standard-cell references")
CHIP1 = Issue(16, "Test chip, part 1: padded and sealed die with every oscillator and its standard-cell "
                  "neighbour, DRC, density and LVS clean")
CHIP2 = Issue(17, "Test chip, part 2: flip-flop shift chains, the phase detector and a TDC array, each beside a "
                  "standard-cell neighbour, and a test plan")
SPEED = Issue(24, "CML cells at the area and speed the process allows: compact matched layouts, and sizing "
                  "chosen by sweep for the slow corner")
PAPERS = Issue(25, "The papers' circuits tuned and compared honestly, the decision circuit's sensitivity and "
                   "phase margin, and offset under mismatch")
ISSUES = (FIGURES, CORNERS, TALL, NOISE, CHIP1, CHIP2, SPEED, PAPERS)
ECL = 'the product ("5. Next release: npn13G2 ECL latch and DFF"), circuits of Konczykowska et al., IV IC Design'
SANO = "Sano et al."     # High-speed GaAs MESFET Digital IC Design for Optical Communication Systems

# the kit's corner names, as every table will name them (issue #12 names the corners so)
TYP, SLOW, FAST = "typ", "slow", "fast"


# =========================================================================== what a build gives the list
class NotJudged(LookupError):
    """A figure this build could not evaluate (e.g. the block did not run)."""


class NotMeasuredHere(ValueError):
    """A figure this build did not measure as the target states it (the block's slack at a clock
    other than the DCO's period, or under constraints the spec does not state). Its row says why;
    it never leaves the list."""


class Undefined(ValueError):
    """A figure this build measured that has no value: a ratio over a rate of 0 (no rate met the
    criterion). Its row says why."""


@dataclass
class Tables:
    """What a target reads: the final tables of the build (rows of cells not rebuilt included), and
    the block's result when the block ran in this build."""
    cml: list[dict]                 # reports/cml.csv rows
    variants: list[dict]            # reports/cml_variants.csv rows
    block: object | None = None     # tdc.BlockResult
    block_ran: bool = False

    def cml_value(self, cell: str, corner: str, column: str) -> float | None:
        return _value(self.cml, cell, corner, column)

    def ratio(self, cell: str, corner: str) -> float | None:
        """fmax_ratio of a variant; Undefined when its conventional cell's rate is 0 (the table leaves
        the ratio empty), None when the row or a rate is missing."""
        r = _value(self.variants, cell, corner, "fmax_ratio")
        if r is None:
            conv = next((v["conventional"] for v in self.variants if v["cell"] == cell and v["corner"] == corner), None)
            a, b = self.cml_value(cell, corner, "fmax_ghz"), self.cml_value(conv, corner, "fmax_ghz") if conv else None
            if a is not None and b == 0:
                raise Undefined(f"{conv} meets its rate criterion at no rate at {corner} (fmax_ghz 0; {cell}: {a:g})")
        return r

    def block_slack(self, kind: str) -> float | None:
        """The block's worst slack (`slack_max` or `slack_min`) at the DCO's period under the spec's
        constraints (NotMeasuredHere otherwise)."""
        if not self.block_ran:
            raise NotJudged("the block did not run in this build")
        if self.block is None:
            return None
        problem = self.block.slack_problem()
        if problem:
            raise NotMeasuredHere(problem)
        return getattr(self.block, kind)


def _value(rows: list[dict], cell: str, corner: str, column: str) -> float | None:
    """`column` of the (cell, corner) row of a table; None when the row or its value is missing."""
    for r in rows:
        if r["cell"] == cell and r["corner"] == corner:
            v = r.get(column)
            return float(v) if v not in (None, "") else None
    return None


@dataclass
class Build:
    """One build as the list judges it."""
    tables: Tables
    checks: dict[str, list[gate.Check]]          # this build's checks by subject
    judged: set[str]                              # subjects all of whose checks ran in this build
    file: Callable[[str], str | None]             # a file of the output as the build leaves it (None: absent)
    subjects: set[str] = field(default_factory=set)   # every subject a failed-check row can name

    @property
    def full(self) -> bool:
        """Every subject judged: a full build."""
        return bool(self.subjects) and self.subjects <= self.judged


# =========================================================================== targets
@dataclass(frozen=True)
class Target:
    figure: str
    op: str                          # ">=" or "<=": the figure meets the target when value op limit
    limit: float
    unit: str
    source: str                      # who states the target
    where: str                       # where the figure is (or will be) reported
    read: Callable[[Tables], float | None] | None = None     # None: no bench measures it yet
    decided_by: gate.Limit | None = None    # a registered gate deciding it (else one made from op and limit)

    @property
    def gate(self) -> gate.Limit:
        if self.decided_by is not None:
            return self.decided_by
        if self.op not in (">=", "<="):
            raise SilinkError(f"target {self.figure}: unknown comparison {self.op}")
        side = {"low": self.limit} if self.op == ">=" else {"high": self.limit}
        return gate.Limit(key="target", subject=self.figure, judges=self.figure, unit=self.unit,
                          where="targets.Target.met", **side)

    def met(self, value: float) -> bool:
        return self.gate.passes(value)

    @property
    def target_text(self) -> str:
        return f"{self.op} {self.limit:g}"

    def row(self, measured: str) -> dict:
        return {"figure": self.figure, "target": self.target_text, "measured": measured, "unit": self.unit,
                "where": f"{self.where}; target: {self.source}"}


def cml_cells() -> list[type]:
    return [c for c in libraries.CELLS.values() if issubclass(c, CmlCell)]


# Issue #24 asks every CML cell at most half its area when it was filed: the areas of
# reports/cml.csv at commit 6aac3fc (um2). cml_dff's own target, 200 um2, is the tighter one.
AREA_WHEN_FILED_UM2 = {"cml_buf": 110.22, "cml_bias": 110.46, "cml_term100": 116.78, "cml_term50": 69.04,
                       "cml_latch": 224.82, "cml_dffm": 588.31, "cml_mux2": 224.82, "cml_mux2fb": 319.46,
                       "cml_xor2": 228.60, "cml_bbpd": 2902.77, "cml_dco4": 711.29, "cml_c2c": 240.86}


def targets() -> list[Target]:
    slack, cml, variants = "reports/tall_block.md", "reports/cml.csv", "reports/cml_variants.csv"
    out = [
        Target("tdc_block worst setup slack at the DCO's period (typical Liberty)", ">=", 0.0, "ns", str(TALL),
               slack, lambda t: t.block_slack("slack_max"), gates.SLACK),
        Target("tdc_block worst hold slack at the DCO's period (typical Liberty)", ">=", 0.0, "ns", str(TALL),
               slack, lambda t: t.block_slack("slack_min"), gates.SLACK),
        Target("tdc_block worst setup slack at slow_1p08V_125C with max RC", ">=", 0.0, "ns", str(TALL), slack,
               decided_by=gates.SLACK),
        Target("tdc_block worst hold slack at fast_1p32V_m40C with min RC", ">=", 0.0, "ns", str(TALL), slack,
               decided_by=gates.SLACK),
        Target("cml_dffm / cml_dff toggle-rate ratio at tt", ">=", 1.0, "", f"{PAPERS}; {SANO}, II.B Static Decision IC, claims 1.10",
               variants, lambda t: t.ratio("cml_dffm", "tt")),
        Target("cml_dffm / cml_dff toggle-rate ratio at slow_1p08V_125C", ">=", 1.0, "",
               f"{PAPERS}; {SANO}, II.B Static Decision IC, claims 1.10", variants, lambda t: t.ratio("cml_dffm", "ss")),
        Target("cml_mux2fb / cml_mux2 toggle-rate ratio at tt", ">=", 1.10, "",
               f"{SANO}, II.A Selector IC (new selector >10 % faster); {PAPERS}", variants, lambda t: t.ratio("cml_mux2fb", "tt")),
        Target("cml_mux2fb / cml_mux2 toggle-rate ratio at slow_1p08V_125C", ">=", 1.10, "",
               f"{SANO}, II.A Selector IC (new selector >10 % faster); {PAPERS}", variants,
               lambda t: t.ratio("cml_mux2fb", "ss")),
        Target("cml_dff area", "<=", 200.0, "um2", str(SPEED), cml, lambda t: t.cml_value("cml_dff", "tt", "area_um2")),
    ]
    out += [Target(f"{c} area (at most half of its {a:g} um2 at commit 6aac3fc)", "<=", round(a / 2, 3),
                   "um2", str(SPEED), cml, lambda t, c=c: t.cml_value(c, "tt", "area_um2"))
            for c, a in AREA_WHEN_FILED_UM2.items()]
    out += [
        Target("cml_buf delay at tt", "<=", 18.0, "ps", str(SPEED), cml,
               lambda t: t.cml_value("cml_buf", "tt", "delay_ps")),
        Target("cml_buf delay at slow_1p08V_125C", "<=", 21.0, "ps", str(SPEED), cml,
               lambda t: t.cml_value("cml_buf", "ss", "delay_ps")),
        # fmax_ghz of a flip-flop is its divide-by-two toggle rate (README, the definitions)
        Target("cml_dff divide-by-two toggle rate at typ", ">=", 5.5, "GHz", f"{SPEED}; definition: {FIGURES}", cml,
               lambda t: t.cml_value("cml_dff", "tt", "fmax_ghz")),
        Target("cml_dff divide-by-two toggle rate at slow_1p08V_125C", ">=", 4.3, "GHz",
               f"{SPEED}; definition: {FIGURES}", cml, lambda t: t.cml_value("cml_dff", "ss", "fmax_ghz")),
        Target("cml_dff supply current at tt (its divide-by-two figure at no more than 1.3 mA)", "<=", 1300.0, "uA",
               str(SPEED), cml, lambda t: t.cml_value("cml_dff", "tt", "tail_ua")),
        # the selector's toggle-rate search clocks S: its output carries two bits per select period
        Target("cml_mux2 output data rate at tt (2 x the select clock of fmax_ghz)", ">=", 10.0, "Gb/s", str(SPEED),
               cml, lambda t: _times(t.cml_value("cml_mux2", "tt", "fmax_ghz"), 2)),
        # the XOR's search gives each input a new bit every period
        Target("cml_xor2 input data rate at tt (fmax_ghz: a new bit per input per period)", ">=", 10.0, "Gb/s",
               str(SPEED), cml, lambda t: t.cml_value("cml_xor2", "tt", "fmax_ghz")),
    ]
    # the stated swing at slow_1p08V_125C is no target: the swing check runs there (the CML bench corner ss,
    # kit.corners.CML) and a miss is a failed check of the cell, a row of the list
    return out


def _times(v: float | None, k: float) -> float | None:
    return None if v is None else v * k


def fmt(v: float) -> str:
    return f"{v:.3f}".rstrip("0").rstrip(".") if abs(v) < 1000 else f"{v:.0f}"
