"""Fast checks: schematic handling, bad input, determinism, the toggle-rate search, the cause of a
delay, the CML corners, the damage functions' refusals."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import numpy as np

from silink import libraries
from silink.characterize import bench, cml_function, sim
from silink.characterize.stimuli import Stimulus
from silink.errors import SilinkError
from silink.flow import build
from silink.kit import corners, netlist, tech
from silink.signoff import damage

from .support import ROOT, library

CASES = Path(__file__).parent / "cases"


class Schematic(unittest.TestCase):
    def test_letters_become_x_instances(self):
        sub = netlist.parse((CASES / "two_devices.cdl").read_text())
        self.assertEqual(sub.ports, ["A", "B", "VSS"])
        self.assertEqual([d.name for d in sub.devices], ["M1", "R1"])
        self.assertAlmostEqual(sub.device("M1").um("w"), 2.0)
        ng = netlist.to_ngspice(sub)
        self.assertIn("XM1 A B VSS VSS sg13_lv_nmos w=2e-06 l=1.3e-07 ng=2", ng)
        self.assertIn("XR1 A B VSS rppd w=1e-06 l=4e-06 b=0", ng)

    def test_device_without_letter_is_refused(self):
        with self.assertRaisesRegex(SilinkError, "no LVS letter"):
            netlist.parse(".SUBCKT x a b\nXM1 a b a a sg13_lv_nmos w=1u l=0.13u\n.ENDS\n")


class BadInput(unittest.TestCase):
    def run_cli(self, *args, env=None):
        with tempfile.TemporaryDirectory() as d:
            r = subprocess.run([sys.executable, "-m", "silink", "build", "--out", d, *args],
                               cwd=ROOT, capture_output=True, text=True, env=env or os.environ.copy())
            left = sorted(p.name for p in Path(d).iterdir() if p.name in ("lib", "reports"))
        return r, left

    def test_unknown_cell(self):
        r, left = self.run_cli("cml_nosuch")
        self.assertEqual(r.returncode, 2)
        self.assertIn("unknown cell 'cml_nosuch'", r.stderr)
        self.assertEqual(left, [])

    def test_missing_kit(self):
        env = dict(os.environ, PDK_ROOT="/nonexistent/pdk")
        r, left = self.run_cli("cml_term100", env=env)
        self.assertEqual(r.returncode, 2)
        self.assertIn("kit is missing", r.stderr)
        self.assertEqual(left, [])

    def test_missing_tool(self):
        empty = tempfile.mkdtemp()
        r, left = self.run_cli("cml_term100", env=dict(os.environ, PATH=empty))
        os.rmdir(empty)
        self.assertEqual(r.returncode, 2)
        self.assertIn("required tool 'magic' is not on PATH", r.stderr)
        self.assertEqual(left, [])

    def test_missing_openroad_flow_scripts(self):
        """Every build places its LEF views with OpenROAD and merges them with OpenROAD-flow-scripts."""
        for value, said in (("", "FLOW_HOME is not set"), ("/nonexistent/orfs", "OpenROAD-flow-scripts file missing")):
            with self.subTest(FLOW_HOME=value):
                r, left = self.run_cli("cml_term100", env=dict(os.environ, FLOW_HOME=value))
                self.assertEqual(r.returncode, 2)
                self.assertIn(said, r.stderr)
                self.assertEqual(left, [])

    def test_parameter_below_kit_limit(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaisesRegex(SilinkError, r"M1: sg13_lv_nmos length 0.1 um is below the kit minimum 0.13"):
                build.layout(libraries.get("cml_buf")(l=0.1), Path(d) / "x")
            self.assertFalse((Path(d) / "x").exists(), "nothing may be written for a refused parameter")
        with self.assertRaisesRegex(SilinkError, r"R1: rsil w 0.2 um is below the kit minimum 0.5"):
            build.device_requests(libraries.get("cml_term100")(w=0.2))

    def test_unknown_and_mistyped_parameters(self):
        with self.assertRaisesRegex(SilinkError, "unknown parameter 'wpair'"):
            libraries.get("cml_buf")(wpair=3.0)
        with self.assertRaisesRegex(SilinkError, "must be int"):
            libraries.get("cml_buf")(tail_units=2.5)


class DamageRefusals(unittest.TestCase):
    """A damage that cannot be made as asked raises, naming why, and writes nothing: a test that
    plants it then fails rather than running on an intact copy."""

    @classmethod
    def setUpClass(cls):
        cls.tmp = Path(tempfile.mkdtemp(prefix="silink-damage-"))
        cls.ph = build.layout(libraries.get("cml_dffm")(), cls.tmp / "cml_dffm")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.tmp, True)

    def test_device_bypassed(self):
        rls = self.ph.builder.devices["RLS"]
        with self.assertRaisesRegex(SilinkError, "M1 is not a two-terminal device"):
            damage.device_bypassed(self.ph.gds, self.tmp / "m1.gds", self.ph.builder.devices["M1"])
        once = self.tmp / "once.gds"
        damage.device_bypassed(self.ph.gds, once, rls)
        with self.assertRaisesRegex(SilinkError, "RLS's terminals are not two separate Metal1 shapes"):
            damage.device_bypassed(once, self.tmp / "twice.gds", rls)
        # a Metal1 island over the resistor's body, touching neither end: a strap would short it
        ly = db.Layout()
        ly.read(str(self.ph.gds))
        mid = rls.term("A").union(rls.term("B"))
        island = (mid.cx - 0.2, mid.cy - 0.2, mid.cx + 0.2, mid.cy + 0.2)
        ly.top_cell().shapes(ly.find_layer(*tech.layer("Metal1"))).insert(db.DBox(*island))
        crossed = self.tmp / "crossed.gds"
        ly.write(str(crossed))
        with self.assertRaisesRegex(SilinkError, "would touch other Metal1"):
            damage.device_bypassed(crossed, self.tmp / "crossed_cut.gds", rls)
        self.assertEqual(sorted(p.name for p in self.tmp.glob("*.gds")), ["crossed.gds", "once.gds"])

    def test_fingers_removed(self):
        text = ".subckt t VBN VSS OUT\n" + "".join(
            f"X{k} OUT VBN VSS VSS sg13_lv_nmos w=1u l=0.3u\n" for k in range(4)) + ".ends\n"
        src = self.tmp / "t.spice"
        src.write_text(text)
        for cell, gate, count, said in (("t", "VBN", 4, "has 4 MOS fingers gated by VBN; cannot take out 4"),
                                        ("t", "VBN", 0, "cannot take out 0"),
                                        ("t", "OUT", 1, "has 0 MOS fingers gated by OUT"),
                                        ("u", "VBN", 1, "u has 0 MOS fingers")):
            with self.subTest(cell=cell, gate=gate, count=count):
                with self.assertRaisesRegex(SilinkError, said):
                    damage.fingers_removed(src, self.tmp / "bad.spice", cell, gate, count)
                self.assertFalse((self.tmp / "bad.spice").exists())
        out = damage.fingers_removed(src, self.tmp / "half.spice", "t", "VBN", 2)
        lines = out.read_text().splitlines()
        self.assertTrue(lines[0].startswith("* A DELIBERATE TEST BUG"))
        self.assertEqual([x.split()[0] for x in lines if x.startswith("X")], ["X2", "X3"])


class Determinism(unittest.TestCase):
    def test_two_builds_give_identical_gds(self):
        """Each cell drawn again gives the shared build's GDS byte for byte."""
        _, res = library()
        with tempfile.TemporaryDirectory() as d, ThreadPoolExecutor(max_workers=tech.cores()) as pool:
            again = pool.map(lambda n: build.layout(libraries.get(n)(), Path(d) / n).gds.read_bytes(), libraries.names())
            for name, gds in zip(libraries.names(), again):
                self.assertEqual(gds, res.phys[name].gds.read_bytes(), name)


