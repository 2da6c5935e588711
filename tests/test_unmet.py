"""The one list of what is not met (reports/unmet.csv, silink.acceptance.targets): targets, parts of the product
not yet built and failed checks; no build drops a row it did not re-judge; `make release` cuts a
commit only when its list is empty and equal to the one a fresh full build of it regenerates."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import unittest
from pathlib import Path
from unittest import mock

from silink.acceptance import product, targets, unmet
from silink.blocks import tdc
from silink.errors import SilinkError
from silink.flow import output, release
from silink.limits import gate
from silink.views import csv_tables

from .support import ROOT, fake_block, library, workdir

HEADER = ",".join(targets.COLUMNS) + "\n"


def tables(**over) -> targets.Tables:
    """Tables holding nothing unless given."""
    t = targets.Tables(cml=[], variants=[], block=None, block_ran=False)
    for k, v in over.items():
        setattr(t, k, v)
    return t


def facts(files: dict[str, str] | None = None, checks: dict | None = None, judged: set | None = None,
          subjects: set | None = None, tabs: targets.Tables | None = None) -> targets.Build:
    """A build as the list judges it, from what a test gives: the files of its output, its checks by
    subject (judged: all of them unless given), the subjects there are (output.subjects() unless given)."""
    files, checks = files or {}, checks or {}
    return targets.Build(tabs or tables(), checks, set(checks) if judged is None else judged, files.get,
                         output.subjects() if subjects is None else subjects)


def ok(name: str) -> gate.Check:
    return gate.Check(name, True, "fine", ("x",))


def bad(name: str) -> gate.Check:
    return gate.Check(name, False, "250 mV, stated 300", ("x",))


def check_row(subject: str, name: str) -> dict:
    return product.check_row(subject, bad(name))


def block(setup: float, hold: float, period: float | None = 4.182, dco: float | None = 4.182, found=()):
    """A block result (support.fake_block): its slacks, timed at `period` ns where the DCO's period is
    `dco` ns, with its constraints' differences from the spec `found` (None: not compared)."""
    return fake_block(slack_max=setup, slack_min=hold, clocks={} if period is None else {tdc.CLOCK: period},
                      dco_period_ns=dco, constraint_problems=None if found is None else list(found))


def by_figure(rows: list[dict]) -> dict[str, dict]:
    return {r["figure"]: r for r in rows}


SETUP = "tdc_block worst setup slack at the DCO's period (typical Liberty)"
BUF_DELAY = "cml_buf delay at tt"


