"""The independent bench (silink.crosscheck) over the shared build: it ran, every entry agrees, every
figure of the tables and every Liberty entry type of every cell that has it is compared at tt and the
slow corner; and the planted faults of the issue "Figures a library user would measure..." (#11),
each on a damaged copy of the build's output, are caught (a deck whose text a damage does not change is
not run again: the comparisons re-use the shared build's runs)."""
from __future__ import annotations

import copy
import csv
import io
import re
import shutil
import unittest
from pathlib import Path

from silink.characterize import bench, tall_function
from silink.crosscheck import (cml_figures, cml_quantities, compare, liberty_text, liberty_timing,
                               tall_figures)
from silink.crosscheck import run as crosscheck
from silink.crosscheck.inputs import Inputs
from silink.errors import SilinkError
from silink.flow import output
from silink.kit import tech

from .support import ROOT, assert_committed_equal, library, patched_module, workdir

TYP, SLOW = "lib/silink_tall_typ_1p20V_25C.lib", "lib/silink_tall_slow_1p08V_125C.lib"
CORNERS = ("tt", "ss")          # the bench's corners in the tables; typ and slow in the Liberty files


def _rows(text: str) -> list[dict]:
    return list(csv.DictReader(io.StringIO(text)))


def inputs(root: Path, tag: str) -> Inputs:
    """The shared build's netlists and layouts (the kit references' extractions too) over `root`."""
    out, res = library()
    nets = {n: ph.pex for n, ph in res.phys.items()}
    nets.update({"ref_" + p.parent.parent.name: p
                 for p in (out / "build" / "ref").glob("*/pex/ref_*_pex.spice")})
    return Inputs(root, nets, {n: ph.gds for n, ph in res.phys.items()}, workdir() / "independent" / tag,
                  tech.cores())


def csv_edit(key: str, subject: str, corner: str, col: str, new):
    """An edit of a table's text: column `col` of every row whose `key` column is `subject` at
    `corner` becomes new(its value)."""
    def fn(text: str) -> str:
        rows = _rows(text)
        for r in rows:
            if r[key] == subject and r["corner"] == corner:
                r[col] = new(r[col])
        buf = io.StringIO()
        w = csv.DictWriter(buf, fieldnames=list(rows[0]), lineterminator="\n")
        w.writeheader()
        w.writerows(rows)
        return buf.getvalue()
    return fn


def damaged(tag: str, edits: dict) -> Path:
    """A copy of the build's reports/ and lib/ with `edits` (path -> text -> text) applied; each edit
    must change its file."""
    out, _ = library()
    root = workdir() / "damaged" / tag
    if root.exists():
        shutil.rmtree(root)
    for part in ("reports", "lib"):
        shutil.copytree(out / part, root / part)
    for rel, fn in edits.items():
        before = (root / rel).read_text()
        after = fn(before)
        assert after != before, f"the damage of {rel} changed nothing"
        (root / rel).write_text(after)
    return root


def failing(comps: list) -> list:
    return [c for c in comps if not c.passed]


def cell_block(text: str, cell: str) -> tuple[int, int]:
    m = re.search(r"^  cell \(%s\) \{\n.*?^  \}\n" % re.escape(cell), text, re.S | re.M)
    assert m, cell
    return m.start(), m.end()


def in_cell(cell: str, fn):
    """An edit of one cell's group of a Liberty text."""
    def edit(text: str) -> str:
        a, b = cell_block(text, cell)
        return text[:a] + fn(text[a:b]) + text[b:]
    return edit


def table_body(block: str, name: str) -> tuple[int, int]:
    m = re.search(r"^ +%s \(\w+\) \{\n.*?^ +\}\n" % name, block, re.S | re.M)
    assert m, name
    return m.start(), m.end()


def scale_values(text: str, k: float) -> str:
    """Every number of every `values (...)` of a Liberty text times k."""
    return re.sub(r'values \((.*?)\);', lambda m: "values (" + re.sub(
        r"-?\d+\.?\d*(?:e-?\d+)?", lambda x: f"{float(x.group()) * k:.6g}", m.group(1)) + ");", text, flags=re.S)


def scale_table(name: str, k: float):
    def fn(block: str) -> str:
        a, b = table_body(block, name)
        return block[:a] + scale_values(block[a:b], k) + block[b:]
    return fn


