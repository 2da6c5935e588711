"""The parts of the product (`parts()`), each with the evidence that shows it built: the reports,
table rows and views the build writes (`File`, `Row`), and the checks of this build that must
have run and passed (`Passed`). A part is `missing` while any evidence is, `failed` while a
check it names fails, `not judged` while its checks did not run in this build. Also the row of
a failed check (`check_row`), its subject named in `where`.
"""
from __future__ import annotations

import csv
import io
import re
from dataclasses import dataclass

from silink import libraries
from silink.acceptance.targets import (Build, CHIP1, CHIP2, CORNERS, ECL, FAST, FIGURES, NOISE, PAPERS, SLOW,
                                       SPEED, TALL, TYP, cml_cells)
from silink.cell import CML_LIBRARY
from silink.limits import gate
from silink.tall import row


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
    return [n for n in libraries.names(row.LIBRARY) if libraries.get(n)().sch.devices]


def _cml_names() -> list[str]:
    """The CML cells with a stated swing."""
    return [c.name for c in cml_cells()]


def _cml_library() -> list[str]:
    return libraries.names(CML_LIBRARY)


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
    for lib, cell in ((row.LIBRARY, "tall_inv_1"), (CML_LIBRARY, "cml_buf")):
        for ext, pattern, what in (("cdl", rf"(?i)^\.subckt {cell}\b", "CDL (the kit's form, for LVS)"),
                                   ("spice", rf"(?i)^\.subckt {cell}\b", "SPICE (for ngspice)"),
                                   ("v", rf"^module {cell}\b", "Verilog (functional, with specify delays)")):
            out.append(Part(f"library view lib/{lib}.{ext}: {what}", str(TALL),
                            (File(f"lib/{lib}.{ext}", pattern), Passed("library views", f"{lib}.{ext}"))))
    out += [
        # the one spec of the project (silink/limits/spec.csv: the block rows, the block's gates) is the
        # block's spec; every build compares it with what the flow used (flow.block)
        Part("tdc_block spec (silink/limits/spec.csv: its block rows and the gates that judge the block): SDC, "
             "derates, limits and corner/RC pairs, compared with what the flow used", str(TALL),
             (File("reports/tall_block.md", r"^\| constraints against the spec \| pass \|"),
              Passed("block", "constraints against the spec"))),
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


def check_text(subject: str, c: gate.Check) -> str:
    return f"{subject}: {c.name} failed: {c.detail}"


def check_row(subject: str, c: gate.Check) -> dict:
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