class Targets(unittest.TestCase):
    def test_every_target_just_past_its_limit_is_unmet_and_just_inside_met(self):
        for t in targets.targets():
            step = max(abs(t.limit) * 1e-3, 1e-3)          # 0.1 %, or 1 ps / 0.001 of a unit at a zero limit
            past, inside = (t.limit - step, t.limit + step) if t.op == ">=" else (t.limit + step, t.limit - step)
            with self.subTest(t.figure):
                self.assertFalse(t.met(past), past)
                self.assertTrue(t.met(inside), inside)
                self.assertTrue(t.met(t.limit))

    def test_block_slack_rows(self):
        rows = by_figure(unmet.target_rows(tables(block=block(-0.001, 0.001), block_ran=True)))
        self.assertEqual(rows[SETUP]["measured"], "-0.001")
        self.assertFalse(any("hold slack at the DCO" in f for f in rows))

    def test_block_slack_not_at_the_dcos_period_stays_listed(self):
        """The issue "Nothing checks the TDC block's SDC" (#56): the block timed at twice the DCO's
        period met its slack, and the setup row left the list. Timed at any other period (double,
        1 ps either side, none), met or not, before or after the DCO's, both rows stay, not measured."""
        hold = "tdc_block worst hold slack at the DCO's period (typical Liberty)"
        cases = [((8.364, 4.182, ()), "OpenSTA timed the block with clock dco at 8.364 ns"),
                 ((4.183, 4.182, ()), "clock dco at 4.183 ns"), ((4.181, 4.182, ()), "clock dco at 4.181 ns"),
                 ((4.182, 8.364, ()), "code 0, tt: 8.364 ns"), ((None, 4.182, ()), "with no clock dco"),
                 ((4.182, None, ()), "no DCO period given"),
                 ((4.182, 4.182, ["block 'set_load [all_outputs]': the spec says 0.005"]), "constraints differ"),
                 ((4.182, 4.182, None), "not compared with the spec")]
        for (period, dco, found), why in cases:
            for slack in (1.79, -0.3):
                for old in (None, [], [targets.targets()[0].row("-0.3")]):
                    with self.subTest(why, slack=slack, old=old):
                        rows = by_figure(unmet.target_rows(tables(block=block(slack, slack, period, dco, found),
                                                                  block_ran=True), old))
                        for figure in (SETUP, hold):
                            self.assertTrue(rows[figure]["measured"].startswith(targets.NOT_MEASURED + " ("),
                                            rows.get(figure))
                            self.assertIn(why, rows[figure]["measured"])
        rows = by_figure(unmet.target_rows(tables(block=block(1.79, 1.79, 4.182, 4.182), block_ran=True)))
        self.assertNotIn(SETUP, rows)                       # at the DCO's period a met slack leaves the list

    def test_a_target_not_evaluated_keeps_its_old_row_and_only_that(self):
        old = [targets.targets()[0].row("-0.26")]
        self.assertEqual(old[0]["figure"], SETUP)
        got = by_figure(unmet.target_rows(tables(), old))          # the block did not run
        self.assertEqual(got[SETUP]["measured"], "-0.26")
        self.assertFalse(any("hold slack at the DCO's" in f for f in got))    # not in the old list: it was met
        fresh = by_figure(unmet.target_rows(tables(), None))      # no old list: nothing to keep
        self.assertTrue(fresh[SETUP]["measured"].startswith(targets.NOT_MEASURED + " (not evaluated"))

    def test_a_figure_missing_from_the_tables_is_not_measured_never_a_stale_number(self):
        row = {"cell": "cml_buf", "corner": "tt", "delay_ps": "25.64"}
        old = [next(t for t in targets.targets() if t.figure == BUF_DELAY).row("25.64")]
        self.assertEqual(by_figure(unmet.target_rows(tables(cml=[row]), old))[BUF_DELAY]["measured"], "25.64")
        for cml in ([], [{**row, "delay_ps": ""}]):                 # the row deleted; its value emptied
            for prev in (old, [], None):
                with self.subTest(rows=len(cml), old=prev):
                    got = by_figure(unmet.target_rows(tables(cml=cml), prev))
                    self.assertEqual(got[BUF_DELAY]["measured"], targets.NO_VALUE)

    def test_a_ratio_over_a_zero_rate_is_undefined_and_says_why(self):
        fig = "cml_dffm / cml_dff toggle-rate ratio at slow_1p08V_125C"
        variants = [{"cell": "cml_dffm", "conventional": "cml_dff", "corner": "ss", "fmax_ratio": ""}]
        cml = [{"cell": "cml_dffm", "corner": "ss", "fmax_ghz": "2.32"}, {"cell": "cml_dff", "corner": "ss", "fmax_ghz": "0"}]
        got = by_figure(unmet.target_rows(tables(cml=cml, variants=variants)))[fig]["measured"]
        self.assertEqual(got, "undefined: cml_dff meets its rate criterion at no rate at ss (fmax_ghz 0; cml_dffm: 2.32)")
        cml[1]["fmax_ghz"] = ""                    # a missing rate is no value, never undefined
        self.assertEqual(by_figure(unmet.target_rows(tables(cml=cml, variants=variants)))[fig]["measured"],
                         targets.NO_VALUE)

    def test_not_measured_targets_are_listed(self):
        nm = [r for r in unmet.target_rows(tables()) if r["measured"] == targets.NOT_MEASURED]
        self.assertTrue(any("slow_1p08V_125C" in r["figure"] for r in nm))
        for r in nm:
            self.assertIsNone(next(t for t in targets.targets() if t.figure == r["figure"]).read)