def swap_tables(x: str, y: str):
    def fn(block: str) -> str:
        a1, b1 = table_body(block, x)
        a2, b2 = table_body(block, y)
        tx, ty = block[a1:b1], block[a2:b2]
        tx2, ty2 = ty.replace(f" {y} (", f" {x} ("), tx.replace(f" {x} (", f" {y} (")
        if a1 < a2:
            return block[:a1] + tx2 + block[b1:a2] + ty2 + block[b2:]
        return block[:a2] + ty2 + block[b2:a1] + tx2 + block[b1:]
    return fn


class Agreement(unittest.TestCase):
    """The build ran the bench over its own output and every entry agrees; reports/independent.csv is
    committed as regenerated; every figure and every Liberty entry type is compared."""

    @classmethod
    def setUpClass(cls):
        cls.out, cls.res = library()
        cls.rows = _rows((cls.out / "reports" / "independent.csv").read_text())

    def test_the_build_ran_it_and_every_entry_agrees(self):
        checks = self.res.checks().get(compare.SUBJECT, [])
        self.assertTrue(checks, "the build did not run the independent bench")
        self.assertIn(compare.SUBJECT, self.res.judged())
        self.assertEqual([c.detail for c in checks if not c.passed], [])
        self.assertGreater(len(self.rows), 500)
        self.assertEqual([r for r in self.rows if r["pass"] != "yes"], [])
        assert_committed_equal(self, self.out, ["reports/independent.csv"])

    def compared(self, source: str, subject: str, corner: str, entry) -> bool:
        return any(r["source"] == source and r["subject"] == subject and r["corner"] == corner and entry(r["entry"])
                   for r in self.rows)

    def test_every_table_figure_at_tt_and_the_slow_corner(self):
        figures = {"reports/cml.csv": ("swing_mv", "tail_ua", "delay_ps", "fmax_ghz", "area_um2"),
                   "reports/tall.csv": ("area_um2", "delay_ps", "energy_fj", "leakage_nw"),
                   "reports/compare.csv": ("ref_area_um2", "ref_delay_ps", "ref_fmax_ghz", "ref_supply_ua_at_1ghz")}
        for source, cols in figures.items():
            for row in _rows((self.out / source).read_text()):
                if row["corner"] not in CORNERS:
                    continue
                subject = row.get("reference") or row["cell"]
                for col in cols:
                    if row[col]:
                        with self.subTest(source=source, cell=subject, corner=row["corner"], column=col):
                            self.assertTrue(self.compared(source, subject, row["corner"],
                                                          lambda e, col=col: e.split(" ")[0] == col))
        for source in ("reports/cml_dc.csv", "reports/tall_dc.csv"):
            for row in _rows((self.out / source).read_text()):
                if row["corner"] in CORNERS or row["corner"] == "ss/tt":
                    with self.subTest(source=source, cell=row["cell"], quantity=row["quantity"]):
                        self.assertTrue(any(r["source"] == source and r["subject"] == row["cell"]
                                            and r["entry"] == row["quantity"] for r in self.rows))

    def test_every_liberty_entry_type_of_every_cell(self):
        for source in (TYP, SLOW):
            lib = liberty_text.library((self.out / source).read_text())
            corner = "typ" if "_typ_" in source else "slow"
            for cell in lib.all("cell"):
                name = cell.args[0]
                kinds = set()
                if "cell_leakage_power" in cell.attrs:
                    kinds.add("cell_leakage_power")
                if any("when" in g.attrs for g in cell.all("leakage_power")):
                    kinds.add("leakage_power")
                for pin in cell.all("pin"):
                    kinds |= {a for a in ("capacitance", "rise_capacitance", "fall_capacitance") if a in pin.attrs}
                    if "function" in pin.attrs:
                        kinds.add("function")
                    for t in pin.all("timing"):
                        kinds |= {"timing_type"} | ({"timing_sense"} if "timing_sense" in t.attrs else set())
                        for g in t.groups:
                            kinds.add(f"{t.attrs['timing_type'].split('_')[0]} {g.name}"
                                      if g.name.endswith("constraint") else g.name)
                    for p in pin.all("internal_power"):
                        kinds |= {g.name for g in p.groups}
                for kind in sorted(kinds):
                    with self.subTest(source=source, cell=name, entry=kind):
                        self.assertTrue(self.compared(source, name, corner, lambda e, k=kind: re.search(
                            r"(^|\s)%s(\s|$)" % re.escape(k), e) is not None))


