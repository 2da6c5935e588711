"""The CML set's acceptance checks (issue 3), and damaged copies that each check must catch."""
from __future__ import annotations

import unittest

from silink.characterize import bench, cml_function
from silink.cml.cells.cml_dffm import CmlDffm
from silink.cml.cells.cml_mux2 import CmlMux2
from silink.flow import build
from silink.signoff import damage, extraction

from .support import library, workdir

LOGIC = ("cml_latch", "cml_dff", "cml_dffm", "cml_mux2", "cml_xor2", "cml_bbpd")


def checks(res, cell):
    return {c.name: c for c in res.measured[cell].checks}


class Acceptance(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.out, cls.res = library()

    def test_every_cml_cell_reaches_its_swing_at_tt_and_ss(self):
        for cell, m in self.res.measured.items():
            if not cell.startswith("cml_"):          # the tall CMOS library: tests/test_tall.py
                continue
            names = checks(self.res, cell)
            for corner in ("tt", "ss"):
                swing = [c for n, c in names.items() if n.startswith("swing") and n.endswith(corner)]
                if cell.startswith(("cml_term", "cml_bias")):
                    continue
                with self.subTest(cell=cell, corner=corner):
                    self.assertTrue(swing, "no swing check")
                    self.assertTrue(all(c.passed for c in swing), [c.detail for c in swing])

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
        drawn = f"select_dc_gain_rf_{self.res.phys['cml_mux2fb'].cell.p.rf_l:g}um"
        self.assertGreater(gains[drawn], gains["select_dc_gain_conventional"])

    def test_dco_oscillates_and_tunes_at_tt_and_ss(self):
        for corner in ("tt", "ss"):
            for name in (f"oscillates {corner}", f"tuning {corner}", f"swing {corner}"):
                c = checks(self.res, "cml_dco4")[name]
                self.assertTrue(c.passed, c.detail)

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


class DamagedCopies(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.out, cls.res = library()
        cls.pex = {n: p.pex for n, p in cls.res.phys.items()}
        cls.dir = workdir() / "cml_damage"

    def test_dffm_without_its_raised_bias_fails_the_swing_check(self):
        cut = CmlDffm(level_shift=False)
        ph = build.layout(cut, self.dir / "dffm_cut")
        pex = dict(self.pex, cml_dffm=extraction.extract(ph.gds, "cml_dffm", self.dir / "dffm_cut" / "pex"))
        m = cut.corner_extras(bench.Context(pex, self.dir / "dffm_cut" / "sim"), "tt")
        got = {c.name: c for c in m.checks}
        self.assertFalse(got["swing ratio tt"].passed, got["swing ratio tt"].detail)
        self.assertFalse(got["currents tt"].passed, got["currents tt"].detail)

    def test_selector_with_select_and_data_swapped_fails_the_function_check(self):
        mux = CmlMux2()
        bad = damage.swap_ports(self.pex["cml_mux2"], self.dir.parent / "mux2_swapped.spice", "cml_mux2",
                                {"SP": "AP", "SN": "AN"})
        ctx = bench.Context(dict(self.pex, cml_mux2=bad), self.dir / "mux_swap")
        r = cml_function.run(ctx, mux, "tt", mux.function_stimulus(cml_function.SLOW_PERIOD), "swapped")
        self.assertTrue(r.errors(), "the swapped selector still matched its model")
        good = cml_function.run(bench.Context(self.pex, self.dir / "mux_good"), mux, "tt",
                                mux.function_stimulus(cml_function.SLOW_PERIOD), "good")
        self.assertEqual(good.errors(), [])


if __name__ == "__main__":
    unittest.main()