class Sources(unittest.TestCase):
    def test_every_row_names_its_source_by_title_and_only_open_issue_numbers(self):
        open_numbers = {i.number for i in targets.ISSUES if i.open}
        titles = [i.title for i in targets.ISSUES] + [targets.SANO, targets.ECL]
        rows = [t.row("x") for t in targets.targets()] + [p.row("x") for p in product.parts()]
        for r in rows:
            with self.subTest(r["figure"]):
                self.assertTrue(any(t in r["where"] for t in titles), r["where"])
                self.assertLessEqual({int(n) for n in re.findall(r"\(#(\d+)\)", r["where"])}, open_numbers)
                self.assertNotRegex(r["where"], r"issue #\d")     # a number alone: gone when the issue ends

    def test_parts_are_declared_with_evidence_written_and_checks_passed(self):
        names = [p.name for p in product.parts()]
        self.assertEqual(len(names), len(set(names)))
        self.assertFalse(set(names) & {t.figure for t in targets.targets()})
        for p in product.parts():
            with self.subTest(p.name):
                self.assertTrue(any(isinstance(e, (product.File, product.Row)) for e in p.evidence), "no file")
                self.assertTrue(any(isinstance(e, product.Passed) for e in p.evidence), "no check")

    def test_the_parts_the_product_lacks_are_declared(self):
        text = "\n".join(p.name for p in product.parts())
        for c in ("cml_dco4 ring", "tall_dco_cs ring", "8 cml_dff", "8 cml_dffm", "8 tall_dff_samp"):
            self.assertEqual(len(re.findall(rf"supply noise: .*{c}\b", text)), 2, c)    # ripple and tap current
        for want in ("sg13g2_io pads", "seal ring", "chain of cml_dff", "chain of cml_dffm", "chain of tall_dff_samp",
                     "TDC stages", "Alexander detector", "both decks", "antenna", "density", "kit LVS",
                     "cml_dco4 ring frequency extracted from the chip GDS at typ",
                     "tall_dco_cs ring frequency extracted from the chip GDS at slow",
                     "ECL latch", "ECL master-slave DFF", "offset diode", "Cherry-Hooper", "headroom of every stack",
                     "cml_dff input sensitivity", "cml_dffm clock phase margin", "cml_buf Monte-Carlo",
                     "cml_latch Monte-Carlo", "cml_dff Monte-Carlo", "fast_1p32V_m40C (mos_ff",
                     "tall_inv_2", "tall_inv_4", "tall_buf_2", "tall_buf_4", "hold-fixing", "clock buffer",
                     "silink_tall.cdl", "silink_tall.spice", "silink_tall.v", "silink_cml.cdl", "silink_cml.spice",
                     "silink_cml.v"):
            self.assertIn(want, text)


PART = product.Part("a part", "a source", (product.File("reports/p.md"), product.Passed("cml_buf")))


