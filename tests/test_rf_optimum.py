"""The shared case c-rf-optimum: R_F values of cml_mux2fb that an R_F sweep over the length alone (at
1 um wide) never tried, with a higher DC gain than the R_F drawn then and no hysteresis. The drawn
R_F must be at the highest DC gain free of hysteresis at tt, ss and ff (README, the cell table and
the cml_mux2fb paragraph; Sano et al., II.A Selector IC: "R_F was designed so as to maximize the DC
gain"), to the sweep's stated resolution."""
from __future__ import annotations

import csv
import re
import unittest
from pathlib import Path

from silink.cml.cells import cml_mux2fb
from silink.crosscheck import cml_quantities
from silink.kit import corners, netlist
from silink.limits import gates

from .support import library, workdir
from .test_independent import damaged, failing, inputs

CASE = Path(__file__).parent / "fixtures" / "c-rf-optimum"     # copied from ../shared/cases
NETLISTS = ("cml_mux2fb_rf_w2.cdl", "cml_mux2fb_rf_w4.cdl")


def rf_of(sch: netlist.Subckt) -> tuple[float, float]:
    """(w, l) in um of RF1, which RF2 must equal."""
    rf = [(round(d.um("w"), 4), round(d.um("l"), 4)) for d in sch.devices if d.name in ("RF1", "RF2")]
    if len(rf) != 2 or rf[0] != rf[1]:
        raise AssertionError(f"{sch.name}: RF1 and RF2 are not two equal rppd: {rf}")
    return rf[0]


def with_rf(cell, w: float, l: float) -> netlist.Subckt:
    """The built cell's own schematic with RF1 and RF2 w x l, nothing else changed."""
    text, n = re.subn(r"(?m)^(RF[12] \S+ \S+ \S+ rppd) w=\S+ l=\S+", rf"\1 w={w:g}u l={l:g}u", cell.schematic())
    if n != 2:
        raise AssertionError(f"{cell.name}: its schematic has {n} R_F lines, not RF1 and RF2")
    return netlist.parse(text)


