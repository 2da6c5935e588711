"""What the product must reach and hold, declared once, and the one list of what it does not yet:
`reports/unmet.csv` (written by every build, printed last by `make test`; `make release` refuses
while it holds a row). Its rows, in this order:

  - **targets** (`targets()`): a figure a source states, with its limit. A row when the build
    measures it and misses; `not measured` when no bench measures it yet; `not measured (no value
    in this build)` when its row or value is missing from this build's final tables.
  - **parts** (`parts()`): a part of the product, with the evidence that shows it built: the
    reports, table rows and views the build writes, and the checks of this build that must have
    run and passed. `not built` while any of that evidence is missing; `not built (failed: ...)`
    while a check it names fails. A part leaves the list only when all its evidence is there and
    every check it names ran in this build and passed.
  - **failed checks** of the build: `<subject>: <check> failed: <detail>`, its subject (a cell, a
    kit reference, an abutment array, the block) named in `where`.

No build drops a row it did not re-judge: a target this build could not evaluate (the block did
not run), a part whose checks did not run in it, and a failed check of a subject this build did
not judge (a cell not rebuilt, a kit reference not re-measured, an abutment array not over the
whole library, the block) keep their rows of the list the build starts from. A build into a
folder without a list judges what it could not evaluate as `not measured` / `not built`.

Targets and parts are facts of the specification, never measured values; each names its source
(an issue by its title, with its number while it is open; a paper; the product).
"""
from __future__ import annotations

import csv
import io
import re
from dataclasses import dataclass, field
from typing import Callable

from . import gates
from .pdk import SilinkError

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
ECL = 'the product ("5. Next release: npn13G2 ECL latch and DFF"), circuits of paper 001'

# the kit's corner names, as every table will name them (issue #12 names the corners so)
TYP, SLOW, FAST = "typ", "slow", "fast"


# =========================================================================== what a build gives the list
class NotJudged(LookupError):
    """A figure this build could not evaluate (e.g. the block did not run)."""


@dataclass
class Tables:
    """What a target reads: the final tables of the build (rows of cells not rebuilt included), and
    the block's result when the block ran in this build."""
    cml: list[dict]                 # reports/cml.csv rows
    variants: list[dict]            # reports/cml_variants.csv rows
    block: object | None = None     # block.BlockResult
    block_ran: bool = False

    def cml_value(self, cell: str, corner: str, column: str) -> float | None:
        return _value(self.cml, cell, corner, column)

    def ratio(self, cell: str, corner: str) -> float | None:
        return _value(self.variants, cell, corner, "fmax_ratio")

    def block_slack(self, kind: str) -> float | None:
        if not self.block_ran:
            raise NotJudged("the block did not run in this build")
        return None if self.block is None else getattr(self.block, kind)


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
    checks: dict[str, list[gates.Check]]          # this build's checks by subject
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

    def row(self, measured: str) -> dict:
        return {"figure": self.figure, "target": self.target_text, "measured": measured, "unit": self.unit,
                "where": f"{self.where}; target: {self.source}"}


