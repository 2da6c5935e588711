"""Guard-ring QA (silink.signoff.ringqa): clean tall cells have closed, strapped rings; planted gaps and an
unstrapped side are found where they were made; a cell that cannot show a ring it must carry (empty, a
ring layer gone) fails."""
from __future__ import annotations

import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

from silink.errors import SilinkError
from silink.flow import build
from silink.kit import tech
from silink.signoff import ringqa
from silink.tall.cells import TALL_CELLS
from silink.tall.cells.tall_inv import TallBuf1, TallInv1
from silink.tall.cells.tall_phys import TallFill1, TallTap

CELLS = (TallInv1, TallBuf1, TallTap)
PLACES = ("ptap_side", "ntap_top", "ptap_mid")
ROOT = Path(__file__).resolve().parent.parent


def _activ_at(gds: Path, cell: str, x: float, y: float) -> bool:
    ly = db.Layout()
    ly.read(str(gds))
    reg = db.Region(ly.cell(cell).begin_shapes_rec(ly.find_layer(*tech.layer("Activ"))))
    p = db.Box(tech.um(x) - 1, tech.um(y) - 1, tech.um(x) + 1, tech.um(y) + 1)
    return not (reg & db.Region(p)).is_empty()


def _edited(src: Path, cell: str, dst: Path, layer: str, keep: db.Box | None = None, drop: bool = False) -> Path:
    """A copy of `cell` with `layer`'s shapes cleared (those inside `keep` left), or with the layer
    itself dropped from the layout (`drop`)."""
    ly = db.Layout()
    ly.read(str(src))
    top = ly.cell(cell)
    top.flatten(True)
    li = ly.find_layer(*tech.layer(layer))
    if drop:
        ly.delete_layer(li)
    else:
        left = db.Region(top.shapes(li)) & db.Region(keep) if keep else db.Region()
        top.shapes(li).clear()
        top.shapes(li).insert(left)
    ly.write(str(dst))
    return dst


def _kinds(breaks) -> list[tuple[str, str]]:
    return [(b.ring, b.kind) for b in breaks]


