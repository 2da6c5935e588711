"""The one list of figures not yet met (reports/unmet.csv, silink.targets) and `make release`, which
refuses while the list holds a row."""
from __future__ import annotations

import csv
import io
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from silink import release, targets, views
from silink.pdk import SilinkError

from .support import ROOT


def tables(**over) -> targets.Tables:
    """Tables holding nothing unless given: targets reading a missing table are not judged."""
    t = targets.Tables(cml=[], variants=[], block=None, block_ran=False)
    for k, v in over.items():
        setattr(t, k, v)
    return t


class Block:
    def __init__(self, setup, hold):
        self.slack_max, self.slack_min = setup, hold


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
        rows, unknown = targets.target_rows(tables(block=Block(-0.001, 0.001), block_ran=True,
                                                   cml=[], variants=[]))
        figures = {r["figure"]: r for r in rows}
        setup = next(f for f in figures if "setup slack at the DCO" in f)
        self.assertEqual(figures[setup]["measured"], "-0.001")
        self.assertFalse(any("hold slack at the DCO" in f for f in figures))
        # targets reading tables this build did not have are not judged: their old rows stay
        self.assertTrue(any("toggle-rate ratio" in f for f in unknown))

    def test_not_measured_targets_are_listed(self):
        rows, _ = targets.target_rows(tables())
        nm = [r for r in rows if r["measured"] == targets.NOT_MEASURED]
        self.assertTrue(any("slow_1p08V_125C" in r["figure"] for r in nm))
        for r in nm:
            self.assertIsNone(next(t for t in targets.targets() if t.figure == r["figure"]).read)

    def test_old_rows_kept_only_for_what_was_not_evaluated(self):
        old = [{"figure": "tdc_block worst setup slack at the DCO's period (typical Liberty)", "target": ">= 0",
                "measured": "-0.26", "unit": "ns", "where": "x"},
               {"figure": "cml_buf: swing tt failed: 250 mV", "target": "pass", "measured": "FAIL", "unit": "",
                "where": "make (the build's checks)"},
               {"figure": "cml_dff: swing tt failed: 250 mV", "target": "pass", "measured": "FAIL", "unit": "",
                "where": "make (the build's checks)"}]
        got = [r["figure"] for r in targets.unmet_rows(tables(), [], old, rebuilt={"cml_buf"})]
        self.assertIn(old[0]["figure"], got)            # block not run: its row stays
        self.assertNotIn(old[1]["figure"], got)         # cml_buf rebuilt and passing: gone
        self.assertIn(old[2]["figure"], got)            # cml_dff not rebuilt: stays

    def test_failed_checks_are_rows(self):
        rows = targets.unmet_rows(tables(), ["cml_buf: swing tt failed: 290.0 mV, stated 300"], [], set())
        self.assertEqual(rows[-1]["figure"], "cml_buf: swing tt failed: 290.0 mV, stated 300")
        text = views.csv_text(targets.COLUMNS, rows)
        self.assertEqual(list(csv.DictReader(io.StringIO(text)))[-1]["figure"], rows[-1]["figure"])


def git(repo: Path, *args: str) -> None:
    subprocess.run(["git", "-C", str(repo), "-c", "user.name=t", "-c", "user.email=t@t", *args], check=True,
                   capture_output=True)


class Release(unittest.TestCase):
    def test_refusal_names_every_row(self):
        rows = [{"figure": "a figure", "target": ">= 1", "measured": "0.5", "unit": "", "where": "w"},
                {"figure": "another", "target": "<= 2", "measured": "3", "unit": "ps", "where": "w"}]
        why = release.refusal(rows)
        self.assertIn("2 unmet figures", why)
        for r in rows:
            self.assertIn(r["figure"], why)
        self.assertIsNone(release.refusal([]))

    def _repo(self, d: Path, rows: list[dict]) -> Path:
        (d / "reports").mkdir(parents=True)
        (d / "reports" / "unmet.csv").write_text(views.csv_text(targets.COLUMNS, rows))
        git(d, "init", "-q")
        git(d, "add", ".")
        git(d, "commit", "-q", "-m", "r")
        return d

    def test_cut_refuses_with_a_row_and_releases_without(self):
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            row = {"figure": "tdc_block worst hold slack", "target": ">= 0", "measured": "-0.8", "unit": "ns",
                   "where": "w"}
            repo = self._repo(d / "one", [row])
            with self.assertRaisesRegex(SilinkError, "(?s)release refused: .*tdc_block worst hold slack"):
                release.cut(repo, d / "out1")
            self.assertFalse((d / "out1").exists() and any((d / "out1").iterdir()))
            # an uncommitted edit does not unblock it: the commit's list counts
            (repo / "reports" / "unmet.csv").write_text(views.csv_text(targets.COLUMNS, []))
            with self.assertRaises(SilinkError):
                release.cut(repo, d / "out1")
            empty = self._repo(d / "none", [])
            self.assertTrue(release.cut(empty, d / "out2").exists())

    def test_make_release_on_this_commit(self):
        """`make release` itself: refused, naming every row, while HEAD's list holds one."""
        rows = release.committed_unmet(ROOT)
        r = subprocess.run(["make", "-s", "release", f"PY={sys.executable}", "JOBS=1"], cwd=ROOT,
                           capture_output=True, text=True)
        if rows:
            self.assertNotEqual(r.returncode, 0, r.stdout)
            for row in rows:
                self.assertIn(row["figure"], r.stdout + r.stderr)
        else:
            self.assertEqual(r.returncode, 0, r.stdout + r.stderr)


class CommittedList(unittest.TestCase):
    def test_columns(self):
        self.assertEqual(targets.read(ROOT / "reports" / "unmet.csv", missing_ok=True)[:0], [])
        with (ROOT / "reports" / "unmet.csv").open() as f:
            self.assertEqual(next(csv.reader(f)), targets.COLUMNS)


if __name__ == "__main__":
    unittest.main()
