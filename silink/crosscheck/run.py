"""The independent bench over a build's output: every reported figure and every Liberty entry type
re-measured (cml_figures: reports/cml.csv and compare.csv; cml_quantities: reports/cml_dc.csv;
liberty_timing: the Liberty timing entries and the setup/hold rows of tall_dc.csv; tall_figures:
the Liberty capacitance, leakage and power entries, reports/tall.csv and the rest of tall_dc.csv),
at tt and the slow corner, and written as reports/independent.csv."""
from __future__ import annotations

import csv
import io
import sys
import time

from silink.crosscheck import cml_figures, cml_quantities, liberty_timing, tall_figures
from silink.crosscheck.compare import COLUMNS, Comparison
from silink.crosscheck.inputs import Inputs

PARTS = (("reports/cml.csv, reports/compare.csv", cml_figures.comparisons),
         ("reports/cml_dc.csv", cml_quantities.comparisons),
         ("Liberty timing, setup/hold", liberty_timing.comparisons),
         ("Liberty capacitance, leakage, power; reports/tall.csv, tall_dc.csv", tall_figures.comparisons))


def comparisons(inp: Inputs, say=print) -> list[Comparison]:
    """Every comparison of the four parts, in their order (progress printed by `say`)."""
    out: list[Comparison] = []
    for k, (what, fn) in enumerate(PARTS, 1):
        t0 = time.monotonic()
        got = fn(inp)
        bad = sum(not c.passed for c in got)
        say(f"silink: independent bench {k}/{len(PARTS)} ({what}): {len(got)} entries, {bad} disagree, "
            f"{time.monotonic() - t0:.0f} s")
        sys.stdout.flush()
        out += got
    return out


def table_text(comps: list[Comparison]) -> str:
    buf = io.StringIO()
    w = csv.DictWriter(buf, fieldnames=COLUMNS, lineterminator="\n")
    w.writeheader()
    for c in comps:
        w.writerow(c.row())
    return buf.getvalue()