class Parts(unittest.TestCase):
    def rows(self, b: targets.Build, old=None) -> list[dict]:
        with mock.patch.object(unmet, "parts", lambda: [PART]):
            return unmet.part_rows(b, old)

    def test_a_part_declared_built_whose_report_is_missing_stays_not_built(self):
        got = self.rows(facts({}, {"cml_buf": [ok("swing tt")]}))
        self.assertEqual([r["measured"] for r in got], [targets.NOT_BUILT])
        self.assertIn("reports/p.md", got[0]["where"])

    def test_a_part_whose_check_fails_stays_in(self):
        got = self.rows(facts({"reports/p.md": "x"}, {"cml_buf": [ok("function tt"), bad("swing tt")]}))
        self.assertEqual(len(got), 1)
        self.assertEqual(got[0]["measured"], "not built (failed: cml_buf: swing tt failed: 250 mV, stated 300)")

    def test_a_part_with_its_evidence_and_passing_checks_leaves(self):
        self.assertEqual(self.rows(facts({"reports/p.md": "x"}, {"cml_buf": [ok("swing tt")]})), [])

    def test_a_part_whose_checks_did_not_run_keeps_its_old_state(self):
        b = facts({"reports/p.md": "x"}, {"cml_buf": [ok("swing tt")]}, judged=set())
        self.assertEqual(self.rows(b, [PART.row(targets.NOT_BUILT)])[0]["measured"], targets.NOT_BUILT)
        self.assertEqual(self.rows(b, []), [])                                  # it was built
        self.assertTrue(self.rows(b, None)[0]["measured"].startswith(targets.NOT_BUILT + " (not judged"))

    def test_a_check_nothing_makes_and_a_check_of_no_such_name_are_missing(self):
        nothing = product.Part("p", "s", (product.File("reports/p.md"), product.Passed("chip")))
        with mock.patch.object(unmet, "parts", lambda: [nothing]):
            self.assertEqual(unmet.part_rows(facts({"reports/p.md": "x"}), [])[0]["measured"], targets.NOT_BUILT)
        named = product.Passed("cml_buf", "fast")
        self.assertEqual(named.judge(facts({}, {"cml_buf": [ok("swing tt")]}))[0], product.MISSING)
        self.assertEqual(named.judge(facts({}, {"cml_buf": [ok("swing fast")]}))[0], product.BUILT)

    def test_row_and_file_evidence(self):
        row = product.Row("t.csv", (("cell", "a"), ("corner", "typ")), ("v",))
        for text, state in (("cell,corner,v\na,typ,1\n", product.BUILT), ("cell,corner,v\na,typ,\n", product.MISSING),
                            ("cell,corner,v\na,slow,1\n", product.MISSING), ("cell,corner\na,typ\n", product.MISSING)):
            with self.subTest(text=text):
                self.assertEqual(row.judge(facts({"t.csv": text}))[0], state)
        self.assertEqual(row.judge(facts({}))[0], product.MISSING)
        f = product.File("lib/x.lef", r"^MACRO tall_inv_2$")
        self.assertEqual(f.judge(facts({"lib/x.lef": "MACRO tall_inv_2\n"}))[0], product.BUILT)
        self.assertEqual(f.judge(facts({"lib/x.lef": "MACRO tall_inv_20\n"}))[0], product.MISSING)


class FailedChecks(unittest.TestCase):
    SEEDED = [check_row("abutment array", "kit DRC"), check_row("tall abutment array", "kit DRC"),
              check_row("block", "kit LVS"), check_row("sg13g2_mux2_1", "function tt"),
              check_row("cml_dff", "LEF pins")]

    def test_rows_of_subjects_not_judged_stay_and_judged_ones_are_replaced(self):
        old = self.SEEDED + [check_row("cml_term50", "kit DRC"), check_row("cml_buf", "swing tt")]
        b = facts({}, {"cml_term50": [ok("kit DRC")], "cml_buf": [bad("swing ss")]})
        rows, _ = unmet.unmet_rows(b, old)
        got = [r["figure"] for r in rows if r["target"] == "pass"]
        self.assertEqual(got, [r["figure"] for r in self.SEEDED] + ["cml_buf: swing ss failed: 250 mV, stated 300"])

    def test_rows_nothing_makes_stay_in_a_partial_build_and_leave_a_full_one(self):
        stale = [{"figure": "cml_gone: swing tt failed", "target": "pass", "measured": "FAIL", "unit": "",
                  "where": "make (check of cml_gone)"},
                 {"figure": "an old target", "target": ">= 1", "measured": "0.5", "unit": "", "where": "w"}]
        partial = facts({}, {"cml_buf": [ok("swing tt")]})
        rows, notes = unmet.unmet_rows(partial, stale)
        self.assertEqual([r for r in rows if r in stale], stale)
        full = facts({}, {s: [ok("x")] for s in output.subjects()})
        rows, notes = unmet.unmet_rows(full, stale)
        self.assertFalse([r for r in rows if r in stale])
        self.assertEqual(len(notes), 2)

    def test_the_subject_is_read_back_from_where(self):
        r = check_row("tall abutment array", "kit DRC")
        self.assertEqual(product.check_subject(r), "tall abutment array")
        self.assertEqual(unmet.parse(csv_tables.csv_text(targets.COLUMNS, [r]), "x"), [r])


