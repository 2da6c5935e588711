"""Fast checks: schematic handling, bad input, determinism, the toggle-rate search."""
from __future__ import annotations

import os
import subprocess
import sys
import tempfile
import unittest
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from silink import libraries
from silink.characterize import bench
from silink.errors import SilinkError
from silink.flow import build
from silink.kit import netlist, tech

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


if __name__ == "__main__":
    unittest.main()
