"""The independent bench's internal power (crosscheck.tall_figures) over the shared build: every
internal_power table of both Liberty files is compared, and a halved group fails wherever it is.

- Every rise_power and fall_power table of every internal_power group (an output's, per related pin;
  a flip-flop clock pin's fall_power) of both Liberty files has its row in the build's
  reports/independent.csv. Before, only each cell's first arc and the clock pins were compared (19 of
  the 27 tables of each file).
- The shared case c-second-arc-power (tests/fixtures, copied from ../shared/cases, each patch under a
  header saying it is a deliberate test bug; below it the case's file, by inputs.csv's SHA-256): each
  of its three patches, applied by `git apply` to a copy of the build's lib/, fails exactly the halved
  group's rise_power and fall_power at both corners, and nothing else; each patch is the edit
  `halved` makes.
- Every internal_power group of the library, halved alone in both files (the case's edit on every
  other group): its entries fail at both corners and nothing else does.
"""
from __future__ import annotations

import csv
import hashlib
import re
import unittest
from pathlib import Path

from silink.crosscheck import liberty_text, tall_figures
from silink.errors import SilinkError

from .support import apply_test_bug, library
from .test_independent import SLOW, TYP, _rows, damaged, failing, in_cell, inputs, scale_values

CASE = Path(__file__).parent / "fixtures" / "c-second-arc-power"
PATCHES = {"tdc_vn_OUTF_INF_halved.patch": ("tall_tdc_vn", "OUTF", "INF"),
           "arb_QB_A_halved.patch": ("tall_arb", "QB", "A"),
           "tdc_dl_Q_CLK_halved.patch": ("tall_tdc_dl", "Q", "CLK")}      # the case's README


def groups(text: str) -> list[tuple]:
    """(cell, pin, related pin | None, [table names]) of every internal_power group of a Liberty text."""
    return [(g.args[0], p.args[0], ip.attrs.get("related_pin"), [t.name for t in ip.groups])
            for g in liberty_text.library(text).all("cell") for p in g.all("pin") for ip in p.all("internal_power")]


def entry(pin: str, related: str | None, table: str) -> str:
    """The bench's entry of one internal_power table (tall_figures: at 0.05 ns / 20 fF; a clock pin's
    fall_power the clock falling)."""
    return f"{pin} fall_power (clock falling)" if related is None else f"{pin} {table} ({related}) at 0.05 ns/0.02 pF"


def halved(pin: str, related: str | None):
    """An edit of one cell's block: every value of the rise_power and fall_power tables of the
    internal_power group of `pin` with `related` (None: the group without related_pin) times 0.5."""
    def fn(block: str) -> str:
        start = block.index(f"    pin ({pin}) {{")
        for m in re.finditer(r"^      internal_power \(\) \{\n(.*?)^      \}\n", block[start:], re.S | re.M):
            rel = re.search(r'related_pin : "(\w+)";', m.group(1))
            if (rel and rel.group(1)) == related or (rel is None and related is None):
                a, b = start + m.start(), start + m.end()
                return block[:a] + scale_values(block[a:b], 0.5) + block[b:]       # its tables' values only
        raise AssertionError(f"no internal_power group of pin {pin} with related_pin {related}")
    return fn


def failed_entries(comps: list) -> list[tuple]:
    return sorted((c.source, c.subject, c.entry) for c in failing(comps))


def expected(cell: str, pin: str, related: str | None, tables: list) -> list[tuple]:
    return sorted((src, cell, entry(pin, related, t)) for src in (TYP, SLOW) for t in tables)


class Compared(unittest.TestCase):
    def test_every_internal_power_table_of_both_files(self):
        out, _ = library()
        built = _rows((out / "reports" / "independent.csv").read_text())
        rows = {(r["source"], r["subject"], r["entry"]) for r in built}
        for src in (TYP, SLOW):
            with self.subTest(src):
                found = groups((out / src).read_text())
                self.assertEqual(len({(c, p, r) for c, p, r, _ in found}), len(found), "a group named twice")
                self.assertGreaterEqual(len(found), 16)
                tables = [(src, cell, entry(pin, rel, t)) for cell, pin, rel, ts in found for t in ts]
                self.assertEqual([t for t in tables if t not in rows], [], "tables without a row in independent.csv")


