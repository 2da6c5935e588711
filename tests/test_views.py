"""The LEF views as a user's flow takes them (issue "CML LEF abstracts put every layout off its
abstract: FOREIGN 0 0, pins measured from the prBoundary corner"): every macro of every LEF the
build ships placed by OpenROAD in N, FS, FN and S and merged by OpenROAD-flow-scripts' own GDS
merge (signoff.placement), the shared case c-lef-origin, and planted layouts off their origin."""
from __future__ import annotations

import os
import unittest
from unittest import mock

import klayout.db

from silink.errors import SilinkError
from silink.kit import tech
from silink.limits import gates
from silink.signoff import damage, placement
from silink.views import abstract

from .support import library, workdir

# the shared case c-lef-origin: one cml_buf at (20, 20) um, orientation N
CASE = {"u1": ("cml_buf", 20.0, 20.0, "N")}
GRID = tech.rule("grid")
# planted: cell -> how its layout is moved (um); each other cell stays as built. cml_buf as 9e49d17
# drew it (prBoundary corner at (-3.16, -0.96)); four cells one grid step off, one per direction.
MOVED = {"cml_buf": (-3.16, -0.96), "tall_inv_1": (GRID, 0.0), "cml_term50": (0.0, -GRID),
         "cml_latch": (-GRID, 0.0), "tall_buf_1": (0.0, GRID)}


class LefPlacement(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.out, cls.res = library()
        cls.dir = workdir() / "lef_placement"
        cls.lefs = sorted((cls.out / "lib").glob("*.lef"))
        cls.gds = {n: cls.out / "lib" / f"{n}.gds" for n in cls.res.phys}

    def test_the_build_placed_and_merged_every_cell(self):
        """The build's check (output.placed) ran on every cell and passed; the pin check too."""
        checks = self.res.checks()
        for name in self.res.phys:
            for label in ("LEF placed", "LEF pins"):
                got = [c for c in checks[name] if c.name == label]
                with self.subTest(name, check=label):
                    self.assertEqual(len(got), 1)
                    self.assertTrue(got[0].passed, got[0].detail)
                    self.assertEqual(got[0].gates, (gates.LEF_PINS.name,))

    def test_case_c_lef_origin(self):
        """The shared case c-lef-origin, made as the case was: OpenROAD reads the technology LEF and
        the committed lib/cml_buf.lef and places one cml_buf with `place_inst -location {20 20}`, N;
        ORFS merges the built GDS. OpenROAD's placed INP and box are the case's numbers, and the
        merged layout has INP's pin shape there."""
        run = self.dir / "case"
        errors = placement.placed_errors([self.out / "lib/cml_buf.lef"], {"cml_buf": self.gds["cml_buf"]}, run,
                                         at=CASE)
        self.assertEqual(errors, {"cml_buf": []})
        insts, pins = placement.report(run)
        self.assertEqual(insts["u1"], ("cml_buf", "R0", (20.0, 20.0, 26.32, 37.44)))
        self.assertIn(("INP", "Metal3", (21.545, 29.59, 22.585, 29.79)), pins["u1"])
        self.assertRegex((run / "placed.def").read_text(), r"- u1 cml_buf \+ \w+ \( 20000 20000 \) N ;")
        ly = klayout.db.Layout()
        ly.read(str(run / "merged.gds"))
        pin = klayout.db.Region(ly.cell(placement.TOP).begin_shapes_rec(ly.find_layer(*tech.layer("Metal3.pin"))))
        self.assertIn(klayout.db.DBox(21.545, 29.59, 22.585, 29.79),
                      [p.bbox().to_dtype(ly.dbu) for p in pin.each()])
        # the same placement with the layout as 9e49d17 drew it: every pin and the box off by (-3.16, -0.96)
        old = damage.move_layout(self.gds["cml_buf"], self.dir / "cml_buf_9e49d17.gds", *MOVED["cml_buf"])
        errors = placement.placed_errors([self.out / "lib/cml_buf.lef"], {"cml_buf": old}, self.dir / "case_old",
                                         at=CASE)
        self.assertEqual(len(errors["cml_buf"]), 1 + len(pins["u1"]), errors)

    def test_layouts_off_their_origin_fail_alone(self):
        """Planted (MOVED): in one run with every other macro as built, exactly the moved ones fail, in
        each of the four orientations, the pin and the box; the build's own pin check
        (abstract.lef_pin_errors) fails each of them as well and passes the layout as built."""
        bad = dict(self.gds)
        for name, (dx, dy) in MOVED.items():
            bad[name] = damage.move_layout(self.gds[name], self.dir / f"{name}_moved.gds", dx, dy)
        errors = placement.placed_errors(self.lefs, bad, self.dir / "moved")
        self.assertEqual(sorted(n for n, e in errors.items() if e), sorted(MOVED))
        self.assertEqual(set(errors), set(self.gds))
        for name in MOVED:
            for orient in placement.ORIENTS.values():
                with self.subTest(name, orient=orient):
                    said = [e for e in errors[name] if f" placed {orient} " in e]
                    self.assertTrue(any("no prBoundary" in e for e in said), errors[name])
                    self.assertTrue(any(" pin " in e for e in said), errors[name])
            lef = self._lef(name)
            self.assertEqual(abstract.lef_pin_errors(lef, self.gds[name], name), [], name)
            self.assertNotEqual(abstract.lef_pin_errors(lef, bad[name], name), [], name)
            self.assertFalse(abstract.lef_placed_check(errors[name]).passed)

    def test_missing_or_unreadable_input_fails(self):
        """A LEF that lost its macro (emptied), a GDS without the macro's cell: that macro fails, the
        rest pass; no OpenROAD-flow-scripts (FLOW_HOME unset) stops the check with an error."""
        empty = self.dir / "emptied" / "cml_buf.lef"
        empty.parent.mkdir(parents=True, exist_ok=True)
        empty.write_text("")
        lefs = [p if p.name != "cml_buf.lef" else empty for p in self.lefs]
        other = empty.parent / "cml_term50.gds"           # a file of the right name holding another cell
        other.write_bytes(self.gds["cml_term100"].read_bytes())
        ly = klayout.db.Layout()
        ly.read(str(other))
        ly.cell("cml_term100").name = "cml_other"
        ly.write(str(other))
        wrong = dict(self.gds, cml_term50=other)
        errors = placement.placed_errors(lefs, wrong, self.dir / "garbled")
        self.assertEqual(sorted(n for n, e in errors.items() if e), ["cml_buf", "cml_term50"], errors)
        self.assertIn("define no macro cml_buf", errors["cml_buf"][0])
        self.assertTrue(any("no matching GDS" in e for e in errors["cml_term50"]), errors["cml_term50"])
        with mock.patch.dict(os.environ, {"FLOW_HOME": ""}):
            with self.assertRaisesRegex(SilinkError, "FLOW_HOME is not set"):
                placement.placed_errors(self.lefs, self.gds, self.dir / "no_orfs")

    def _lef(self, name: str) -> str:
        path = self.out / "lib" / f"{name}.lef"
        return path.read_text() if path.exists() else (self.out / "lib" / "silink_tall.lef").read_text()


if __name__ == "__main__":
    unittest.main()