class RfOptimumCase(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.out, cls.res = library()
        cls.cell = cls.res.phys["cml_mux2fb"].cell
        cls.bias = cls.res.phys["cml_bias"].pex
        with open(CASE / "expected.csv", newline="") as f:
            cls.expected = list(csv.DictReader(f))
        cls.case = {n: netlist.parse((CASE / n).read_text()) for n in NETLISTS}

    def gains(self, cells: dict, tag: str) -> dict:
        """label -> corner -> {gain, hysteresis_mv}, by the product's own select-path bench."""
        got: dict = {lb: {} for lb in cells}
        for corner in corners.CML:
            for lb, g in cml_mux2fb.select_gains(cells, workdir() / "rf_optimum", corner, self.bias, tag).items():
                got[lb][corner] = g
        return got

    def test_the_case_netlists_measure_as_the_case_says(self):
        """The case's two netlists as given (the cell as it was drawn then, R_F widened), measured by
        the product's bench: each DC gain within gates.XC_RATIO of the case's own deck, no hysteresis."""
        got = self.gains(self.case, "case")
        rows = [r for r in self.expected if r["netlist"] in NETLISTS]
        self.assertEqual(len(rows), 6)
        for r in rows:
            with self.subTest(netlist=r["netlist"], corner=r["corner"]):
                self.assertEqual(rf_of(self.case[r["netlist"]]), (float(r["rf_w_um"]), float(r["rf_l_um"])))
                g = got[r["netlist"]][r["corner"]]
                self.assertTrue(gates.XC_RATIO.passes(g["gain"], float(r["dc_gain"])), f"{g} against {r}")
                self.assertTrue(gates.HYSTERESIS.passes(g["hysteresis_mv"]), g)

    def test_no_r_f_of_the_case_beats_the_drawn_one(self):
        """The case's R_F sizes (and the one drawn when it was filed), put into the built cell's own
        schematic, and the R_F one and two resolution steps (RF_FINEST) either side of the drawn one:
        any that is free of hysteresis at every corner and has a higher DC gain than the drawn R_F at
        tt, ss or ff lies within one step of it (the sweep's resolution); the drawn one is free of
        hysteresis."""
        drawn = cml_mux2fb.drawn_rf(self.cell.p)
        steps = (-2, -1, 1, 2)
        sizes = {rf_of(s) for s in self.case.values()} | {(1.0, 0.5)}
        sizes |= {cml_mux2fb.rf_geometry(cml_mux2fb.rf_octave(drawn) + k * cml_mux2fb.RF_FINEST) for k in steps}
        self.assertEqual(len(sizes), 3 + len(steps))
        cells = {"drawn": self.cell.sch, **{rf: with_rf(self.cell, *rf) for rf in sizes}}
        got = self.gains(cells, "sizes")

        def clean(lb):
            return all(gates.HYSTERESIS.passes(g["hysteresis_mv"]) for g in got[lb].values())
        self.assertTrue(clean("drawn"), got["drawn"])
        for rf in sizes:
            beats = [k for k, g in got[rf].items() if g["gain"] > got["drawn"][k]["gain"]]
            with self.subTest(rf=rf, beats=beats, measured=got[rf]):
                if clean(rf) and beats:
                    self.assertLessEqual(abs(cml_mux2fb.rf_octave(rf) - cml_mux2fb.rf_octave(drawn)),
                                         cml_mux2fb.RF_FINEST + 0.002)

    def test_the_build_holds_the_drawn_r_f_to_the_sweep(self):
        check = {c.name: c for c in self.res.measured["cml_mux2fb"].checks}["R_F at the DC-gain optimum"]
        self.assertTrue(check.passed, check.detail)
        old = cml_mux2fb.CmlMux2Fb(**{**vars(self.cell.p), "rf_w": 1.0, "rf_l": 0.5})
        self.assertFalse(old.rf_check(cml_mux2fb.drawn_rf(self.cell.p), ("tt", "ss", "ff")).passed)


class PlantedRows(unittest.TestCase):
    """The independent bench on damaged copies of the build's reports/cml_dc.csv: the R_F sweep's rows
    each fail alone where one is off (its decks are the build's: no new run)."""

    @classmethod
    def setUpClass(cls):
        cls.out, cls.res = library()
        w, l = cml_mux2fb.drawn_rf(cls.res.phys["cml_mux2fb"].cell.p)
        cls.drawn = cml_mux2fb.rf_label((w, l))
        rows = cls.res.measured["cml_mux2fb"].dc
        cls.latching = next(r["quantity"] for r in rows if r["corner"] == "tt" and not r["pass"]
                            and r["quantity"].startswith("select_hysteresis_mv_rf_"))

    def failed(self, tag: str, quantity: str, value) -> list:
        def edit(text: str) -> str:
            return re.sub(r"^(cml_mux2fb,tt,%s,)([^,]*)," % re.escape(quantity),
                          lambda m: f"{m.group(1)}{value(float(m.group(2)))},", text, flags=re.M)
        comps = cml_quantities.comparisons(inputs(damaged(tag, {"reports/cml_dc.csv": edit}), tag))
        return [(c.subject, c.corner, c.entry) for c in failing(comps)]

    def test_each_row_off(self):
        limit = gates.HYSTERESIS.high
        cases = {"drawn gain halved": (f"select_dc_gain_{self.drawn}", lambda v: v / 2),
                 "drawn gain doubled": (f"select_dc_gain_{self.drawn}", lambda v: v * 2),
                 "conventional gain doubled": ("select_dc_gain_conventional", lambda v: v * 2),
                 "drawn hysteresis at the limit": (f"select_hysteresis_mv_{self.drawn}", lambda v: limit),
                 "latching hysteresis under the limit": (self.latching, lambda v: limit * (1 - 1e-3))}
        for tag, (quantity, value) in cases.items():
            with self.subTest(tag):
                self.assertEqual(self.failed(tag.replace(" ", "_"), quantity, value), [("cml_mux2fb", "tt", quantity)])


if __name__ == "__main__":
    unittest.main()
