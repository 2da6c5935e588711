"""The CML set's acceptance checks (issue 3), the swing at the kit's slow corner (the shared case
c-cml-slow-swing), and damaged copies that each check must catch."""
from __future__ import annotations

import csv
import re
import unittest
from pathlib import Path

from silink import libraries
from silink.acceptance import product
from silink.characterize import bench, cml_function
from silink.crosscheck import cml_common
from silink.cml.cells import cml_mux2fb
from silink.cml.cells.cml_mux2 import CmlMux2
from silink.kit import corners
from silink.limits import gates
from silink.signoff import damage, extraction

from .support import assert_listed, library, workdir

LOGIC = ("cml_latch", "cml_dff", "cml_dffm", "cml_mux2", "cml_xor2", "cml_bbpd")
SLOW_CASE = Path(__file__).parent / "fixtures" / "c-cml-slow-swing"     # copied from ../shared/cases


def checks(res, cell):
    return {c.name: c for c in res.measured[cell].checks}


def nets(netlist: Path, cell: str) -> set[str]:
    """The nets the devices of subcircuit `cell` of an extracted netlist connect (read by the
    independent bench's own netlist reader)."""
    return {n for line in cml_common.subckt(netlist, cell)[1] if (d := cml_common.x_device(line)) for n in d[1]}


def passes_or_listed(test, out: Path, cell: str, check) -> None:
    """A check passes, or it is a row of the list (support.assert_listed)."""
    if not check.passed:
        assert_listed(test, out, [product.check_text(cell, check)])