def _cml_cells() -> list[type]:
    from . import cells
    from .cml import CmlCell
    return [c for c in cells.CELLS.values() if issubclass(c, CmlCell)]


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
        Target("cml_dffm / cml_dff toggle-rate ratio at tt", ">=", 1.0, "", f"{PAPERS}; paper 000 claims 1.10",
               variants, lambda t: t.ratio("cml_dffm", "tt")),
        Target("cml_dffm / cml_dff toggle-rate ratio at slow_1p08V_125C", ">=", 1.0, "",
               f"{PAPERS}; paper 000 claims 1.10", variants),
        Target("cml_mux2fb / cml_mux2 toggle-rate ratio at tt", ">=", 1.10, "",
               f"paper 000 (new selector >10 % faster); {PAPERS}", variants, lambda t: t.ratio("cml_mux2fb", "tt")),
        Target("cml_mux2fb / cml_mux2 toggle-rate ratio at slow_1p08V_125C", ">=", 1.10, "",
               f"paper 000 (new selector >10 % faster); {PAPERS}", variants),
        Target("cml_dff area", "<=", 200.0, "um2", str(SPEED), cml, lambda t: t.cml_value("cml_dff", "tt", "area_um2")),
    ]
    out += [Target(f"{c} area (at most half of its {a:g} um2 at commit 6aac3fc)", "<=", round(a / 2, 3),
                   "um2", str(SPEED), cml, lambda t, c=c: t.cml_value(c, "tt", "area_um2"))
            for c, a in AREA_WHEN_FILED_UM2.items()]
    out += [
        Target("cml_buf delay at tt", "<=", 18.0, "ps", str(SPEED), cml,
               lambda t: t.cml_value("cml_buf", "tt", "delay_ps")),
        Target("cml_buf delay at slow_1p08V_125C", "<=", 21.0, "ps", str(SPEED), cml),
        Target("cml_dff divide-by-two toggle rate at typ", ">=", 5.5, "GHz", f"{SPEED}; definition: {FIGURES}", cml),
        Target("cml_dff divide-by-two toggle rate at slow_1p08V_125C", ">=", 4.3, "GHz",
               f"{SPEED}; definition: {FIGURES}", cml),
        Target("cml_dff supply current at tt (its divide-by-two figure at no more than 1.3 mA)", "<=", 1300.0, "uA",
               str(SPEED), cml, lambda t: t.cml_value("cml_dff", "tt", "tail_ua")),
        # the selector's toggle-rate search clocks S: its output carries two bits per select period
        Target("cml_mux2 output data rate at tt (2 x the select clock of fmax_ghz)", ">=", 10.0, "Gb/s", str(SPEED),
               cml, lambda t: _times(t.cml_value("cml_mux2", "tt", "fmax_ghz"), 2)),
        # the XOR's search gives each input a new bit every period
        Target("cml_xor2 input data rate at tt (fmax_ghz: a new bit per input per period)", ">=", 10.0, "Gb/s",
               str(SPEED), cml, lambda t: t.cml_value("cml_xor2", "tt", "fmax_ghz")),
    ]
    out += [Target(f"{c.name} single-ended swing at slow_1p08V_125C (its stated minimum)", ">=", c.stated_swing_mv,
                   "mV", str(CORNERS), cml) for c in _cml_cells()]
    return out


def _times(v: float | None, k: float) -> float | None:
    return None if v is None else v * k


def _fmt(v: float) -> str:
    return f"{v:.3f}".rstrip("0").rstrip(".") if abs(v) < 1000 else f"{v:.0f}"


# =========================================================================== parts and their evidence
BUILT, MISSING, FAILED, UNJUDGED = "built", "missing", "failed", "not judged"


@dataclass(frozen=True)
class File:
    """A file the build writes (path in the output folder), holding `pattern` (a regex, per line)."""
    path: str
    pattern: str = ""

    @property
    def where(self) -> str:
        return self.path

    def judge(self, b: Build) -> tuple[str, str]:
        text = b.file(self.path)
        if text is None:
            return MISSING, f"no {self.path}"
        if self.pattern and not re.search(self.pattern, text, re.M):
            return MISSING, f"{self.path} holds no /{self.pattern}/"
        return BUILT, ""


@dataclass(frozen=True)
class Row:
    """A row of a CSV table the build writes: the columns of `key` equal to their values, each column
    of `filled` holding a value."""
    table: str
    key: tuple[tuple[str, str], ...]
    filled: tuple[str, ...] = ()

    @property
    def where(self) -> str:
        return self.table

    def judge(self, b: Build) -> tuple[str, str]:
        text = b.file(self.table)
        if text is None:
            return MISSING, f"no {self.table}"
        what = " ".join(f"{k}={v}" for k, v in self.key)
        hit = [r for r in csv.DictReader(io.StringIO(text)) if all(r.get(k) == v for k, v in self.key)]
        if not hit:
            return MISSING, f"no row {what} in {self.table}"
        empty = sorted({c for r in hit for c in self.filled if not r.get(c)})
        if empty:
            return MISSING, f"row {what} of {self.table} has no {', '.join(empty)}"
        return BUILT, ""