class Parse(unittest.TestCase):
    def test_the_header_is_required_even_without_rows(self):
        self.assertEqual(unmet.parse(HEADER, "x"), [])
        for text, why in (("", "is empty"), ("\n", "is empty"), ("cml_dff area is met\n", "is not the header"),
                          ("figure,target,measured\n", "is not the header"),
                          (HEADER + "a,b,c\n", "has 3 fields")):
            with self.subTest(text=text):
                with self.assertRaisesRegex(SilinkError, why):
                    unmet.parse(text, "x")


def git(repo: Path, *args: str) -> str:
    r = subprocess.run(["git", "-C", str(repo), "-c", "user.name=t", "-c", "user.email=t@t", *args],
                       capture_output=True, text=True)
    if r.returncode:
        raise AssertionError(f"git {args}: {r.stderr}")
    return r.stdout


def clone(name: str) -> Path:
    """A scratch clone of this repository's HEAD."""
    d = workdir() / "unmet" / name
    if d.exists():
        shutil.rmtree(d)
    d.parent.mkdir(parents=True, exist_ok=True)
    git(ROOT, "clone", "-q", str(ROOT), str(d))
    return d


def commit(repo: Path, files: dict[str, str]) -> None:
    for rel, text in files.items():
        (repo / rel).parent.mkdir(parents=True, exist_ok=True)
        (repo / rel).write_text(text)
    git(repo, "add", "-A")
    git(repo, "commit", "-q", "-m", "doctored")


def make_release(repo: Path) -> subprocess.CompletedProcess:
    return subprocess.run(["make", "-s", "release", f"PY={sys.executable}", "JOBS=1"], cwd=repo,
                          capture_output=True, text=True)


def archives(repo: Path) -> list[Path]:
    return list((repo / "build" / "release").glob("*.tar.gz"))


# a stand-in project for the fresh build: its `python -m silink build --out OUT` writes OUT's list
STUB = '''import sys
from pathlib import Path
out = Path(sys.argv[sys.argv.index("--out") + 1]) / "reports"
out.mkdir(parents=True)
(out / "unmet.csv").write_text(Path("stub_list.csv").read_text())
'''