class ToggleSearch(unittest.TestCase):
    def test_bisection_finds_the_corner_frequency_in_a_count_of_steps(self):
        asked = []

        def ok(f: float) -> bool:
            asked.append(f)
            return f < 7.3e9
        f = bench.max_rate_ghz(ok)
        lo, hi = bench.RATE_RANGE_HZ
        resolution = (hi / lo) ** (1 / 2 ** bench.RATE_STEPS)        # 0.7 %
        self.assertTrue(7.3 / resolution <= f < 7.3, f)
        self.assertEqual(len(asked), 2 + bench.RATE_STEPS)          # both ends, then the steps: a count
        self.assertEqual(bench.max_rate_ghz(lambda f: False), 0.0)
        self.assertEqual(bench.max_rate_ghz(lambda f: True), hi / 1e9)


class DelayCause(unittest.TestCase):
    """A delay longer than the gap to the next input event (the kit's sg13g2_mux2_1 at the slow
    corner: about 320 ps from S, with B changing 250 ps after S): the crossing's cause is the event
    that changed the model's output, never the later event that left it as it was."""
    EDGE = 15e-12

    def delays(self, cross_at: float, before: list[str]) -> dict:
        stim = Stimulus({"S": [(0.0, 0), (1e-9, 1)], "B": [(0.0, 0), (1.25e-9, 1)]}, stop=2e-9, period=1e-9)
        movers = cml_function.input_changes(stim)
        grid = cml_function.event_grid(stim, movers)
        self.assertEqual(grid.tolist(), [1e-9, 1.25e-9, 2e-9])
        changes = cml_function.model_changes(movers, grid, {"Z": before})
        t = np.linspace(0, 2e-9, 2001)
        return cml_function._delays(t, {"Z": np.where(t < cross_at, -0.3, 0.3)}, changes, stim, self.EDGE)

    def test_a_long_delay_is_charged_to_the_event_that_changed_the_output(self):
        got = self.delays(1.318e-9, ["0", "1", "1"])        # S sets Z; B's later edge leaves it
        self.assertEqual(set(got), {"S"})
        self.assertAlmostEqual(got["S"]["rise"], 318 - self.EDGE / 2 / 1e-12, delta=1.0)

    def test_the_other_event_when_it_is_the_one_that_changed_the_output(self):
        got = self.delays(1.318e-9, ["0", "0", "1"])        # B sets Z
        self.assertEqual(set(got), {"B"})
        self.assertAlmostEqual(got["B"]["rise"], 68 - self.EDGE / 2 / 1e-12, delta=1.0)

    def test_a_crossing_against_the_model_has_no_cause(self):
        self.assertEqual(self.delays(1.318e-9, ["1", "0", "0"]), {})


class CmlCorners(unittest.TestCase):
    def test_the_bench_corners(self):
        """tt and ff at 1.2 V, 27 C; ss the kit's slow corner at 1.08 V, 125 C, in every deck header."""
        self.assertEqual([(c, corners.cml(c).vdd, corners.cml(c).temp) for c in ("tt", "ss", "ff")],
                         [("tt", 1.2, 27.0), ("ss", 1.08, 125.0), ("ff", 1.2, 27.0)])
        head = sim.header("ss")
        for line in (".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_wcs",
                     ".temp 125"):
            self.assertIn(line, head)
        self.assertEqual(sim.vdd("ss"), 1.08)
        with self.assertRaises(SilinkError):
            corners.cml("nokit")


if __name__ == "__main__":
    unittest.main()