@dataclass(frozen=True)
class Passed:
    """The checks of `subject` (those whose name holds `contains`; at least one) ran in this build
    and passed."""
    subject: str
    contains: str = ""

    @property
    def where(self) -> str:
        return f"checks of {self.subject}" + (f" ({self.contains})" if self.contains else "")

    def judge(self, b: Build) -> tuple[str, str]:
        if self.subject not in b.subjects:
            return MISSING, f"nothing checks {self.subject} yet"
        if self.subject not in b.judged:
            return UNJUDGED, f"{self.subject} was not judged in this build"
        got = [c for c in b.checks.get(self.subject, []) if self.contains in c.name]
        if not got:
            return MISSING, f"no check of {self.where} ran"
        bad = [c for c in got if not c.passed]
        if bad:
            return FAILED, "; ".join(check_text(self.subject, c) for c in bad[:3])
        return BUILT, ""


Evidence = File | Row | Passed


@dataclass(frozen=True)
class Part:
    name: str                          # the row's figure
    source: str
    evidence: tuple[Evidence, ...]     # what shows it built: files / rows the build writes, checks that pass

    @property
    def where(self) -> str:
        files = list(dict.fromkeys(e.where for e in self.evidence if not isinstance(e, Passed)))
        checks = list(dict.fromkeys(e.where for e in self.evidence if isinstance(e, Passed)))
        return "; ".join(files + checks) + f"; part: {self.source}"

    def row(self, measured: str) -> dict:
        return {"figure": self.name, "target": "built", "measured": measured, "unit": "", "where": self.where}

    def judge(self, b: Build) -> tuple[str, str]:
        """(BUILT, "") or the weightiest state of its evidence with the reasons: MISSING, then FAILED,
        then UNJUDGED."""
        states = [e.judge(b) for e in self.evidence]
        for kind in (MISSING, FAILED, UNJUDGED):
            why = [w for s, w in states if s == kind]
            if why:
                return kind, "; ".join(why)
        return BUILT, ""


def _rows(table: str, key: dict, filled: tuple[str, ...], corners=(TYP, SLOW)) -> tuple[Row, ...]:
    return tuple(Row(table, tuple({**key, "corner": c}.items()), filled) for c in corners)


def _tall_cells_with_devices() -> list[str]:
    from . import cells, row
    return [n for n in cells.names(row.LIBRARY) if cells.get(n)().sch.devices]


def _cml_names() -> list[str]:
    """The CML cells with a stated swing."""
    return [c.name for c in _cml_cells()]


def _cml_library() -> list[str]:
    from . import cells
    from .cell import CML_LIBRARY
    return cells.names(CML_LIBRARY)


TALL_LEF, TALL_TYP = "lib/silink_tall.lef", "lib/silink_tall_typ_1p20V_25C.lib"
TALL_SLOW, TALL_FAST = "lib/silink_tall_slow_1p08V_125C.lib", "lib/silink_tall_fast_1p32V_m40C.lib"
TWO_LEVEL = ("cml_latch", "cml_dff", "cml_dffm", "cml_mux2", "cml_mux2fb", "cml_xor2", "cml_bbpd")


def _noise_parts() -> list[Part]:
    circuits = [("cml_dco4_ring", "the cml_dco4 ring (4 stages)", "a 4-stage sg13g2_inv_1 ring"),
                ("tall_dco_cs_ring", "the tall_dco_cs ring", "an sg13g2_inv_1 ring of its stage count"),
                ("cml_dff_chain8", "a chain of 8 cml_dff", "a chain of 8 sg13g2_dfrbp_1"),
                ("cml_dffm_chain8", "a chain of 8 cml_dffm", "a chain of 8 sg13g2_dfrbp_1"),
                ("tall_dff_samp_chain8", "a chain of 8 tall_dff_samp", "a chain of 8 sg13g2_dfrbp_1")]
    figures = [("idd_pp_ua", "supply-current peak-to-peak"), ("isub_pp_ua", "substrate-tap current peak-to-peak")]
    return [Part(f"supply noise: {fig} of {what}, beside {ref}", str(NOISE),
                 _rows("reports/supply_noise.csv", {"circuit": circuit}, (col, "reference"))
                 + (Passed("supply noise", circuit),))
            for circuit, what, ref in circuits for col, fig in figures]