class SecondArcCase(unittest.TestCase):
    """The shared case c-second-arc-power: each patch fails its group's entries at both corners."""

    def test_each_patch_is_the_case_file_under_its_header(self):
        with open(CASE / "inputs.csv", newline="") as f:
            digests = {r["file"]: r["sha256"] for r in csv.DictReader(f)}
        self.assertEqual(sorted(digests), sorted(PATCHES))
        self.assertTrue((CASE / "README.md").exists())
        for name, digest in digests.items():
            with self.subTest(name):
                text = (CASE / name).read_text()
                body = text[text.index("--- a/"):]      # the header ends where the case's file begins
                self.assertEqual(hashlib.sha256(body.encode()).hexdigest(), digest)

    def test_each_patch_is_the_halving_of_one_group(self):
        out, _ = library()
        for name, (cell, pin, rel) in PATCHES.items():
            with self.subTest(name):
                root = self.patched(name)
                for src in (TYP, SLOW):
                    self.assertEqual((root / src).read_text(), in_cell(cell, halved(pin, rel))((out / src).read_text()))

    def test_each_patch_fails_its_group_at_both_corners(self):
        for name, (cell, pin, rel) in PATCHES.items():
            with self.subTest(name):
                comps = tall_figures.comparisons(inputs(self.patched(name), f"case_{name}"))
                self.assertEqual(failed_entries(comps), expected(cell, pin, rel, ["rise_power", "fall_power"]))

    def patched(self, name: str) -> Path:
        """A copy of the build's reports/ and lib/ with the case's patch applied (it must apply)."""
        root = damaged(f"case_{name}", {})
        apply_test_bug(CASE / name, root)
        return root


class EveryGroup(unittest.TestCase):
    def test_each_internal_power_group_halved_alone(self):
        out, _ = library()
        for cell, pin, rel, tables in groups((out / TYP).read_text()):
            with self.subTest(cell=cell, pin=pin, related_pin=rel):
                tag = f"halved_{cell}_{pin}_{rel}"
                edit = in_cell(cell, halved(pin, rel))
                comps = tall_figures.comparisons(inputs(damaged(tag, {TYP: edit, SLOW: edit}), tag))
                self.assertEqual(failed_entries(comps), expected(cell, pin, rel, tables))


class Unreadable(unittest.TestCase):
    """An internal_power group the bench has no measurement of is an error naming it, never a skip."""

    def test_groups_it_cannot_measure(self):
        sub = lambda a, b: (lambda t: t.replace(a, b, 1))      # noqa: E731
        group = 'internal_power () {\n        related_pin : "A";\n'
        cases = {"when": ("tall_inv_1", sub(group, group + '        when : "A";\n'), "when 'A'"),
                 "another table": ("tall_inv_1", sub("        rise_power (", "        rise_powr ("),
                                   r"tables \['rise_powr', 'fall_power'\]"),
                 "no table": ("tall_inv_1", lambda b: re.sub(r"(internal_power \(\) \{\n[^\n]*\n).*?(^      \}\n)",
                                                             r"\1\2", b, count=1, flags=re.S | re.M), "tables none"),
                 "no related_pin": ("tall_inv_1", sub(group, "internal_power () {\n"), "an output's power from"),
                 "a data pin's": ("tall_dff_samp", sub("    pin (D) {\n", "    pin (D) {\n      internal_power () {\n"
                                                       "        fall_power (scalar) { values (\"0.01\"); }\n"
                                                       "      }\n"), "pin D internal_power"),
                 "an unknown arc": ("tall_arb", sub('internal_power () {\n        related_pin : "A";',
                                                    'internal_power () {\n        related_pin : "C";'),
                                    "C -> Q is no arc")}
        for tag, (cell, fn, said) in cases.items():
            with self.subTest(tag):
                root = damaged(f"power_{tag}", {TYP: in_cell(cell, fn)})
                with self.assertRaisesRegex(SilinkError, said):
                    tall_figures.comparisons(inputs(root, f"power_{tag}"))


if __name__ == "__main__":
    unittest.main()
