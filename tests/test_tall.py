"""The tall CMOS library `silink_tall` as `make` builds it (the shared build of tests/support.py):
committed LEF, Liberty and reports equal the regenerated ones; every cell is DRC/LVS clean, has
closed rings and works against its model; the Liberty tables agree with fresh simulations; the
abutment array and the TDC block are clean; and the checks fail on damaged copies. DevicelessExtraction
(no shared build): the device-less check reads its extracted netlist strictly."""
from __future__ import annotations

import re
import unittest
from concurrent.futures import ThreadPoolExecutor

from silink import libraries
from silink.blocks import lef_read
from silink.characterize import nldm, tall_function
from silink.characterize.bench import Context
from silink.errors import SilinkError
from silink.flow import build
from silink.kit import corners, tech
from silink.layout import array
from silink.layout.builder import Box
from silink.signoff import damage, extraction, ringqa
from silink.tall import row
from silink.views import liberty

from .support import assert_committed_equal, library, workdir

TALL_FILES = ["lib/silink_tall.lef", "lib/silink_tall_typ_1p20V_25C.lib", "lib/silink_tall_slow_1p08V_125C.lib",
              "reports/tall.csv", "reports/tall_dc.csv", "reports/tall_block.md"]


def tall(res) -> list[str]:
    return [n for n in libraries.names(row.LIBRARY) if n in res.phys]