def _chip_parts() -> list[Part]:
    md = "reports/chip.md"

    def part(name, source, *checks, pattern=""):
        return Part(f"test chip: {name}", str(source), (File(md, pattern),) + tuple(Passed("chip", c) for c in checks))
    out = [
        part("die with sg13g2_io pads, bond pads and the kit's seal ring", CHIP1, "pad ring", "seal ring",
             pattern=r"^## Pads"),
        part("cml_dco4 ring with its divider, beside a 4-stage sg13g2_stdcell ring with the same divider", CHIP1,
             "cml_dco4 ring"),
        part("tall_dco_cs ring with its divider, beside a sg13g2_stdcell ring of its stage count with the same "
             "divider", CHIP1, "tall_dco_cs ring"),
        part("clock and data access (differential CML clock input, CMOS clock input, data source, cml_c2c "
             "outputs)", CHIP2, "clock and data access"),
    ]
    out += [part(f"shift-register chain of {c}, beside an sg13g2_dfrbp_1 chain of the same length", CHIP2,
                 f"{c} chain") for c in ("cml_dff", "cml_dffm", "tall_dff_samp")]
    out += [
        part("array of TDC stages, beside a standard-cell delay-line TDC (sg13g2_buf_1, sg13g2_dfrbp_1)", CHIP2,
             "TDC array"),
        part("cml_bbpd, beside a standard-cell Alexander detector (sg13g2_dfrbp_1, sg13g2_xor2_1)", CHIP2,
             "phase detector"),
        part("whole-chip kit DRC, both decks (--no_density), zero violations", CHIP1, "kit DRC main",
             "kit DRC maximal"),
        part("whole-chip antenna check", CHIP1, "antenna"),
        part("density after the kit's filler.py (--density_only) and kit DRC of the filled chip", CHIP1,
             "density", "kit DRC filled"),
        part("whole-chip kit LVS (IO cells as black boxes); a planted open, short and pad-label swap each fail",
             CHIP1, "kit LVS", "planted faults"),
    ]
    out += [part(f"{ring} ring frequency extracted from the chip GDS at {corner}", CHIP1,
                 f"{ring} ring frequency {corner}") for ring in ("cml_dco4", "tall_dco_cs") for corner in (TYP, SLOW)]
    out += [part(f"chains shift PRBS7 and the phase detector gives the right sign, extracted from the chip GDS, "
                 f"at {corner}", CHIP2, f"chain and detector function {corner}") for corner in (TYP, SLOW)]
    out.append(Part("test chip: test plan (docs/testplan.md, from chip/pads.csv and the reports)", str(CHIP2),
                    (File("docs/testplan.md"), Passed("chip", "test plan"))))
    return out


def _ecl_parts() -> list[Part]:
    cells = [("ecl_latch", "npn13G2 ECL latch"), ("ecl_dff", "npn13G2 ECL master-slave DFF"),
             ("ecl_clkbuf", "emitter-follower clock buffer with offset diode"),
             ("ecl_chbuf", "Cherry-Hooper input buffer")]
    out = [Part(f"ECL: {what} ({c})", ECL, (File(f"lib/{c}.lef"), File(f"reports/cells/{c}.md"))
                + _rows("reports/ecl.csv", {"cell": c}, ("swing_mv", "tail_ua")) + (Passed(c),)) for c, what in cells]
    out.append(Part("ECL: the stated supply and the headroom of every stack", ECL,
                    (File("reports/ecl.csv"),) + tuple(Passed(c, "headroom") for c, _ in cells)))
    return out