class PlantedFaults(unittest.TestCase):
    """Each fault of the issue on a damaged copy of the build's output: the entry it damages fails,
    and nothing else does."""

    def assert_caught(self, comps: list, subject: str, entry_has: str, others_pass: bool = True):
        bad = failing(comps)
        self.assertTrue(any(c.subject == subject and entry_has in c.entry for c in bad),
                        f"not caught: {subject} {entry_has}")
        if others_pass:
            self.assertEqual([f"{c.subject} {c.corner} {c.entry}" for c in bad
                              if not (c.subject == subject and entry_has in c.entry)], [])

    def test_liberty_cell_rise_and_cell_fall_swapped(self):
        root = damaged("swap", {TYP: in_cell("tall_inv_1", swap_tables("cell_rise", "cell_fall"))})
        comps = [c for c in liberty_timing.comparisons(inputs(root, "swap")) if c.source == TYP]
        self.assert_caught(comps, "tall_inv_1", "cell_")

    def test_liberty_timing_sense_flipped(self):
        root = damaged("sense", {TYP: in_cell("tall_inv_1", lambda b: b.replace(
            "timing_sense : negative_unate;", "timing_sense : positive_unate;"))})
        comps = [c for c in liberty_timing.comparisons(inputs(root, "sense")) if c.source == TYP]
        self.assert_caught(comps, "tall_inv_1", "timing_sense")

    def test_liberty_rise_transition_halved(self):
        root = damaged("transition", {TYP: in_cell("tall_dff_samp", scale_table("rise_transition", 0.5))})
        comps = [c for c in liberty_timing.comparisons(inputs(root, "transition")) if c.source == TYP]
        self.assert_caught(comps, "tall_dff_samp", "rise_transition")

    def test_liberty_setup_the_minimum_where_the_maximum_belongs(self):
        """tall_dff_samp's setup with the minimum of its two edges' values (the data falling) written
        for the data rising: a minimum over the states where their maximum belongs."""
        def fn(block: str) -> str:
            m = re.search(r"timing_type : setup_rising;\n(.*?)\n      \}\n", block, re.S)
            vals = {k: float(v) for k, v in re.findall(r"(rise|fall)_constraint \(scalar\) \{\s*values \(\"([-\d.e]+)\"\)",
                                                         m.group(1))}
            low = min(vals.values())
            self.assertLess(low, vals["rise"])
            seg = re.sub(r"(rise_constraint \(scalar\) \{\s*values \(\")[-\d.e]+", rf"\g<1>{low:g}", m.group(1))
            return block[:m.start(1)] + seg + block[m.end(1):]
        root = damaged("setup", {TYP: in_cell("tall_dff_samp", fn)})
        comps = [c for c in liberty_timing.comparisons(inputs(root, "setup")) if c.source == TYP]
        self.assert_caught(comps, "tall_dff_samp", "setup rise_constraint")

    def test_liberty_tables_removed(self):
        """tall_inv_1's cell_fall and tall_dff_samp's setup fall_constraint removed: each is a failed
        entry (reported none), and nothing else fails (before, an arc without a table was not compared)."""
        def drop(name: str, after: str = ""):
            def fn(block: str) -> str:
                start = block.index(after) if after else 0
                m = re.search(r"^ +%s \(scalar\) \{[^\n]*\}\n" % name, block[start:], re.M)
                a, b = (m.start(), m.end()) if m else table_body(block[start:], name)
                return block[:start + a] + block[start + b:]
            return fn
        root = damaged("tables", {TYP: lambda t: in_cell("tall_dff_samp", drop("fall_constraint", "setup_rising"))(
            in_cell("tall_inv_1", drop("cell_fall"))(t))})
        comps = [c for c in liberty_timing.comparisons(inputs(root, "tables")) if c.source == TYP]
        bad = failing(comps)
        self.assertEqual(sorted((c.subject, c.entry.split()[0] + " " + c.entry.split()[1], c.reported) for c in bad),
                         [("tall_dff_samp", "setup fall_constraint", None), ("tall_inv_1", "cell_fall A->Y", None)])

    def test_liberty_timing_groups_removed(self):
        """tall_tdc_vn's INF->OUTF arc (a second output) and tall_arb's hold group removed whole, tables
        and all: each is a failed entry (timing arc ..., reported none), nothing else fails (before,
        the arcs were planned from the file, and a missing group went unseen)."""
        def drop(pin: str, related: str, kind: str):
            def fn(block: str) -> str:
                p = block.index(f"    pin ({pin}) {{")
                for m in re.finditer(r"^      timing \(\) \{\n", block[p:], re.M):
                    a = p + m.start()
                    depth, b = 0, a
                    for b in range(a, len(block)):
                        depth += {"{": 1, "}": -1}.get(block[b], 0)
                        if depth == 0 and block[b] == "}":
                            break
                    group = block[a:b + 2]
                    if f'related_pin : "{related}";' in group and f"timing_type : {kind};" in group:
                        return block[:a] + block[b + 2:]
                raise AssertionError((pin, related, kind))
            return fn
        root = damaged("groups", {TYP: lambda t: in_cell("tall_arb", drop("B", "A", "hold_rising"))(
            in_cell("tall_tdc_vn", drop("OUTF", "INF", "combinational"))(t))})
        comps = [c for c in liberty_timing.comparisons(inputs(root, "groups")) if c.source == TYP]
        self.assertEqual(sorted((c.subject, c.entry, c.reported) for c in failing(comps)),
                         [("tall_arb", "timing arc A->B hold_rising", "none"),
                          ("tall_tdc_vn", "timing arc INF->OUTF combinational", "none")])

    def test_liberty_pin_capacitance_doubled(self):
        root = damaged("cap", {TYP: in_cell("tall_inv_1", lambda b: re.sub(
            r"(\n      capacitance : )([\d.e-]+);", lambda m: f"{m.group(1)}{float(m.group(2)) * 2:g};", b, count=1))})
        comps = [c for c in tall_figures.comparisons(inputs(root, "cap")) if c.source == TYP]
        self.assert_caught(comps, "tall_inv_1", "A capacitance")

    def test_leakage_read_from_an_unsettled_transient(self):
        """tall_dff_samp's cell_leakage_power replaced by the old method's reading, the supply power
        2.0-2.5 ns after the last clock edge taken as settled: read by a copy of the bench's code with
        the patch tests/cases/unsettled_leakage.patch (a deliberate test bug) applied by this test."""
        out, _ = library()
        bug = patched_module("silink.crosscheck.tall_decks", ROOT / "tests" / "cases" / "unsettled_leakage.patch",
                             workdir() / "patched" / "unsettled_leakage")
        early, _ = bug.settled_leakage_nw(inputs(out, "unsettled"), "tall_dff_samp", "typ")
        built = float(liberty_text.library((out / TYP).read_text()).need("cell", "tall_dff_samp")
                      .attrs["cell_leakage_power"])
        self.assertGreater(early, 4 * built)              # the transient, not the settled leakage
        root = damaged("leak", {TYP: in_cell("tall_dff_samp", lambda b: re.sub(
            r"cell_leakage_power : [\d.e-]+;", f"cell_leakage_power : {early:.5g};", b))})
        comps = [c for c in tall_figures.comparisons(inputs(root, "leak")) if c.source == TYP]
        self.assert_caught(comps, "tall_dff_samp", "cell_leakage_power")

    def _cml(self, tag: str, rel: str, cell: str, corner: str, col: str, k: float) -> list:
        fn = csv_edit("cell", cell, corner, col, lambda v: f"{float(v) * k:.2f}")
        return cml_figures.comparisons(inputs(damaged(tag, {rel: fn}), tag))

    def test_cml_swing_doubled(self):
        self.assert_caught(self._cml("swing", "reports/cml.csv", "cml_latch", "tt", "swing_mv", 2.0),
                           "cml_latch", "swing_mv")

    def test_cml_fmax_halved(self):
        self.assert_caught(self._cml("fmax", "reports/cml.csv", "cml_dffm", "ss", "fmax_ghz", 0.5),
                           "cml_dffm", "fmax_ghz")

    def test_cml_fmax_zeroed(self):
        """A rate written as 0 (what the search gives when no rate holds, as cml_dff's at ss) where the
        criterion holds at 0.5 GHz."""
        self.assert_caught(self._cml("fmax0", "reports/cml.csv", "cml_dffm", "ss", "fmax_ghz", 0.0),
                           "cml_dffm", "fmax_ghz")

    def test_cml_figures_left_empty(self):
        """Issue "The LEF pin check passes an empty LEF, ..." (every gate on input it cannot read): a
        figure the cell has, left empty (cml_buf's delay at tt, a kit reference's rate at ss in every
        row that repeats it), fails as a comparison of nothing, and only it; one the cell has not
        (cml_term50's delay) is not compared."""
        def empty(key: str, subject: str, corner: str, col: str):
            return csv_edit(key, subject, corner, col, lambda v: "")
        root = damaged("emptied", {"reports/cml.csv": empty("cell", "cml_buf", "tt", "delay_ps"),
                                   "reports/compare.csv": empty("reference", "sg13g2_xor2_1", "ss", "ref_fmax_ghz")})
        comps = cml_figures.comparisons(inputs(root, "emptied"))
        bad = failing(comps)
        self.assertEqual(sorted((c.subject, c.corner, c.entry, c.reported, c.independent) for c in bad),
                         [("cml_buf", "tt", "delay_ps", None, None), ("sg13g2_xor2_1", "ss", "ref_fmax_ghz", None, None)])
        self.assertIn("reports/cml.csv cml_term50 tt delay_ps", cml_figures.NOT_COMPARED)
        self.assertNotIn("reports/cml.csv cml_buf tt delay_ps", cml_figures.NOT_COMPARED)
        self.assertEqual(sorted(c.check().detail.split(" (")[0] for c in bad),
                         ["reports/cml.csv: none, independent none ps", "reports/compare.csv: none, independent none GHz"])

    def test_cml_figures_unreadable(self):
        """reports/cml.csv with a figure that is no number, a column renamed, a built cell's rows
        removed, or no row at all: the bench stops with an error naming it."""
        def sub(a: str, b: str, count: int = 1):
            return lambda text: text.replace(a, b, count)
        cases = {"number": (sub("\ncml_buf,tt,", "\ncml_buf,tt,x"), "cml_buf tt swing_mv: 'x[0-9.]+' is not a number"),
                 "column": (sub("delay_ps", "delay_pss"), "has no column delay_ps"),
                 "rows": (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("cml_latch,")) + "\n",
                          "has no row for cml_latch"),
                 "header only": (lambda t: t.splitlines()[0] + "\n", "holds no row")}
        for tag, (fn, said) in cases.items():
            with self.subTest(tag):
                with self.assertRaisesRegex(SilinkError, said):
                    cml_figures.comparisons(inputs(damaged(f"unreadable_{tag}", {"reports/cml.csv": fn}),
                                                   f"unreadable_{tag}"))

    def test_kit_reference_delay_halved(self):
        self.assert_caught(self._cml("refdelay", "reports/compare.csv", "cml_xor2", "tt", "ref_delay_ps", 0.5),
                           "sg13g2_xor2_1", "ref_delay_ps")