class Release(unittest.TestCase):
    def test_refusal_names_every_row(self):
        rows = [{"figure": "a figure", "target": ">= 1", "measured": "0.5", "unit": "", "where": "w"},
                {"figure": "another", "target": "built", "measured": "not built", "unit": "", "where": "w"}]
        why = release.refusal(rows)
        self.assertIn("holds 2 rows", why)
        for r in rows:
            self.assertIn(r["figure"], why)
        self.assertIsNone(release.refusal([]))

    def test_doctored_lists_are_refused(self):
        """Empty, one line of text, header only: the first two for their form (by `make release`), the
        third for differing from the shared full build's list of HEAD."""
        for name, text, why in (("empty", "", "is empty"), ("oneline", "nothing is unmet\n", "is not the header")):
            with self.subTest(name):
                repo = clone(name)
                commit(repo, {"reports/unmet.csv": text})
                r = make_release(repo)
                self.assertNotEqual(r.returncode, 0, r.stdout)
                self.assertIn(why, r.stderr)
                self.assertEqual(archives(repo), [])
        repo = clone("header")
        commit(repo, {"reports/unmet.csv": HEADER})
        regenerated = (library()[0] / targets.UNMET).read_text()
        with self.assertRaises(SilinkError) as e:
            release.cut(repo, repo / "build" / "release", fresh=lambda: regenerated)
        self.assertIn("differs from the list a full build", str(e.exception))
        for r in unmet.parse(regenerated, "shared")[:5]:
            self.assertIn(r["figure"], str(e.exception))
        self.assertEqual(archives(repo), [])

    def _stub(self, name: str, committed: str, regenerated: str) -> Path:
        d = workdir() / "unmet" / name
        if d.exists():
            shutil.rmtree(d)
        d.mkdir(parents=True)
        git(d, "init", "-q")
        commit(d, {"reports/unmet.csv": committed, "stub_list.csv": regenerated, "silink/__init__.py": "",
                   "silink/__main__.py": STUB})
        return d

    def test_the_fresh_build_is_of_a_clean_export(self):
        """The regenerated list comes from the commit's own code and files, never the working tree."""
        repo = self._stub("stub_ok", HEADER, HEADER)
        row = HEADER + "a figure,>= 1,0.5,,w\n"
        (repo / "stub_list.csv").write_text(row)          # uncommitted: the export does not see it
        path = release.cut(repo, repo / "build" / "release")
        self.assertTrue(path.is_file())
        self.assertEqual(release.export(repo, "HEAD", workdir() / "unmet" / "export")
                         .joinpath("stub_list.csv").read_text(), HEADER)
        bad = self._stub("stub_rows", HEADER, row)
        with self.assertRaisesRegex(SilinkError, "(?s)only in the regenerated list.*a figure"):
            release.cut(bad, bad / "build" / "release")
        self.assertEqual(archives(bad), [])

    def test_a_fresh_build_that_stops_is_refused(self):
        repo = self._stub("stub_stops", HEADER, HEADER)
        commit(repo, {"silink/__main__.py": "raise SystemExit(2)\n"})
        with self.assertRaisesRegex(SilinkError, "stopped"):
            release.cut(repo, repo / "build" / "release")

    def test_make_release_on_this_commit(self):
        """`make release` itself: refused, naming every row, while HEAD's list holds one (it equals the
        shared full build's list: tests/test_library.py); released only from an empty list equal to it."""
        rows = release.committed_unmet(ROOT)
        regenerated = (library()[0] / targets.UNMET).read_text()
        self.assertEqual(rows, unmet.parse(regenerated, "shared"))
        if rows:
            r = make_release(ROOT)
            self.assertNotEqual(r.returncode, 0, r.stdout)
            for row in rows:
                self.assertIn(row["figure"], r.stderr)
        else:
            out = workdir() / "unmet" / "release_head"
            self.assertTrue(release.cut(ROOT, out, fresh=lambda: regenerated).is_file())


class CommittedList(unittest.TestCase):
    def test_header_and_rows(self):
        text = (ROOT / targets.UNMET).read_text()
        self.assertTrue(text.startswith(HEADER))
        rows = unmet.parse(text, targets.UNMET)
        not_built = [r for r in rows if r["measured"].startswith(targets.NOT_BUILT)]
        self.assertEqual(len(not_built), len([p for p in product.parts() if p.name in {r["figure"] for r in rows}]))

    def test_cli_prints_the_list_committed_at_head(self):
        repo = clone("cli")
        (repo / targets.UNMET).write_text(HEADER)            # the working tree's copy emptied, not committed
        r = subprocess.run([sys.executable, "-m", "silink", "unmet"], cwd=repo, capture_output=True, text=True,
                           env={**os.environ, "PDK": "ihp-sg13g2"})
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertEqual(r.stdout, unmet.table_text(release.committed_unmet(ROOT)))


