"""The library as `make` builds it: every check passes, committed views equal regenerated ones,
and each check is shown to fail on a damaged copy."""
from __future__ import annotations

import re
import subprocess
import unittest
from concurrent.futures import ThreadPoolExecutor
from unittest import mock

import klayout.db

from silink.characterize import bench, cml_bench, tall_function
from silink.cml import kit_reference
from silink.flow import build
from silink.errors import SilinkError
from silink.kit import tech
from silink.signoff import damage, independence, kitdrc
from silink.signoff.toolrun import ToolError
from silink.tall import row
from silink.views import abstract, csv_tables

from .support import assert_committed_equal, assert_listed, library, workdir


def cml(res) -> dict:
    """The CML cells of a build (the tall library is tests/test_tall.py's)."""
    return {n: ph for n, ph in res.phys.items() if ph.cell.library != row.LIBRARY}


class Library(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.out, cls.res = library()

    def test_every_check_passes_or_is_a_row_of_the_list(self):
        """A failed check (today: the CML swing and I_ref at the kit's slow corner) stays in as a row
        of reports/unmet.csv, regenerated and committed alike: `make` exits 1 while it fails, CI does not."""
        assert_listed(self, self.out, self.res.failures())
        for name, ph in self.res.phys.items():
            self.assertEqual(ph.drc.violations, 0, name)
            self.assertTrue(ph.lvs_pass, name)

    def test_abutment_array_is_drc_clean(self):
        self.assertIsNotNone(self.res.abutment)
        self.assertEqual(self.res.abutment.violations, 0, self.res.abutment.by_rule)

    def test_committed_views_equal_regenerated(self):
        names = ["reports/cml.csv", "reports/cml_dc.csv", "reports/compare.csv", "reports/cml_variants.csv",
                 "reports/independence.csv", "reports/unmet.csv"]
        for cell in cml(self.res):
            names += [f"lib/{cell}.lef", f"reports/cells/{cell}.md"]
        assert_committed_equal(self, self.out, names)

    def test_table_has_measured_rows_at_tt_and_ss(self):
        rows = (self.out / "reports/cml.csv").read_text().splitlines()
        for cell in cml(self.res):
            for corner in ("tt", "ss"):
                self.assertTrue(any(r.startswith(f"{cell},{corner},") for r in rows), (cell, corner))
        buf = [r.split(",") for r in rows if r.startswith("cml_buf,")]
        for r in buf:       # the rate is searched at the rate corners only (fmax_ghz, column 6, empty at ff)
            self.assertTrue(all(r[i] for i in range(2, 11) if i != 6 or r[1] in bench.RATE_CORNERS),
                            f"empty measured column in {r}")
            self.assertEqual(bool(r[6]), r[1] in bench.RATE_CORNERS, r)

    def test_one_delay_per_cell_resimulated_within_10_percent(self):
        table = (self.out / "reports/cml.csv").read_text()
        timed = [ph.cell for n, ph in cml(self.res).items() if cml_bench.table_delay(table, n, "tt") is not None]
        self.assertGreaterEqual(len(timed), 10)
        pex = {n: p.pex for n, p in self.res.phys.items()}

        def one(cell):          # a run folder per cell: the decks of one bench share their names
            return cml_bench.resim_check(table, bench.Context(pex, workdir() / "resim" / cell.name, ("tt",)), cell)
        with ThreadPoolExecutor(max_workers=tech.cores()) as pool:
            for cell, check in zip(timed, pool.map(one, timed)):
                with self.subTest(cell.name):
                    self.assertTrue(check.passed, check.detail)

    def test_lef_pins_sit_on_layout_pin_shapes(self):
        """In the layout's own frame, nothing subtracted: the LEF's ORIGIN 0 0 and FOREIGN <cell> 0 0
        put the GDS origin on the macro's lower left, so the prBoundary must start there."""
        tall_lef = (self.out / f"lib/{row.LIBRARY}.lef").read_text()
        for name, ph in self.res.phys.items():
            lef = (self.out / f"lib/{name}.lef").read_text() if name in cml(self.res) else \
                re.search(rf"^MACRO {name}\n.*?^END {name}\n", tall_lef, re.S | re.M).group(0)
            self.assertIn(f"  ORIGIN 0 0 ;\n  FOREIGN {name} 0 0 ;\n", lef, name)
            ly = klayout.db.Layout()
            ly.read(str(self.out / f"lib/{name}.gds"))
            bnd = ly.cell(name).dbbox_per_layer(ly.find_layer(*tech.layer("prBoundary.boundary")))
            self.assertEqual((bnd.left, bnd.bottom), (0, 0), f"{name}: prBoundary {bnd}")
            self.assertIn(f"SIZE {bnd.width():.3f} BY {bnd.height():.3f} ;", lef, name)
            for net, shapes in ph.builder.pins.items():
                for layer, b in shapes:
                    rect = f"RECT {b.x1:.3f} {b.y1:.3f} {b.x2:.3f} {b.y2:.3f} ;"
                    self.assertIn(rect, lef, f"{name} pin {net}")


class PlantedFaults(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.out, cls.res = library()
        cls.buf = cls.res.phys["cml_buf"]
        cls.dir = workdir() / "faults"
        cls.dir.mkdir(exist_ok=True)

    def test_drc_metal1_spacing_just_below_and_at_the_rule(self):
        """M1.b (Metal1 spacing, 0.18 um in the kit): one pair of cml_buf's Metal1 shapes narrowed
        to one grid step below the rule must fail, the same pair narrowed to the rule must pass, both
        in one batched kit DRC run beside the intact cell (as the build checks the library)."""
        rule, step = tech.rule("M1_b"), tech.rule("grid")
        copies = {"below": rule - step, "at": rule}
        added = {k: damage.cut_spacing(self.buf.gds, self.dir / f"cml_buf_m1_{k}.gds", "Metal1", gap)
                 for k, gap in copies.items()}
        # the same pair both times: the two added rectangles differ in one edge, by one grid step
        a, b = ((r.x1, r.y1, r.x2, r.y2) for r in (added["below"], added["at"]))
        self.assertEqual(sorted(round(abs(p - q), 6) for p, q in zip(a, b)), [0, 0, 0, step], added)
        for k, gap in copies.items():
            ly = klayout.db.Layout()
            ly.read(str(self.dir / f"cml_buf_m1_{k}.gds"))
            m1 = klayout.db.Region(ly.top_cell().begin_shapes_rec(ly.find_layer(*tech.layer("Metal1")))).merged()
            narrow = m1.space_check(tech.um(rule), False, klayout.db.Metrics.Projection)
            self.assertEqual(narrow.count() > 0, k == "below", k)
            self.assertEqual(m1.space_check(tech.um(gap), False, klayout.db.Metrics.Projection).count(), 0, k)
        got = kitdrc.drc_batch({"good": (self.buf.gds, "cml_buf"),
                                **{k: (self.dir / f"cml_buf_m1_{k}.gds", "cml_buf") for k in copies}},
                               self.dir / "drc_m1")
        self.assertEqual(got["good"].violations, 0, got["good"].by_rule)
        self.assertGreater(got["below"].by_rule.get("M1.b", 0), 0, f"M1.b not reported at {copies['below']} um: {got}")
        self.assertEqual(got["below"].violations, got["below"].by_rule["M1.b"], got["below"].by_rule)
        self.assertEqual(got["at"].violations, 0, f"the rule itself ({rule} um) failed: {got['at'].by_rule}")
        for k, r in got.items():
            self.assertEqual([c.passed for c in build.physical_checks(r, True, "PASS", None)][:1],
                             [k != "below"], k)

    def test_lvs_catches_removed_contact(self):
        # each finger of the pair's gate reaches its Metal1 strap through one contact
        gate = self.buf.builder.devices["M1"].term("G")
        bad = self.dir / "cml_buf_nocont.gds"
        self.assertEqual(damage.remove_shapes(self.buf.gds, bad, "Cont", [gate.grow(0.05)], 1), 1)
        ok, outcome = build.cell_lvs(self.buf, self.buf.cdl, self.dir / "lvs_cont", gds=bad)[0]
        self.assertFalse(ok, outcome)
        self.assertIn("FAIL", outcome)

    def test_lvs_catches_an_inner_node_cut(self):
        # the tail node: the tail device's drain columns lose their vias up to the TAIL track
        cols = self.buf.builder.devices["M7"].terms["S"]
        bad = self.dir / "cml_buf_tailcut.gds"
        self.assertGreater(damage.remove_shapes(self.buf.gds, bad, "Via1", [c.grow(0.1) for c in cols]), 0)
        ok, outcome = build.cell_lvs(self.buf, self.buf.cdl, self.dir / "lvs_tail", gds=bad)[0]
        self.assertFalse(ok, outcome)
        self.assertIn("FAIL", outcome)

    def test_resim_check_catches_a_halved_table_delay(self):
        table = (self.out / "reports/cml.csv").read_text()
        row = next(l for l in table.splitlines() if l.startswith("cml_buf,tt,"))
        cols = row.split(",")
        i = csv_tables.CML_COLUMNS.index("delay_ps")
        cols[i] = f"{float(cols[i]) / 2:.2f}"
        bad = table.replace(row, ",".join(cols))
        ctx = bench.Context({n: p.pex for n, p in self.res.phys.items()}, self.dir / "resim_halved", ("tt",))
        check = cml_bench.resim_check(bad, ctx, self.buf.cell)
        self.assertFalse(check.passed, check.detail)
        self.assertTrue(cml_bench.resim_check(table, ctx, self.buf.cell).passed)

    def test_lef_pin_check_catches_a_pin_moved_by_one_grid_step(self):
        lef = (self.out / "lib/cml_buf.lef").read_text()
        self.assertTrue(abstract.lef_pin_check(abstract.lef_pin_errors(lef, self.buf.gds, "cml_buf")).passed)
        step = tech.rule("grid")
        first = re.search(r"RECT ([0-9.]+) ([0-9.]+) ([0-9.]+) ([0-9.]+) ;", lef)
        for axis in (0, 1):                  # the rectangle moved along x, then along y
            for sign in (1, -1):
                with self.subTest(axis="xy"[axis], by=sign * step):
                    v = [float(x) for x in first.groups()]
                    v[axis] += sign * step
                    v[axis + 2] += sign * step
                    moved = lef[:first.start()] + "RECT " + " ".join(f"{x:.3f}" for x in v) + " ;" + lef[first.end():]
                    self.assertNotEqual(moved, lef)
                    self.assertFalse(abstract.lef_pin_check(abstract.lef_pin_errors(moved, self.buf.gds, "cml_buf")).passed)

    def test_independence_check_catches_a_kit_copy(self):
        ly, src = next((ly, c) for _, ly, c in independence.kit_cells() if c.name == "sg13g2_inv_1")
        copy = klayout.db.Layout()
        copy.dbu = ly.dbu
        copy.create_cell("cml_copy").copy_tree(src)
        path = self.dir / "cml_copy.gds"
        copy.write(str(path))
        m = independence.closest({"cml_copy": path, "cml_buf": self.buf.gds})
        got = {x.cell: x for x in m}
        self.assertEqual(got["cml_copy"].closest, "sg13g2_inv_1")
        copy_check = independence.check(got["cml_copy"])
        self.assertFalse(copy_check.passed)
        self.assertIn("equal kit cell sg13g2_inv_1", copy_check.detail)
        self.assertTrue(independence.check(got["cml_buf"]).passed)

    def test_swing_check_fails_with_halved_tail(self):
        """The built cml_buf's extracted netlist, copied with half the fingers of its tail (the MOS
        gated by VBN) taken out (damage.fingers_removed): the swing check fails it at tt and ff,
        where the build's own runs of the intact buffer pass (at ss the intact buffer misses too:
        tests/test_cml_set.py)."""
        pex = {n: p.pex for n, p in self.res.phys.items()}
        tail = self.buf.cell.p.tail_units
        half = damage.fingers_removed(pex["cml_buf"], self.dir / "half" / "cml_buf_pex.spice", "cml_buf", "VBN",
                                      tail // 2)
        ctx = bench.Context(dict(pex, cml_buf=half), self.dir / "half" / "sim")
        for corner in ("tt", "ff"):
            with self.subTest(corner=corner):
                ok = next(c for c in self.res.measured["cml_buf"].checks if c.name == f"swing {corner}")
                self.assertTrue(ok.passed, ok.detail)
                bad = cml_bench.swing_check(self.buf.cell, corner,
                                            cml_bench.buffer_swing(ctx, self.buf.cell, corner)["swing_mv"])
                self.assertFalse(bad.passed, bad.detail)


class FailedMeasurement(unittest.TestCase):
    """Issue "A failed tall-cell measurement ends the build in a ValueError and writes nothing": a
    bench that stops with an error fails the cell's `measure` check (flow.build.measure_cell, and
    kit_reference.run_all for a kit reference) and leaves its rows' figures empty, whatever raised
    it and wherever; a tool run that did not complete still stops the build. Each fault is raised by
    the test (a mock), never by the product."""

    @classmethod
    def setUpClass(cls):
        cls.out, cls.res = library()
        cls.dir = workdir() / "failed_measurement"

    def ctx(self, cell: str, pex: dict | None = None) -> bench.Context:
        return bench.Context({**{n: ph.pex for n, ph in self.res.phys.items()}, **(pex or {})}, self.dir / cell,
                             ("tt", "ss", "ff"), {n: ph.workdir / f"{n}.sp" for n, ph in self.res.phys.items()})

    def assert_failed(self, m, error: str, rows: list[dict]):
        self.assertEqual([(c.name, c.passed, c.detail) for c in m.checks], [("measure", False, error)])
        self.assertEqual(m.rows, rows)
        self.assertEqual(m.dc, [])

    def test_a_cml_bench_error_or_time_out(self):
        ph = self.res.phys["cml_latch"]
        for raised in (SilinkError("deliberate test fault: no crossing"), subprocess.TimeoutExpired(["ngspice"], 600)):
            with self.subTest(type(raised).__name__), mock.patch.object(type(ph.cell), "measure", side_effect=raised):
                m = build.measure_cell(ph.cell, self.ctx("cml_latch"), ph.area_um2)
                self.assert_failed(m, str(raised), [{"corner": c} for c in ("tt", "ss", "ff")])

    def test_a_tool_run_that_did_not_complete_still_stops_the_build(self):
        ph = self.res.phys["cml_latch"]
        with mock.patch.object(type(ph.cell), "measure", side_effect=ToolError("deliberate test fault: ngspice died")):
            with self.assertRaisesRegex(ToolError, "ngspice died"):
                build.measure_cell(ph.cell, self.ctx("cml_latch"), ph.area_um2)

    def test_a_tall_bench_error(self):
        """tall_dff_samp's bench raising inside the corners' runs (as its leakage bench did at the slow
        corner in the issue): both corners' rows state their conditions and FAIL; no Liberty; the
        check says why."""
        ph = self.res.phys["tall_dff_samp"]
        with mock.patch.object(tall_function, "function_check",
                               side_effect=SilinkError("deliberate test fault: leakage not settled")):
            m = build.measure_cell(ph.cell, self.ctx("tall_dff_samp"), ph.area_um2)
        self.assert_failed(m, "deliberate test fault: leakage not settled",
                           [{"corner": "tt", "vdd_v": 1.2, "temp_c": 25.0, "function": "FAIL"},
                            {"corner": "ss", "vdd_v": 1.08, "temp_c": 125.0, "function": "FAIL"}])
        self.assertEqual((m.spec, m.liberty, m.function), (None, {}, {"tt": "FAIL", "ss": "FAIL"}))

    def test_a_device_less_cell_whose_extraction_cannot_be_read(self):
        """tall_fill_1's extracted netlist cut before its .ends: its measurement (the device-less
        check) fails, not the build."""
        ph = self.res.phys["tall_fill_1"]
        cut = self.dir / "tall_fill_1_cut.spice"
        cut.parent.mkdir(parents=True, exist_ok=True)
        cut.write_text(re.sub(r"(?im)^\.ends.*\n?", "", ph.pex.read_text()))
        m = build.measure_cell(ph.cell, self.ctx("tall_fill_1", {"tall_fill_1": cut}), ph.area_um2)
        self.assertIn("has no .ends", m.checks[0].detail)
        self.assertEqual([r["function"] for r in m.rows], ["FAIL", "FAIL"])

    def test_a_kit_reference_bench_error(self):
        """sg13g2_xor2_1's bench raising: run_all returns its measurement failed, rows at its corners
        with every figure empty."""
        with mock.patch.object(kit_reference, "measure", side_effect=SilinkError("deliberate test fault: ref")):
            measured, areas, _ = kit_reference.run_all(["cml_xor2"], {}, self.dir / "ref")
        self.assertEqual(list(measured), ["sg13g2_xor2_1"])
        self.assert_failed(measured["sg13g2_xor2_1"], "deliberate test fault: ref",
                           [{"corner": "tt"}, {"corner": "ss"}])
        self.assertGreater(areas["sg13g2_xor2_1"], 0)


if __name__ == "__main__":
    unittest.main()