def fault(name: str) -> SilinkError:
    return SilinkError(f"deliberate test fault: the bench cannot measure {name}")


def failed_measurements(tag: str, tall: tuple = (), cml: tuple = (), refs: tuple = ()) -> tuple[Path, object]:
    """(a copy of the shared build's output, its Result) as the build leaves them when the benches of
    the tall cells `tall`, the CML cells `cml` and the kit references `refs` raise a SilinkError: their
    measurements are what flow.build.measure_cell and kit_reference.run_all then return
    (tall_function.failed, bench.failed), the tables and Liberty files written from them by the
    build's own writers (output.tall_tables, output.cml_tables)."""
    out, res = library()
    r = copy.copy(res)
    r.measured = {**res.measured, **{n: tall_function.failed(fault(n)) for n in tall},
                  **{n: bench.failed(fault(n), ("tt", "ss", "ff")) for n in cml}}
    r.references = {**res.references, **{n: bench.failed(fault(n), bench.RATE_CORNERS) for n in refs}}
    files = {**output.tall_tables(r, out), **output.cml_tables(r, out)}
    return damaged(tag, {rel: (lambda _, t=text: t) for rel, text in files.items()
                         if text != (out / rel).read_text()}), r


def empty_figures(source: str, subject: str, corners, columns) -> list[tuple]:
    return [(source, subject, c, col, None, None) for c in corners for col in columns]