def _decision_parts() -> list[Part]:
    dc = "reports/cml_dc.csv"
    out = [Part(f"{c} {what}", str(PAPERS), _rows(dc, {"cell": c, "quantity": q}, ("value",)) + (Passed(c, key),))
           for c in ("cml_dff", "cml_dffm")
           for what, q, key in (("input sensitivity (minimum input swing for error-free PRBS7 decisions)",
                                 "sensitivity_mv", "sensitivity"),
                                ("clock phase margin at the sensitivity's rate", "phase_margin_ps", "phase margin"))]
    out += [Part(f"{c} Monte-Carlo input-referred offset (mos_tt_mismatch, res_typ_mismatch)", str(PAPERS),
                 (Row(dc, (("cell", c), ("corner", TYP), ("quantity", "offset_sigma_mv")), ("value",)),
                  Passed(c, "offset"))) for c in ("cml_buf", "cml_latch", "cml_dff")]
    out.append(Part("cml_mux2fb R_F sweep of -3 dB bandwidth and data rate", str(PAPERS),
                    (File(dc, r"^cml_mux2fb,[^,]*,select_bw3db_ghz_rf_"), File(dc, r"^cml_mux2fb,[^,]*,data_rate_gbps_rf_"),
                     Passed("cml_mux2fb"))))
    return out


def _tall_parts() -> list[Part]:
    out = [Part(f"tall library: {c} ({what})", str(TALL),
                (File(TALL_LEF, rf"^MACRO {c}$"), File(TALL_TYP, rf"^  cell \({c}\)"),
                 Row("reports/tall.csv", (("cell", c),)), Passed(c)))
           for c, what in (("tall_inv_2", "inverter, drive 2"), ("tall_inv_4", "inverter, drive 4"),
                           ("tall_buf_2", "buffer, drive 2"), ("tall_buf_4", "buffer, drive 4"),
                           ("tall_dly", "hold-fixing delay cell with its stated delay"),
                           ("tall_clkbuf_4", "clock buffer"))]
    out.append(Part("tall library: fast-corner Liberty fast_1p32V_m40C (mos_ff, res_bcs, cap_bcs, 1.32 V, -40 C)",
                    str(TALL), (File(TALL_FAST, r"^  cell \(tall_dff_samp\)"),)
                    + tuple(Passed(c, FAST) for c in _tall_cells_with_devices())))
    from .cell import CML_LIBRARY
    from .row import LIBRARY
    for lib, cell in ((LIBRARY, "tall_inv_1"), (CML_LIBRARY, "cml_buf")):
        for ext, pattern, what in (("cdl", rf"(?i)^\.subckt {cell}\b", "CDL (the kit's form, for LVS)"),
                                   ("spice", rf"(?i)^\.subckt {cell}\b", "SPICE (for ngspice)"),
                                   ("v", rf"^module {cell}\b", "Verilog (functional, with specify delays)")):
            out.append(Part(f"library view lib/{lib}.{ext}: {what}", str(TALL),
                            (File(f"lib/{lib}.{ext}", pattern), Passed("library views", f"{lib}.{ext}"))))
    out += [
        Part("tdc_block spec file (block/spec.*): SDC, derates, limits and corner/RC pairs, compared with what the "
             "flow used", str(TALL), (File("reports/tall_block.md", r"spec"), Passed("block", "spec"))),
        Part("TDC block of 32 vernier stages with the DCO and divider, placed and routed, with its run time",
             str(TALL), (File("reports/tall_block_large.md"), Passed("block_large"))),
    ]
    return out