def halve_table(text: str, cell: str, pin: str, table: str) -> str:
    """The Liberty text with the first `table` of `cell`/`pin` scaled by 0.5."""
    c0 = text.index(f"  cell ({cell}) {{")
    p0 = text.index(f"    pin ({pin}) {{", c0)
    t0 = text.index(f"{table} (", p0)
    v0 = text.index("values (", t0)
    v1 = text.index(");", v0)
    vals = re.sub(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", lambda m: f"{float(m.group(0)) * 0.5:.5g}", text[v0:v1])
    return text[:v0] + vals + text[v1:]


class TallLibrary(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.out, cls.res = library()
        cls.names = tall(cls.res)
        cls.dir = workdir() / "tall_tests"
        cls.dir.mkdir(exist_ok=True)

    def test_every_registered_tall_cell_was_built(self):
        self.assertEqual(self.names, libraries.names(row.LIBRARY))
        self.assertGreaterEqual(len(self.names), 10)

    def test_committed_files_equal_regenerated(self):
        names = TALL_FILES + [f"reports/cells/{n}.md" for n in self.names]
        assert_committed_equal(self, self.out, names)

    def test_every_cell_drc_lvs_ring_function(self):
        for n in self.names:
            ph, m = self.res.phys[n], self.res.measured[n]
            with self.subTest(n):
                self.assertEqual(ph.drc.violations, 0, ph.drc.by_rule)
                self.assertTrue(ph.lvs_pass, ph.lvs_outcome)
                self.assertEqual(ph.ring, [], [str(b) for b in ph.ring or []])
                failed = [f"{c.name}: {c.detail}" for c in m.checks if not c.passed]
                self.assertEqual(failed, [])
                names = {c.name for c in m.checks}
                if ph.cell.sch.devices:
                    self.assertTrue({"function tt", "function ss"} <= names, names)
                else:        # device-less: LVS on the wrapper, the extraction checked
                    self.assertIn("wrapper", ph.lvs_outcome)
                    self.assertIn("no devices, supplies apart", names)

    def test_lef_is_one_library_with_the_site(self):
        macros, sites = lef_read.read_lef([self.out / "lib/silink_tall.lef"])
        self.assertEqual(sites, {row.SITE: (row.SITE_W, row.HEIGHT)})
        self.assertEqual(sorted(macros), sorted(self.names))
        for n, mac in macros.items():
            self.assertTrue(mac.cls.startswith("CORE"), (n, mac.cls))
            self.assertEqual(mac.site, row.SITE)
            self.assertAlmostEqual(mac.height, row.HEIGHT)
            self.assertAlmostEqual(mac.width / row.SITE_W, round(mac.width / row.SITE_W))

    def test_liberty_holds_every_cell_with_devices(self):
        for rel, corner in (("lib/silink_tall_typ_1p20V_25C.lib", "typical"),
                            ("lib/silink_tall_slow_1p08V_125C.lib", "slow")):
            lib = liberty.parse_liberty((self.out / rel).read_text())
            self.assertEqual(lib.args, [corners.library_name(corner)])
            got = [g.args[0] for g in lib.find("cell")]
            want = [n for n in self.names if self.res.phys[n].cell.sch.devices]
            self.assertEqual(got, want)

    def test_one_arc_per_cell_resimulated_within_10_percent(self):
        text = (self.out / "lib/silink_tall_typ_1p20V_25C.lib").read_text()
        todo = [n for n in self.names if self.res.measured[n].spec and self.res.measured[n].spec.arcs]
        self.assertTrue(todo)

        def one(n):
            spec = self.res.measured[n].spec
            return n, nldm.check_arc(text, spec, self.res.phys[n].pex, n, "typical", self.dir / "resim",
                                     spec.arcs[0], "cell_fall", *tall_function.RESIM_POINT)
        with ThreadPoolExecutor(max_workers=tech.cores()) as pool:
            for n, (ok, lib, got) in pool.map(one, todo):
                with self.subTest(n):
                    self.assertTrue(ok, f"{n}: library {lib * 1000:.1f} ps, simulated {got * 1000:.1f} ps")

    def test_setup_and_hold_confirmed_by_fresh_decks(self):
        """Every flip-flop's setup and hold at both corners: 50 ps inside the figure the data edge
        fails, 50 ps outside it passes (a search that fell back to a far point fails here)."""
        todo = [(n, corner, d, kind, edge, v) for n in self.names if self.res.measured[n].spec
                for corner, lr in self.res.measured[n].liberty.items()
                for (d, _), vals in lr["constraints"].items() for (kind, edge), v in vals.items()]
        self.assertTrue(todo)

        def one(t):
            n, corner, d, kind, edge, v = t
            return nldm.confirm_constraint(self.res.measured[n].spec, self.res.phys[n].pex, n,
                                           tall_function.LIB_CORNER[corner],
                                           self.dir / "confirm" / f"{corner}_{kind}_{edge}_{d}", d,
                                           kind, edge == "rise", v)
        with ThreadPoolExecutor(max_workers=tech.cores()) as pool:
            for t, got in zip(todo, pool.map(one, todo)):
                with self.subTest(str(t[:5])):
                    c = nldm.confirmation_check(f"{t[3]} {t[2]} {t[4]} {t[1]}", t[5], got)
                    self.assertTrue(c.passed, f"{t[0]}: {c.detail}")

    def test_planted_halved_delay_is_caught(self):
        text = (self.out / "lib/silink_tall_typ_1p20V_25C.lib").read_text()
        spec = self.res.measured["tall_inv_1"].spec
        arc = spec.arcs[0]
        bad = halve_table(text, "tall_inv_1", arc.pin, "cell_rise")
        self.assertNotEqual(bad, text)
        ok, lib, got = nldm.check_arc(bad, spec, self.res.phys["tall_inv_1"].pex, "tall_inv_1", "typical",
                                      self.dir / "halved", arc, "cell_rise", *tall_function.RESIM_POINT)
        self.assertFalse(ok, f"halved table {lib * 1000:.1f} ps passed against {got * 1000:.1f} ps")

    def test_planted_ring_gap_of_one_grid_step_is_caught(self):
        for n in ("tall_inv_1", "tall_dff_samp", "tall_tap"):
            with self.subTest(n):
                bad = self.dir / f"{n}_gap.gds"
                ringqa.plant_ring_gap(self.res.phys[n].gds, n, bad, "ptap_side", gap=tech.rule("grid"))
                breaks = ringqa.ring_breaks(bad, n)
                self.assertTrue(any(b.kind == "gap" for b in breaks))
                ring = build.physical_checks(self.res.phys[n].drc, True, "PASS", breaks)[2]
                self.assertFalse(ring.passed, ring.detail)

    def test_function_check_fails_with_swapped_inputs(self):
        n = "tall_dff_samp"
        ph, m = self.res.phys[n], self.res.measured[n]
        bad = damage.swap_ports(ph.pex, self.dir / f"{n}_swapped.spice", n, {"D": "CLK"})
        ctx = Context({n: ph.pex}, self.dir / "swapped_sim")
        r = tall_function.function_check(ctx, ph.cell, m.spec, "tt", netlist=bad)
        self.assertFalse(r.passed, r.detail)
        self.assertIn("mismatches", r.detail)

    def test_wrapper_lvs_fails_with_a_cut_rail(self):
        n = "tall_fill_2"
        ph = self.res.phys[n]
        bad = self.dir / f"{n}_cut.gds"
        # the fill's VDD rail (Metal1 along its top edge) removed
        self.assertEqual(damage.remove_shapes(ph.gds, bad, "Metal1",
                                              [Box(-0.1, row.HEIGHT - 0.3, ph.builder.bbox.w + 0.1, row.HEIGHT + 0.3)]), 1)
        ok, outcome = build.cell_lvs(ph, ph.cdl, self.dir / "wrap_cut", gds=bad)[0]
        self.assertFalse(ok, outcome)
        self.assertIn("wrapper", outcome)

    def test_abutment_array_is_drc_clean(self):
        self.assertIsNotNone(self.res.tall_abutment)
        self.assertEqual(self.res.tall_abutment.violations, 0, self.res.tall_abutment.by_rule)
        n = len(self.names)
        self.assertEqual(self.res.tall_abutment_cells, n * n + 1)       # every ordered pair side by side

    def test_pair_sequence_covers_every_ordered_pair_once(self):
        names = ["a", "b", "c", "d"]
        seq = array.pair_sequence(names)
        pairs = list(zip(seq, seq[1:]))
        self.assertEqual(sorted(pairs), sorted((a, b) for a in names for b in names))

    def test_block_is_drc_and_lvs_clean(self):
        b = self.res.block
        self.assertIsNotNone(b, [f for f in self.res.failures() if f.startswith("block")])
        self.assertEqual(b.drc.violations, 0, b.drc.by_rule)
        self.assertTrue(b.lvs_pass, b.lvs_outcome)
        self.assertEqual(b.route_violations, 0)
        self.assertTrue((self.out / "reports/tall_block.md").exists())


class DevicelessExtraction(unittest.TestCase):
    """tall_function.deviceless_check on the Magic extractions of tall_tap and tall_fill_1 drawn here (no
    shared build), intact and edited: a netlist it cannot read is an error, never no devices."""

    @classmethod
    def setUpClass(cls):
        cls.dir = workdir() / "deviceless"
        cls.pex = {}
        for n in ("tall_tap", "tall_fill_1"):
            gds = build.layout(libraries.get(n)(), cls.dir / n).gds
            cls.pex[n] = extraction.extract(gds, n, cls.dir / n / "pex", canonical=True)

    def check(self, n: str, text: str | None = None):
        net = self.pex[n]
        if text is not None:
            net = self.dir / f"{n}_{self.id().split('.')[-1]}.spice"
            net.write_text(text)
        return tall_function.deviceless_check(Context({n: net}, self.dir / "work"), libraries.get(n)())

    def edited(self, n: str, body: str) -> str:
        """The intact extraction with `body` lines put just before its `.ends`."""
        text = self.pex[n].read_text()
        self.assertEqual(text.count("\n.ends"), 1)
        return text.replace("\n.ends", f"\n{body}\n.ends")

    def test_intact_extraction_passes(self):
        for n in self.pex:
            with self.subTest(n):
                text = self.pex[n].read_text()
                self.assertRegex(text, r"\nC0 VDD VSS ")       # Magic's parasitic capacitors are there
                c = self.check(n)
                self.assertTrue(c.passed, c.detail)
                self.assertIn("0 devices, ports VSS VDD", c.detail)

    def test_cut_before_ends_raises(self):
        for n in self.pex:
            with self.subTest(n):
                text = self.pex[n].read_text()
                with self.assertRaisesRegex(SilinkError, "no .ends"):
                    self.check(n, text[:text.index(".ends")])
        with self.assertRaisesRegex(SilinkError, "'.subckt tall_tap' lines"):
            self.check("tall_tap", self.pex["tall_tap"].read_text().replace(".subckt tall_tap", ".subckt other"))

    def test_blank_comment_and_continuation_lines_are_no_device(self):
        c = self.check("tall_tap", self.edited("tall_tap", "\n   \n* a comment\nC99 VDD\n+ VSS 0.1f $ **FLOATING\n"))
        self.assertTrue(c.passed, c.detail)
        self.assertIn("0 devices", c.detail)

    def test_garbled_line_raises(self):
        for bad in ("0.1f VDD VSS", "%% garbled", "X1 VDD", ".include other.spice", "$ VDD VSS", ".ends other"):
            with self.subTest(bad):
                with self.assertRaisesRegex(SilinkError, re.escape(bad)):
                    self.check("tall_tap", self.edited("tall_tap", bad))

    def test_every_element_line_counts_as_a_device(self):
        """A transistor (X, and one split over a + line), a MOS, a resistor with a plain value, a C with a
        model (a cap_cmim), an inductor, a diode: each one device; a parasitic C none."""
        for line in ("X9 VDD VSS VSS VSS sg13_lv_nmos w=0.74u l=0.13u", "X9 VDD VSS\n+ VSS VSS sg13_lv_nmos",
                     "M1 VDD VSS VSS VSS sg13_lv_pmos w=1u l=0.13u", "R1 VDD VSS 0.01", "C9 VDD VSS cap_cmim w=1u l=1u",
                     "L1 VDD VSS 1n", "D1 VSS VDD dantenna"):
            for n in self.pex:
                with self.subTest(cell=n, line=line):
                    c = self.check(n, self.edited(n, line))
                    self.assertFalse(c.passed, c.detail)
                    self.assertIn("1 devices", c.detail)


if __name__ == "__main__":
    unittest.main()