class SharedBuild(unittest.TestCase):
    """The list of the suite's shared full build: every part not built is a row; a part's evidence is
    judged on the build's real output and checks."""

    @classmethod
    def setUpClass(cls):
        cls.out, cls.res = library()
        cls.b = output.facts(cls.res, lambda rel: (cls.out / rel).read_text() if (cls.out / rel).is_file() else None)
        cls.rows = unmet.read(cls.out / targets.UNMET)

    def test_every_part_not_built_is_a_row_and_no_built_one(self):
        listed = by_figure(self.rows)
        for p in product.parts():
            with self.subTest(p.name):
                state, _ = p.judge(self.b)
                self.assertNotEqual(state, product.UNJUDGED)            # a full build judges every part
                self.assertEqual(p.name in listed, state != product.BUILT)
                if p.name in listed:
                    self.assertTrue(listed[p.name]["measured"].startswith(targets.NOT_BUILT))

    def test_parts_on_the_real_build(self):
        # cml_term50: every check of it passes (cml_buf's swing at ss does not)
        built = product.Part("p", "s", (product.File("reports/cells/cml_term50.md"), product.Passed("cml_term50")))
        self.assertEqual(built.judge(self.b), (product.BUILT, ""))
        no_report = product.Part("p", "s", (product.File("reports/cells/cml_none.md"), product.Passed("cml_term50")))
        self.assertEqual(no_report.judge(self.b)[0], product.MISSING)
        failing = targets.Build(self.b.tables, {**self.b.checks,
                                                "cml_term50": self.b.checks["cml_term50"] + [bad("swing tt")]},
                                self.b.judged, self.b.file, self.b.subjects)
        self.assertEqual(built.judge(failing)[0], product.FAILED)

    def test_a_table_row_deleted_turns_its_target_into_not_measured(self):
        cml = (self.out / "reports/cml.csv").read_text()
        self.assertIn("\ncml_buf,tt,", cml)
        cut = "".join(l for l in cml.splitlines(keepends=True) if not l.startswith("cml_buf,tt,"))
        files = {"reports/cml.csv": cut}
        b = output.facts(self.res, lambda rel: files.get(rel) or self.b.file(rel))
        rows, _ = unmet.unmet_rows(b, self.rows)
        self.assertEqual(by_figure(rows)[BUF_DELAY]["measured"], targets.NO_VALUE)


class OneCellBuild(unittest.TestCase):
    """`python -m silink build cml_term50` into a copy of the committed output whose list holds failed
    checks of the library-wide checks and of cells it does not rebuild, and whose cml.csv lost a row."""

    def test_rows_it_did_not_rejudge_survive(self):
        out = workdir() / "unmet" / "one_cell"
        if out.exists():
            shutil.rmtree(out)
        for d in ("lib", "reports"):
            shutil.copytree(ROOT / d, out / d)
        committed = unmet.read(ROOT / targets.UNMET)
        seeded = FailedChecks.SEEDED
        term = check_row("cml_term50", "kit DRC")           # re-judged by this build, and passing: it leaves
        (out / targets.UNMET).write_text(csv_tables.csv_text(targets.COLUMNS, committed + seeded + [term]))
        cml = (out / "reports/cml.csv").read_text()
        (out / "reports/cml.csv").write_text("".join(l for l in cml.splitlines(keepends=True)
                                                     if not l.startswith("cml_buf,tt,")))
        r = subprocess.run([sys.executable, "-m", "silink", "build", "cml_term50", "--out", str(out), "--jobs", "2"],
                           cwd=ROOT, capture_output=True, text=True, env={**os.environ, "PDK": "ihp-sg13g2"})
        self.assertEqual(r.returncode, 0, r.stdout + r.stderr)
        rows = unmet.read(out / targets.UNMET)
        got = by_figure(rows)
        for s in seeded:
            self.assertEqual(got.get(s["figure"]), s)
        self.assertNotIn(term["figure"], got)
        self.assertEqual(got[BUF_DELAY]["measured"], targets.NO_VALUE)
        parts = [r["figure"] for r in committed if r["measured"].startswith(targets.NOT_BUILT)]
        self.assertEqual([f for f in parts if f not in got], [])


if __name__ == "__main__":
    unittest.main()