def _corner_parts() -> list[Part]:
    cml = "reports/cml.csv"
    out = [Part(f"CML cells' swing and function at {name}", str(CORNERS),
                tuple(Row(cml, (("cell", c), ("corner", corner)), ("swing_mv",)) for c in _cml_names())
                + tuple(Passed(c, f"swing {corner}") for c in _cml_names()))
           for corner, name in ((FAST, "fast_1p32V_m40C"), ("sf", "the skew corner mos_sf (1.2 V, 25 C)"),
                                ("fs", "the skew corner mos_fs (1.2 V, 25 C)"))]
    out += [
        Part("cml_bias holding the swing: reference current and swing error per corner", str(CORNERS),
             _rows("reports/cml_dc.csv", {"cell": "cml_bias", "quantity": "swing_error_mv"}, ("value",),
                   (TYP, SLOW, FAST)) + (Passed("cml_bias"),)),
        Part("headroom: worst VDS - VDSAT of the tail and each pair of every two-level CML cell, per corner",
             str(CORNERS), tuple(File("reports/cml_dc.csv", rf"^{c},{SLOW},headroom_") for c in TWO_LEVEL)
             + tuple(Passed(c, "headroom") for c in TWO_LEVEL)),
        Part("cml_buf Verilog model and function check", str(CORNERS),
             (File("reports/cells/cml_buf.md", rf"^\| function {TYP} \| pass"), Passed("cml_buf", "function"))),
    ]
    return out


def _figure_parts() -> list[Part]:
    return [
        Part("independent bench: every reported figure and Liberty entry type re-measured at typ and slow",
             str(FIGURES), (File("reports/independent.csv"), Passed("independent bench"))),
        Part("Liberty setup and hold at a 10 % clock-to-Q push-out (stated in the header)", str(FIGURES),
             (File(TALL_TYP, r"push-out"), File(TALL_SLOW, r"push-out"), Passed("independent bench", "setup"))),
        Part("Liberty leakage settled, per state and their mean", str(FIGURES),
             (File(TALL_TYP, r"leakage.*settled"), Passed("independent bench", "leakage"))),
    ]


def _speed_parts() -> list[Part]:
    dc = "reports/cml_dc.csv"
    return [
        Part("CML area and extracted node-capacitance table, before and after the compact layouts", str(SPEED),
             tuple(File(dc, rf"^{c},[^,]*,node_cap_\w+_ff,") for c in _cml_library())
             + tuple(Passed(c) for c in _cml_library())),
        Part("CML sizing chosen by a counted sweep for the slow corner (grid, points, chosen point, its current)",
             str(SPEED), (File("reports/cml_sizing.csv"),) + tuple(Passed(c) for c in _cml_names())),
        Part("reports/compare.csv with power per GHz beside the kit cells", str(SPEED),
             (File("reports/compare.csv", r"^cell,.*power_uw_per_ghz"),)
             + tuple(Passed(c) for c in ("cml_dff", "cml_mux2", "cml_xor2"))),
    ]


def parts() -> list[Part]:
    """Every part of the product that a build judges built or not: what the issues and the product
    ask, each with its evidence."""
    return (_noise_parts() + _chip_parts() + _ecl_parts() + _decision_parts() + _tall_parts() + _corner_parts()
            + _figure_parts() + _speed_parts())


# =========================================================================== the list
CHECK_WHERE = ("make (check of ", ")")      # a failed check's `where`, its subject between the two


def check_text(subject: str, c: gates.Check) -> str:
    return f"{subject}: {c.name} failed: {c.detail}"


def check_row(subject: str, c: gates.Check) -> dict:
    """A failed check of the build, its subject in `where`."""
    return {"figure": check_text(subject, c), "target": "pass", "measured": "FAIL", "unit": "",
            "where": subject.join(CHECK_WHERE)}


def check_subject(r: dict) -> str | None:
    """The subject of a failed-check row (None: not such a row)."""
    head, tail = CHECK_WHERE
    w = r["where"]
    if r["target"] == "pass" and r["measured"] == "FAIL" and w.startswith(head) and w.endswith(tail):
        return w[len(head):len(w) - len(tail)] or None
    return None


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
        if v is None:
            rows.append(t.row(NO_VALUE))
        elif not t.met(v):
            rows.append(t.row(_fmt(v)))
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