class FailedMeasurement(unittest.TestCase):
    """Issue "A failed tall-cell measurement ends the build in a ValueError and writes nothing": a
    cell whose bench fails is a failed `measure` check of the cell (the build's output and
    reports/unmet.csv); its rows state their corner's conditions and leave every figure empty; the
    independent bench reads them and fails exactly the figures the cell has (left empty) and its
    Liberty cells (missing), and nothing else."""

    def expected(self, name: str) -> list[tuple]:
        """The failed entries of a tall cell whose measurement failed."""
        figures = [c for c in tall_figures.COLUMNS if c != "area_um2" and tall_figures.has(name, c)]
        libs = [(lib, name, key, "cell_leakage_power", None, None) for lib, key in ((TYP, "typ"), (SLOW, "slow"))]
        return empty_figures("reports/tall.csv", name, CORNERS, figures) + (libs if figures else [])

    @staticmethod
    def failed_entries(comps: list) -> list[tuple]:
        return sorted((c.source, c.subject, c.corner, c.entry, c.reported, c.independent) for c in failing(comps))

    def test_each_tall_cell_failed_alone(self):
        """Every tall cell in turn (the device-less ones too: their deviceless check is their
        measurement): the build writes its rows with the corner's conditions, and the bench fails
        exactly its figures (none for a cell with only an area), all other entries pass."""
        _, res = library()
        for name in [n for n in res.phys if n.startswith("tall_")]:
            with self.subTest(name):
                root, r = failed_measurements(f"failed_{name}", tall=(name,))
                rows = [x for x in _rows((root / "reports/tall.csv").read_text()) if x["cell"] == name]
                self.assertEqual([(x["corner"], x["vdd_v"], x["temp_c"], x["function"]) for x in rows],
                                 [("tt", "1.20", "25", "FAIL"), ("ss", "1.08", "125", "FAIL")])
                self.assertEqual([x for x in rows if any(x[c] for c in ("delay_ps", "energy_fj", "leakage_nw"))], [])
                self.assertIn(f"{name}: measure failed: {fault(name)}", r.failures())
                comps = tall_figures.comparisons(inputs(root, f"failed_{name}"))
                self.assertEqual(self.failed_entries(comps), sorted(self.expected(name)))

    def test_cells_of_both_libraries_and_a_kit_reference_failed_together(self):
        """A flip-flop, a tie, the DCO (its tall_dc.csv rows gone), a CML latch, a CML flip-flop (in
        compare.csv and cml_variants.csv too) and the kit reference sg13g2_xor2_1 failed in one build:
        every part of the bench runs and fails exactly their figures; the build's failures and
        reports/unmet.csv name each failed measurement."""
        tall, cml, refs = ("tall_dff_samp", "tall_tiehi", "tall_dco_cs"), ("cml_latch", "cml_dff"), ("sg13g2_xor2_1",)
        root, r = failed_measurements("failed_together", tall, cml, refs)
        comps = crosscheck.comparisons(inputs(root, "failed_together"), say=lambda _: None)
        want = [e for n in tall for e in self.expected(n)]
        want += [e for n in cml for e in empty_figures("reports/cml.csv", n, CORNERS,
                                                       ("swing_mv", "tail_ua", "delay_ps", "fmax_ghz"))]
        want += empty_figures("reports/compare.csv", "sg13g2_xor2_1", CORNERS,
                              ("ref_delay_ps", "ref_fmax_ghz", "ref_supply_ua_at_1ghz"))
        self.assertEqual(self.failed_entries(comps), sorted(want))
        unmet_text = output.unmet_text(r, lambda rel: (root / rel).read_text() if (root / rel).is_file() else None,
                                       library()[0])
        for n in tall + cml + refs:
            self.assertIn(f"{n}: measure failed: {fault(n)}", r.failures())
            self.assertIn(f"{n}: measure failed: {fault(n)}", unmet_text)

    def test_the_rows_of_the_issue(self):
        """The rows the build wrote before (vdd_v and temp_c empty too, as
        `tall_dff_samp,tt,,,105.84,,,,,0,pass,clean,FAIL`) for tall_dff_samp, tall_arb and tall_div2,
        their Liberty cells gone: no error; their conditions, figures and Liberty cells fail."""
        cells = ("tall_dff_samp", "tall_arb", "tall_div2")

        def rows(text: str) -> str:
            for name in cells:
                for col in ("vdd_v", "temp_c", "delay_arc", "delay_ps", "energy_fj", "leakage_nw"):
                    for corner in CORNERS:
                        text = csv_edit("cell", name, corner, col, lambda v: "")(text)
            return text
        edits = {"reports/tall.csv": rows,
                 "reports/tall_dc.csv": lambda t: "".join(x for x in t.splitlines(True)
                                                          if x.split(",")[0] not in cells)}
        for lib in (TYP, SLOW):
            edits[lib] = lambda t: re.sub(r"^  cell \((%s)\) \{\n.*?^  \}\n" % "|".join(cells), "", t,
                                          flags=re.S | re.M)
        root = damaged("issue_rows", edits)
        self.assertIn("\ntall_dff_samp,tt,,,105.84,,,,,0,pass,clean,pass\n", (root / "reports/tall.csv").read_text())
        comps = tall_figures.comparisons(inputs(root, "issue_rows"))
        want = [e for n in cells for e in self.expected(n)]
        want += [("reports/tall.csv", n, c, f"vdd_v, temp_c (as {lib})", None, cond)
                 for n in cells for c, lib, cond in (("tt", TYP, "1.2 V, 25 C"), ("ss", SLOW, "1.08 V, 125 C"))]
        self.assertEqual(self.failed_entries(comps), sorted(want))

    def test_one_row_or_value_just_off(self):
        """One item off, the rest as built: each fails alone. A row's supply or temperature one step
        (the file's precision) above or below its corner's; a figure the cell has left empty; a
        tall_dc.csv value left empty (tall_figures' and liberty_timing's rows), a cml_dc.csv one."""
        cases = {"vdd high": ("reports/tall.csv", csv_edit("cell", "tall_inv_1", "tt", "vdd_v", lambda v: "1.21"),
                              "tall_inv_1", "tt", "vdd_v, temp_c"),
                 "vdd low": ("reports/tall.csv", csv_edit("cell", "tall_arb", "ss", "vdd_v", lambda v: "1.07"),
                             "tall_arb", "ss", "vdd_v, temp_c"),
                 "temp high": ("reports/tall.csv", csv_edit("cell", "tall_div2", "ss", "temp_c", lambda v: "126"),
                               "tall_div2", "ss", "vdd_v, temp_c"),
                 "temp low": ("reports/tall.csv", csv_edit("cell", "tall_tielo", "tt", "temp_c", lambda v: "24"),
                              "tall_tielo", "tt", "vdd_v, temp_c"),
                 "energy empty": ("reports/tall.csv", csv_edit("cell", "tall_tdc_vn", "ss", "energy_fj", lambda v: ""),
                                  "tall_tdc_vn", "ss", "energy_fj"),
                 "leakage empty": ("reports/tall.csv", csv_edit("cell", "tall_tiehi", "tt", "leakage_nw", lambda v: ""),
                                   "tall_tiehi", "tt", "leakage_nw")}
        for tag, (rel, fn, subject, corner, entry) in cases.items():
            with self.subTest(tag):
                comps = tall_figures.comparisons(inputs(damaged(f"off_{tag}", {rel: fn}), f"off_{tag}"))
                self.assertEqual([(c.subject, c.corner, c.entry.split(" (")[0]) for c in failing(comps)],
                                 [(subject, corner, entry)])
        for tag, (rel, cell, quantity, part) in {
                "dco": ("reports/tall_dc.csv", "tall_dco_cs", "f_code3_mhz", tall_figures.comparisons),
                "setup": ("reports/tall_dc.csv", "tall_dff_samp", "setup_D_rise_ps", liberty_timing.comparisons),
                "cml": ("reports/cml_dc.csv", "cml_latch", "delay_CK_fall_ps", cml_quantities.comparisons)}.items():
            with self.subTest(f"{tag} value empty"):
                root = damaged(f"dc_{tag}", {rel: lambda t, q=quantity, c=cell: re.sub(
                    r"^(%s,ss,%s,)[^,]*," % (c, q), r"\1,", t, flags=re.M)})
                self.assertEqual([(c.source, c.subject, c.corner, c.entry, c.reported) for c in failing(
                    part(inputs(root, f"dc_{tag}")))], [(rel, cell, "ss", quantity, None)])

    def test_tables_it_cannot_read(self):
        """reports/tall.csv or tall_dc.csv that the bench cannot read: an error naming it."""
        sub = lambda a, b: (lambda t: t.replace(a, b, 1))      # noqa: E731
        tall = {"number": (sub("\ntall_inv_1,tt,1.20,25,15.12,A->Y,", "\ntall_inv_1,tt,1.20,25,15.12,A->Y,x"),
                           "tall_inv_1 tt delay_ps: 'x[0-9.]+' is not a number"),
                "conditions": (sub("\ntall_inv_1,tt,1.20,", "\ntall_inv_1,tt,1.2O,"), "vdd_v: '1.2O' is not a number"),
                "column": (sub("energy_fj", "energy_fjx"), "has no column energy_fj"),
                "rows": (lambda t: "".join(x for x in t.splitlines(True) if not x.startswith("tall_buf_1,")),
                         "has no row for tall_buf_1, built"),
                "corner": (lambda t: "".join(x for x in t.splitlines(True) if not x.startswith("tall_inv_1,ss,")),
                           "has no row for tall_inv_1 ss$"),
                "stray corner": (lambda t: t + "tall_inv_1,ff,1.32,-40,15.12,,,,,0,pass,clean,pass\n",
                                 "rows at corner ff, of which no Liberty file is"),
                "figure it has not": (sub("\ntall_tap,tt,1.20,25,9.07,,", "\ntall_tap,tt,1.20,25,9.07,,1.0"),
                                      "tall_tap tt: delay_ps is filled, but the cell has no such figure"),
                "arc": (sub("\ntall_inv_1,tt,1.20,25,15.12,A->Y,", "\ntall_inv_1,tt,1.20,25,15.12,A->Q,"),
                        "delay_arc 'A->Q' is no arc"),
                "header only": (lambda t: t.splitlines(True)[0], "holds no row")}
        dc = {"quantity": (sub(",cap_A_ff,", ",cap_A_fF,"), "quantity 'cap_A_fF' is none"),
              "value": (sub(",f_code3_mhz,", ",f_code3_mhz,~"), "f_code3_mhz: '~[0-9.]+' is not a number"),
              "corner": (sub("\ntall_dco_cs,ss,f_code3", "\ntall_dco_cs,fs,f_code3"), "corner 'fs' is not"),
              "ratio corners": (lambda t: re.sub(r",ss/tt,lsb_ratio,", ",ss,lsb_ratio,", t, count=1),
                                "corner 'ss' is not two corners"),
              "pin": (sub("tall_buf_1,tt,cap_A_ff", "tall_buf_1,tt,cap_Y_ff"), "Y is no input pin"),
              "column": (sub("quantity", "quantiti"), "has no column quantity")}
        for rel, cases in (("reports/tall.csv", tall), ("reports/tall_dc.csv", dc)):
            for tag, (fn, said) in cases.items():
                with self.subTest(f"{rel} {tag}"):
                    root = damaged(f"unread_{tag}", {rel: fn})
                    with self.assertRaisesRegex(SilinkError, said):
                        tall_figures.comparisons(inputs(root, f"unread_{tag}"))
        with self.subTest("tall_dc.csv setup row at an unknown corner"):
            root = damaged("unread_setup", {"reports/tall_dc.csv": sub("\ntall_dff_samp,tt,setup_D_rise_ps,",
                                                                       "\ntall_dff_samp,fs,setup_D_rise_ps,")})
            with self.assertRaisesRegex(SilinkError, "corner 'fs' is none of the Liberty files'"):
                liberty_timing.comparisons(inputs(root, "unread_setup"))


if __name__ == "__main__":
    unittest.main()