class RingQA(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.tmp = Path(tempfile.mkdtemp(prefix="ringqa-"))
        cls.gds = {c.name: build.layout(c(), cls.tmp / c.name).gds for c in CELLS}
        cls.fill = build.layout(TallFill1(), cls.tmp / TallFill1.name).gds

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.tmp, True)

    def test_clean_cells_have_no_breaks(self):
        for name, gds in self.gds.items():
            with self.subTest(cell=name):
                self.assertEqual(ringqa.ring_breaks(gds, name), [])

    def test_planted_gap_is_reported_where_planted(self):
        for name, gds in self.gds.items():
            for where in PLACES:
                with self.subTest(cell=name, where=where):
                    out = self.tmp / f"{name}_{where}.gds"
                    x, y = ringqa.plant_ring_gap(gds, name, out, where)
                    # the damage is real: tap Activ there before, none after
                    self.assertTrue(_activ_at(gds, name, x, y))
                    self.assertFalse(_activ_at(out, name, x, y))
                    breaks = ringqa.ring_breaks(out, name)
                    self.assertEqual(len(breaks), 1, [str(b) for b in breaks])
                    b = breaks[0]
                    self.assertEqual((b.ring, b.kind), (where.split("_")[0], "gap"))
                    self.assertLessEqual(abs(b.x - x), 0.5)
                    self.assertLessEqual(abs(b.y - y), 0.5)

    def test_gap_of_one_grid_step_is_reported(self):
        """The smallest gap a layout can hold: one grid step (0.005 um), every cell and place."""
        step = tech.rule("grid")
        for name, gds in self.gds.items():
            for where in PLACES:
                with self.subTest(cell=name, where=where):
                    out = self.tmp / f"{name}_{where}_step.gds"
                    x, y = ringqa.plant_ring_gap(gds, name, out, where, gap=step)
                    self.assertTrue(_activ_at(gds, name, x, y))
                    self.assertFalse(_activ_at(out, name, x, y))
                    breaks = ringqa.ring_breaks(out, name)
                    self.assertEqual([(b.ring, b.kind) for b in breaks], [(where.split("_")[0], "gap")],
                                     [str(b) for b in breaks])
                    self.assertLessEqual(abs(breaks[0].x - x), 0.5)
                    self.assertLessEqual(abs(breaks[0].y - y), 0.5)
                    self.assertIn(f"{step:.3f}", breaks[0].detail)        # the gap's width, as planted

    def test_unstrapped_side_is_a_break(self):
        name = "tall_inv_1"
        gds = self.gds[name]
        for layer, kind in (("Cont", "no contact"), ("Metal1", "no Metal1")):
            with self.subTest(layer=layer):
                ly = db.Layout()
                ly.read(str(gds))
                top = ly.cell(name)
                li = ly.find_layer(*tech.layer(layer))
                # the left side of the ptap ring, between the rail and the middle strip
                keep = db.Region(top.shapes(li)) - db.Region(db.Box(-100, 200, 400, 1950))
                top.shapes(li).clear()
                top.shapes(li).insert(keep)
                out = self.tmp / f"unstrapped_{layer}.gds"
                ly.write(str(out))
                breaks = ringqa.ring_breaks(out, name)
                self.assertEqual([(b.ring, b.kind) for b in breaks], [("ptap", kind)])
                self.assertIn("left strip", breaks[0].detail)
                self.assertLessEqual(abs(breaks[0].x - 0.17), 0.5)

    def test_empty_cell_has_no_ring(self):
        for name in self.gds:
            with self.subTest(cell=name):
                ly = db.Layout()
                ly.dbu = tech.DBU
                ly.create_cell(name)
                out = self.tmp / f"{name}_empty.gds"
                ly.write(str(out))
                breaks = ringqa.ring_breaks(out, name)
                self.assertEqual(_kinds(breaks), [("ptap", "no ring"), ("ntap", "no ring")])
                self.assertIn("layout has no Activ, pSD layer", breaks[0].detail)

    def test_ring_layer_removed_is_no_ring(self):
        """Activ (both rings) or one ring's implant dropped from the layout, or Activ's shapes cleared
        with the layer left: every ring it takes is a break."""
        cases = (("Activ", True, ["ptap", "ntap"]), ("Activ", False, ["ptap", "ntap"]),
                 ("pSD", True, ["ptap"]), ("nSD", True, ["ntap"]))
        for name, gds in self.gds.items():
            for layer, drop, rings in cases:
                with self.subTest(cell=name, layer=layer, drop=drop):
                    out = _edited(gds, name, self.tmp / f"{name}_no_{layer}_{drop}.gds", layer, drop=drop)
                    breaks = ringqa.ring_breaks(out, name)
                    self.assertEqual(sorted({b.ring for b in breaks}), sorted(rings), [str(b) for b in breaks])
                    for ring in rings:       # each lost ring is "no ring" (around the devices, or the cell's own)
                        self.assertIn((ring, "no ring"), _kinds(breaks))
                    if drop:
                        self.assertIn(f"no {layer}", " ".join(b.detail for b in breaks))

    def test_tap_cell_with_one_plain_strip_is_no_ring(self):
        """tall_tap's Activ cut down to its VSS rail strip: a plain rectangle, no loop; the ntap is gone."""
        out = _edited(self.gds["tall_tap"], "tall_tap", self.tmp / "tap_rail_only.gds", "Activ",
                      keep=db.Box(-1000, -1000, 10000, 100))
        breaks = ringqa.ring_breaks(out, "tall_tap")
        self.assertEqual(_kinds(breaks), [("ptap", "no ring"), ("ntap", "no ring")])
        self.assertIn("enclose nothing", breaks[0].detail)

    def test_tapless_cells_are_declared(self):
        """The fills are the only tall cells without the row template's rings; a fill's layout passes
        as tapless and fails where rings are expected."""
        self.assertEqual(sorted(c.name for c in TALL_CELLS if c.rings != ringqa.RINGS),
                         ["tall_fill_1", "tall_fill_2", "tall_fill_4"])
        self.assertTrue(all(c.rings == () for c in TALL_CELLS if c.rings != ringqa.RINGS))
        self.assertEqual(ringqa.ring_breaks(self.fill, TallFill1.name, TallFill1.rings), [])
        self.assertEqual(_kinds(ringqa.ring_breaks(self.fill, TallFill1.name)),
                         [("ptap", "no ring"), ("ntap", "no ring")])
        with self.assertRaises(SilinkError):
            ringqa.ring_breaks(self.fill, TallFill1.name, ("ptap", "nwell"))

    def test_cli_exit_status(self):
        name = "tall_inv_1"
        ok = subprocess.run([sys.executable, "-m", "silink.signoff.ringqa", str(self.gds[name]), name],
                            cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(ok.returncode, 0, ok.stdout + ok.stderr)
        bad_gds = self.tmp / "cli_gap.gds"
        ringqa.plant_ring_gap(self.gds[name], name, bad_gds, "ntap_top")
        bad = subprocess.run([sys.executable, "-m", "silink.signoff.ringqa", str(bad_gds), name],
                             cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(bad.returncode, 1, bad.stdout + bad.stderr)
        self.assertIn("ntap ring: gap", bad.stdout)
        for args, status in (([], 1), (["--tapless"], 0)):        # a fill: tapless only when told
            fill = subprocess.run([sys.executable, "-m", "silink.signoff.ringqa", str(self.fill), TallFill1.name, *args],
                                  cwd=ROOT, capture_output=True, text=True)
            self.assertEqual(fill.returncode, status, fill.stdout + fill.stderr)
        bare = _edited(self.gds[name], name, self.tmp / "cli_no_activ.gds", "Activ", drop=True)
        bare = subprocess.run([sys.executable, "-m", "silink.signoff.ringqa", str(bare), name],
                              cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(bare.returncode, 1, bare.stdout + bare.stderr)
        self.assertIn("ptap ring: no ring", bare.stdout)


if __name__ == "__main__":
    unittest.main()