class Acceptance(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.out, cls.res = library()

    def test_every_cml_cell_reaches_its_swing_at_tt_and_ff_and_is_judged_at_ss(self):
        """At tt and ff (1.2 V, 27 C) every swing check passes; at ss, the kit's slow corner, every cell
        has its swing check too, and one that fails is a row of the list (class SlowCorner)."""
        for cell, m in self.res.measured.items():
            if not cell.startswith("cml_") or cell.startswith(("cml_term", "cml_bias")):
                continue                             # the tall CMOS library: tests/test_tall.py
            names = checks(self.res, cell)
            for corner in ("tt", "ff", "ss"):
                swing = [c for n, c in names.items() if n.startswith("swing") and n.endswith(corner)]
                with self.subTest(cell=cell, corner=corner):
                    self.assertTrue(swing, "no swing check")
                    for c in swing:
                        if corner == "ss":
                            passes_or_listed(self, self.out, cell, c)
                        else:
                            self.assertTrue(c.passed, c.detail)

    def test_logic_cells_match_their_verilog_models(self):
        for cell in LOGIC:
            for corner in ("tt", "ss", "ff"):
                c = checks(self.res, cell)[f"function {corner}"]
                self.assertTrue(c.passed, c.detail)
                self.assertIn(".v", c.detail)

    def test_merged_dff_currents_and_reduced_slave_swing(self):
        for corner in ("tt", "ss"):
            for name in (f"currents {corner}", f"swing ratio {corner}"):
                c = checks(self.res, "cml_dffm")[name]
                self.assertTrue(c.passed, c.detail)

    def test_bbpd_gives_the_right_sign(self):
        for corner in ("tt", "ss"):
            for name in (f"sign data_early {corner}", f"sign data_late {corner}"):
                c = checks(self.res, "cml_bbpd")[name]
                self.assertTrue(c.passed, c.detail)


    def test_feedback_selector_r_f_is_the_swept_optimum(self):
        c = checks(self.res, "cml_mux2fb")["R_F at the DC-gain optimum"]
        self.assertTrue(c.passed, c.detail)
        gains = {r["quantity"]: r["value"] for r in self.res.measured["cml_mux2fb"].dc if r["corner"] == "tt"}
        drawn = f"select_dc_gain_{cml_mux2fb.rf_label(cml_mux2fb.drawn_rf(self.res.phys['cml_mux2fb'].cell.p))}"
        self.assertGreater(gains[drawn], gains["select_dc_gain_conventional"])

    def test_dco_oscillates_and_tunes_at_tt_and_ss(self):
        for corner in ("tt", "ss"):
            for name in (f"oscillates {corner}", f"tuning {corner}"):
                c = checks(self.res, "cml_dco4")[name]
                self.assertTrue(c.passed, c.detail)
        self.assertTrue(checks(self.res, "cml_dco4")["swing tt"].passed)      # at ss: SlowCorner

    def test_c2c_duty_cycle(self):
        for corner in ("tt", "ss"):
            c = checks(self.res, "cml_c2c")[f"duty cycle {corner}"]
            self.assertTrue(c.passed, c.detail)

    def test_comparison_tables(self):
        compare = (self.out / "reports/compare.csv").read_text().splitlines()
        for cell, ref in (("cml_mux2", "sg13g2_mux2_1"), ("cml_mux2fb", "sg13g2_mux2_1"),
                          ("cml_xor2", "sg13g2_xor2_1"), ("cml_dff", "sg13g2_dfrbp_1"),
                          ("cml_dffm", "sg13g2_dfrbp_1")):
            for corner in ("tt", "ss"):
                row = [r for r in compare if r.startswith(f"{cell},{ref},{corner},")]
                self.assertEqual(len(row), 1, (cell, corner))
                self.assertTrue(all(row[0].split(",")), f"empty column in {row[0]}")
        variants = (self.out / "reports/cml_variants.csv").read_text()
        for cell in ("cml_dffm,cml_dff,tt", "cml_mux2fb,cml_mux2,tt", "cml_dffm,cml_dff,ss"):
            self.assertIn(cell, variants)
        for ref, m in self.res.references.items():
            for c in m.checks:
                self.assertTrue(c.passed, f"{ref}: {c.detail}")


class SlowCorner(unittest.TestCase):
    """The shared case c-cml-slow-swing: the CML bench corner ss is the kit's slow corner (mos_ss,
    res_wcs, cap_wcs at 1.08 V and 125 C), every CML bench deck at ss runs there, and the swing and
    I_ref checks at ss give the case's verdicts on values within 5 % of its independent measurement
    (made on the layouts this design still draws); a miss is a row of the list."""

    @classmethod
    def setUpClass(cls):
        cls.out, cls.res = library()
        with open(SLOW_CASE / "expected.csv", newline="") as f:
            cls.case = list(csv.DictReader(f))

    def test_ss_is_the_kit_slow_corner(self):
        ss = corners.CML["ss"]
        self.assertEqual((corners.SECTIONS[ss.models], ss.vdd, ss.temp),
                         (("mos_ss", "res_wcs", "cap_wcs"), 1.08, 125.0))
        self.assertEqual(ss, corners.CORNERS["slow"])        # the slow Liberty's corner

    def test_every_ss_deck_runs_at_the_slow_corner(self):
        """Every deck the CML benches and the independent bench wrote at ss: the slow models at 125 C,
        every supply source at 1.08 V."""
        build_dir = self.out / "build"
        decks = [p for c in self.res.measured if c.startswith("cml_") for p in (build_dir / c / "sim").rglob("ss/*.sp")]
        decks += list((build_dir / "ref").glob("*/sim/ss/*.sp"))                   # the kit references
        ind = build_dir / "independent"
        decks += list(ind.glob("*/ss/*/*.sp")) + list(ind.glob("*_ss_*/*.sp"))
        self.assertGreater(len(decks), 100)
        supplied = 0
        for p in decks:
            text = p.read_text()
            with self.subTest(deck=str(p.relative_to(build_dir))):
                self.assertIn(".lib cornerMOSlv.lib mos_ss", text)
                self.assertIn(".lib cornerRES.lib res_wcs", text)
                self.assertIn(".temp 125\n", text)
                supplies = re.findall(r"^V(?:dd|dut)\s+\S+\s+0\s+(\S+)", text, re.M | re.I)
                if supplies:                                 # a termination deck has no supply
                    supplied += 1
                    self.assertEqual({float(v) for v in supplies}, {1.08})
        self.assertGreater(supplied, 100)

    def _measured(self, cell: str, condition: str) -> float:
        rows = self.res.measured[cell]
        if cell == "cml_dco4":
            ua = re.search(r"ICTL (\d+) uA", condition).group(1)
            got = [r["value"] for r in rows.dc if r["corner"] == "ss" and re.fullmatch(
                rf"swing_mv_ctl_\w+_{ua}ua", r["quantity"])]
        else:
            got = [r["swing_mv" if cell != "cml_bias" else "tail_ua"] for r in rows.rows if r["corner"] == "ss"]
        self.assertEqual(len(got), 1, f"{cell} {condition}: no single value at ss")
        return got[0]

    def test_the_case_verdicts_at_the_slow_corner(self):
        for row in self.case:
            cell = row["cell"]
            cls = libraries.CELLS[cell]
            g = gates.iref(cls) if cell == "cml_bias" else gates.swing(cls, "ss")
            with self.subTest(cell=cell, condition=row["condition"]):
                got = self._measured(cell, row["condition"])
                want = float(row["measured"])
                self.assertLessEqual(abs(got - want), 0.05 * want, f"{got:.1f} against the case's {want}")
                self.assertEqual(g.low, float(row["stated_min (mV unless said)"]))
                self.assertEqual("holds" if g.passes(got) else "fails", row["verdict"], f"{got:.1f}")
                check = checks(self.res, cell)["iref ss" if cell == "cml_bias" else "swing ss"]
                if row["verdict"] == "fails":
                    self.assertFalse(check.passed, check.detail)
                    self.assertIn("slow_1p08V_125C", check.detail)
                    self.assertIn("below the minimum", check.detail)
                passes_or_listed(self, self.out, cell, check)


class DamagedCopies(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.out, cls.res = library()
        cls.pex = {n: p.pex for n, p in cls.res.phys.items()}
        cls.dir = workdir() / "cml_damage"

    def test_dffm_with_its_raised_bias_cut_fails_the_swing_check(self):
        """The mission's acceptance, "cutting the raised-bias connection must fail the swing check",
        on the built cml_dffm: a copy of its layout with RLS bypassed (a Metal1 strap over it joins
        its two ends, damage.device_bypassed: the slave loads straight on VDD, the cut as the cell's
        docstring defines it), extracted as the build extracts. At every corner the swing-ratio and
        current checks fail it, where the build's own runs of the intact cell pass them."""
        built, d = self.res.phys["cml_dffm"], self.dir / "dffm_cut"
        d.mkdir(parents=True, exist_ok=True)
        cut = d / "cml_dffm.gds"
        damage.device_bypassed(built.gds, cut, built.builder.devices["RLS"])
        pex = dict(self.pex, cml_dffm=extraction.extract(cut, "cml_dffm", d / "pex"))
        intact, bypassed = (len(nets(p, "cml_dffm")) for p in (built.pex, pex["cml_dffm"]))
        self.assertEqual(bypassed, intact - 1)          # VSL is now VDD
        ctx = bench.Context(pex, d / "sim")
        for corner in corners.CML:
            got = {c.name: c for c in built.cell.corner_extras(ctx, corner).checks}
            for name in (f"swing ratio {corner}", f"currents {corner}"):
                with self.subTest(corner=corner, check=name):
                    self.assertTrue(checks(self.res, "cml_dffm")[name].passed, "the intact cell fails it")
                    self.assertFalse(got[name].passed, got[name].detail)

    def test_selector_with_select_and_data_swapped_fails_the_function_check(self):
        mux = CmlMux2()
        bad = damage.swap_ports(self.pex["cml_mux2"], self.dir.parent / "mux2_swapped.spice", "cml_mux2",
                                {"SP": "AP", "SN": "AN"})
        ctx = bench.Context(dict(self.pex, cml_mux2=bad), self.dir / "mux_swap")
        r = cml_function.run(ctx, mux, "tt", mux.function_stimulus(cml_function.SLOW_PERIOD), "swapped")
        self.assertTrue(r.errors(), "the swapped selector still matched its model")
        good = checks(self.res, "cml_mux2")["function tt"]      # the build's own run of the intact cell
        self.assertTrue(good.passed, good.detail)


if __name__ == "__main__":
    unittest.main()
