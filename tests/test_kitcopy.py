"""The independence check against kit cells copied under our names: the shared cases
c-kit-copy-mirrored (a kit cell as it is, rotated by 180 degrees, mirrored) and
c-kit-copy-io-rotated (kit IO cells turned by a quarter turn), and copies of kit cells in each of
the eight orientations (every IO cell among them), moved, placed as an instance, under a larger
frame, stripped of the layers the check does not compare, or with a shape added. No build needed:
the inputs are drawn here from the kit's own GDS."""
from __future__ import annotations

import csv
import hashlib
import unittest
from functools import cache
from pathlib import Path
from unittest import mock

import klayout.db as db

from silink.errors import SilinkError
from silink.kit import tech
from silink.signoff import independence

from .support import workdir

CASE = Path(__file__).parent / "fixtures" / "c-kit-copy-mirrored"     # copied from ../shared/cases
IO_CASE = Path(__file__).parent / "fixtures" / "c-kit-copy-io-rotated"  # its README; inputs.csv below


@cache
def kit() -> dict[str, tuple[db.Layout, db.Cell]]:
    """The kit's cells by name (read once, when a test first asks)."""
    return {c.name: (ly, c) for _, ly, c in independence.kit_cells()}


def flat_copy(kit_cell: str, name: str, trans: db.Trans = db.Trans(), keep=None) -> db.Layout:
    """A layout holding one flat cell `name`: the kit cell's shapes under `trans` (on the layers
    `keep` only, when given)."""
    src_ly, src = kit()[kit_cell]
    ly = db.Layout()
    ly.dbu = src_ly.dbu
    cell = ly.create_cell(name)
    cell.copy_tree(src)
    cell.flatten(True)
    cell.transform(trans)
    if keep is not None:
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            if (info.layer, info.datatype) not in keep:
                cell.shapes(li).clear()
    return ly


def write(ly: db.Layout, name: str) -> Path:
    folder = workdir() / "kitcopy"
    folder.mkdir(exist_ok=True)
    path = folder / f"{name}.gds"
    ly.write(str(path))
    return path


def shapes_digest(ly: db.Layout, cell: db.Cell) -> str:
    """SHA-256 of a cell's drawing: on every layer (by number), its merged polygons and its texts,
    each sorted; two layouts with the same digest hold the same shapes, whatever their hierarchy."""
    h = hashlib.sha256()
    for li in sorted(ly.layer_indexes(), key=lambda i: (ly.get_info(i).layer, ly.get_info(i).datatype)):
        polygons = db.Region(cell.begin_shapes_rec(li)).merged()
        if polygons.is_empty():
            continue
        info = ly.get_info(li)
        h.update(f"{info.layer}/{info.datatype}:".encode())
        h.update("\n".join(sorted(str(p) for p in polygons.each())).encode())
        h.update("\n".join(sorted(str(t) for t in db.Texts(cell.begin_shapes_rec(li)).each())).encode())
    return h.hexdigest()


def about_centre(kit_cell: str, t: db.Trans) -> db.Trans:
    """t applied about the kit cell's bounding-box centre (the case's 'rotated about its centre')."""
    box = kit()[kit_cell][1].bbox()
    c = db.Vector((box.left + box.right) // 2, (box.bottom + box.top) // 2)
    return db.Trans(c) * t * db.Trans(-c)


class Case(unittest.TestCase):
    """c-kit-copy-mirrored: each of the three is its kit cell and fails."""

    def test_the_three_copies_fail(self):
        self.assertTrue((CASE / "README.md").exists())
        inputs = {"tall_copy_r0": ("sg13g2_dfrbp_1", db.Trans.R0, "R0"),
                  "tall_copy_r180": ("sg13g2_dfrbp_1", db.Trans.R180, "R180"),
                  "tall_copy_my": ("sg13g2_nand2_1", db.Trans.M90, "MY")}
        gds = {n: write(flat_copy(k, n, about_centre(k, db.Trans(t))), n) for n, (k, t, _) in inputs.items()}
        got = {m.cell: m for m in independence.closest(gds)}
        for name, (kit_cell, _, orient) in inputs.items():
            with self.subTest(name):
                m = got[name]
                self.assertEqual((m.closest, m.xor_fraction), (kit_cell, 0.0))
                check = independence.check(m)
                self.assertFalse(check.passed)
                self.assertIn(f"equal kit cell {kit_cell}", check.detail)
        # which of the equal orientations is named: the first of ORIENTATIONS that matches
        self.assertEqual(got["tall_copy_r180"].orientation, "R180")
        for m in got.values():          # the report's row says all of it
            r = independence.row(m)
            self.assertEqual(list(r), independence.COLUMNS)
            self.assertTrue(all(str(v) for v in r.values()), r)


class IoCase(unittest.TestCase):
    """c-kit-copy-io-rotated: sg13g2_io_inv_x1 as it is, turned by 90 degrees, and sg13g2_LevelUp
    turned by 270 degrees (about the origin), each the kit cell's tree copied, turned, flattened.
    The case's GDS files are not committed (no GDS is): each input is drawn here from the kit and
    must hold the same shapes as the case's file, by inputs.csv's digest (shapes_digest, read
    from each file of ../shared/cases/c-kit-copy-io-rotated)."""

    def test_the_three_inputs_fail_against_their_kit_cell(self):
        self.assertTrue((IO_CASE / "README.md").exists())
        with open(IO_CASE / "inputs.csv", newline="") as f:
            inputs = list(csv.DictReader(f))
        self.assertEqual([r["file"] for r in inputs], ["io_inv_x1_as_is.gds", "io_inv_x1_r90.gds", "levelup_r270.gds"])
        gds = {}
        for r in inputs:
            ly = flat_copy(r["kit_cell"], r["cell"], independence.ORIENTATIONS[r["trans"]])
            self.assertEqual(shapes_digest(ly, ly.cell(r["cell"])), r["shapes_sha256"], r["file"])
            gds[r["cell"]] = write(ly, r["cell"])
        got = {m.cell: m for m in independence.closest(gds)}
        for r in inputs:
            with self.subTest(r["file"]):
                m = got[r["cell"]]
                self.assertEqual((m.closest, m.orientation, m.xor_fraction), (r["kit_cell"], r["trans"], 0.0))
                check = independence.check(m)
                self.assertFalse(check.passed)
                self.assertIn(f"equal kit cell {r['kit_cell']} in {r['trans']}", check.detail)


class Orientations(unittest.TestCase):
    """Kit cells in every orientation, moved by an arbitrary step, flat or as an instance."""

    CELLS = ("sg13g2_a21oi_1", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1")   # none of them symmetric

    def test_every_orientation_moved_and_placed_is_caught(self):
        gds, want = {}, {}
        for k in self.CELLS:
            for o, t in independence.ORIENTATIONS.items():
                moved = db.Trans(db.Vector(1234, -567)) * t
                flat = f"ours_{k}_{o}_flat"
                gds[flat] = write(flat_copy(k, flat, moved), flat)
                ly = db.Layout()                            # the kit cell placed as an instance
                ly.dbu = kit()[k][0].dbu
                top = ly.create_cell(f"ours_{k}_{o}_inst")
                inner = ly.create_cell(f"inner_{k}")
                inner.copy_tree(kit()[k][1])
                top.insert(db.CellInstArray(inner.cell_index(), moved))
                gds[top.name] = write(ly, top.name)
                want[flat] = want[top.name] = (k, o)
        got = {m.cell: m for m in independence.closest(gds)}
        for name, (k, o) in want.items():
            with self.subTest(name):
                self.assertEqual((got[name].closest, got[name].orientation, got[name].xor_fraction), (k, o, 0.0))
                self.assertFalse(independence.check(got[name]).passed)

    def test_every_io_cell_turned_and_not_is_caught(self):
        """No kit cell is left out for its size or shape: each cell of sg13g2_io, pads and corner
        included, moved, in one orientation that swaps its width and height and one that does not
        (the k-th cell in the k-th of each four, so that each orientation is drawn about 11 times).
        A copy equal to a kit cell on the three layers in another orientation (a symmetric cell;
        sg13g2_DCPDiode's three layers are sg13g2_DCNDiode's) may be named by that one, at 0."""
        turned, kept = ("R90", "R270", "MXR90", "MYR90"), ("R0", "R180", "MX", "MY")
        io = [c.name for lib, _, c in independence.kit_cells() if lib == "sg13g2_io"]
        self.assertGreater(len(io), 40)
        gds = {}
        for k, cell in enumerate(io):
            for o in (turned[k % 4], kept[k % 4]):
                name = f"io_{cell}_{o}"
                trans = db.Trans(db.Vector(1234, -567)) * independence.ORIENTATIONS[o]
                gds[name] = write(flat_copy(cell, name, trans), name)
        for m in independence.closest(gds):
            with self.subTest(m.cell):
                self.assertEqual(m.xor_fraction, 0.0)
                self.assertFalse(independence.check(m).passed)

    def test_an_io_cell_under_a_larger_frame_is_caught(self):
        """A frame (prBoundary) three times the kit cell's size each way changes the cell's box,
        not its drawing; turned and not."""
        gds, want = {}, {}
        for k, o in (("sg13g2_io_nand2_x1", "R0"), ("sg13g2_LevelDown", "MXR90"), ("sg13g2_GateDecode", "R270")):
            name = f"framed_{k}_{o}"
            want[name] = (k, o)
            ly = flat_copy(k, name, independence.ORIENTATIONS[o])
            cell = ly.cell(name)
            box = cell.bbox()
            cell.shapes(ly.layer(*tech.layer("prBoundary"))).insert(
                db.Box(box.left - box.width(), box.bottom - box.height(), box.right + box.width(),
                       box.top + box.height()))
            gds[name] = write(ly, name)
        for m in independence.closest(gds):
            with self.subTest(m.cell):
                self.assertEqual((m.closest, m.orientation, m.xor_fraction), (*want[m.cell], 0.0))
                self.assertFalse(independence.check(m).passed)

    def test_a_copy_of_the_compared_layers_alone_is_caught(self):
        """Dropping the boundary, wells and implants changes the cell's box, not its drawing."""
        keep = {tech.layer(n) for n in independence.LAYERS}
        gds = {}
        for o in ("R0", "MY", "R180"):
            name = f"bare_{o}"
            gds[name] = write(flat_copy("sg13g2_dfrbp_1", name, independence.ORIENTATIONS[o], keep), name)
        for m in independence.closest(gds):
            with self.subTest(m.cell):
                self.assertEqual((m.closest, m.xor_fraction), ("sg13g2_dfrbp_1", 0.0))
                self.assertFalse(independence.check(m).passed)

    def test_a_shape_added_beyond_one_side_keeps_the_alignment(self):
        """A Metal1 square added left of and below a mirrored copy: aligned at the upper right, the
        fraction is the square's share of the union (reported; the gate fails only a zero)."""
        ly = flat_copy("sg13g2_nand2_1", "grown", db.Trans.M90)
        cell = ly.cell("grown")
        box = cell.bbox()
        square = db.Box(box.left - 2000, box.bottom - 2000, box.left - 1000, box.bottom - 1000)
        cell.shapes(ly.layer(*tech.layer("Metal1"))).insert(square)
        m, = independence.closest({"grown": write(ly, "grown")})
        drawn = independence._drawing(*kit()["sg13g2_nand2_1"])
        union = sum(drawn.areas.values()) + square.area()
        self.assertEqual((m.closest, m.orientation), ("sg13g2_nand2_1", "MY"))
        self.assertAlmostEqual(m.xor_fraction, square.area() / union, places=9)


class Search(unittest.TestCase):
    """The closest kit cell is the least fraction over every kit cell, orientation and alignment,
    whatever order the kit's cells come in (the bounds skip nothing that could come closer)."""

    KIT_SUBSET = ("sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_a21oi_1", "sg13g2_inv_1", "sg13g2_xor2_1")

    def exhaustive(self, mine_gds: Path, name: str) -> tuple[float, str, str]:
        ly = db.Layout()
        ly.read(str(mine_gds))
        mine = independence._drawing(ly, ly.cell(name))
        out = []
        for k in self.KIT_SUBSET:
            r0 = independence._drawing(*kit()[k])
            for i, (o, t) in enumerate(independence.ORIENTATIONS.items()):
                d = r0.transformed(t)
                out += [(independence._fraction(mine, d, s), k, i, o) for s in independence._offsets(mine, d)]
        best = min(out)
        return best[0], best[1], best[3]

    def test_least_fraction_in_both_orders(self):
        ly = flat_copy("sg13g2_nand2_1", "near", db.Trans.M90)       # a near copy: one extra square
        cell = ly.cell("near")
        cell.shapes(ly.layer(*tech.layer("Metal1"))).insert(db.Box(-3000, -3000, -2000, -2000))
        gds = {"near": write(ly, "near"), "other": write(flat_copy("sg13g2_nor2b_1", "other", db.Trans.R90), "other")}
        subset = [("sg13g2_stdcell", *kit()[n]) for n in self.KIT_SUBSET]
        want = {name: self.exhaustive(path, name) for name, path in gds.items()}
        for order in (subset, subset[::-1]):
            with mock.patch.object(independence, "kit_cells", lambda order=order: order):
                got = {m.cell: m for m in independence.closest(gds)}
            for name in gds:
                with self.subTest(name=name, first=order[0][2].name):
                    m = got[name]
                    self.assertEqual(m.closest, want[name][1])
                    self.assertEqual(m.orientation, want[name][2])
                    self.assertAlmostEqual(m.xor_fraction, want[name][0], places=12)
        self.assertGreater(got["other"].xor_fraction, got["near"].xor_fraction)


class Unreadable(unittest.TestCase):
    """Input the check cannot judge fails it (an error naming the cell), never a pass."""

    def test_a_cell_without_the_compared_layers(self):
        ly = db.Layout()
        ly.dbu = 0.001
        ly.create_cell("empty").shapes(ly.layer(*tech.layer("NWell"))).insert(db.Box(0, 0, 1000, 1000))
        with self.assertRaisesRegex(SilinkError, "no shape on Activ, GatPoly, Metal1"):
            independence.closest({"empty": write(ly, "empty")})

    def test_a_missing_cell(self):
        ly = flat_copy("sg13g2_inv_1", "other")
        with self.assertRaisesRegex(SilinkError, "no cell absent"):
            independence.closest({"absent": write(ly, "absent")})

    def test_no_kit_cell_to_compare_with(self):
        gds = {"lonely": write(flat_copy("sg13g2_inv_1", "lonely"), "lonely")}
        with mock.patch.object(independence, "kit_cells", lambda: []):
            with self.assertRaisesRegex(SilinkError, "no kit cell to compare lonely with"):
                independence.closest(gds)

    def test_another_database_unit(self):
        ly = flat_copy("sg13g2_inv_1", "coarse")
        ly.dbu = 0.005
        with self.assertRaisesRegex(SilinkError, "database unit"):
            independence.closest({"coarse": write(ly, "coarse")})


if __name__ == "__main__":
    unittest.main()
