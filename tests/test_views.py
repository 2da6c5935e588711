"""The LEF views as a user's flow takes them (issue "CML LEF abstracts put every layout off its
abstract: FOREIGN 0 0, pins measured from the prBoundary corner"): every macro of every LEF the
build ships placed by OpenROAD in N, FS, FN and S and merged by OpenROAD-flow-scripts' own GDS
merge (signoff.placement), the shared case c-lef-origin, and planted layouts off their origin."""
from __future__ import annotations

import os
import re
import unittest
from pathlib import Path
from unittest import mock

import klayout.db

from silink.errors import SilinkError
from silink.kit import tech
from silink.limits import gates
from silink.signoff import damage, placement, toolrun
from silink.views import abstract, lef_text

from .support import library, workdir

# the shared case c-lef-origin: one cml_buf at (20, 20) um, orientation N
CASE = {"u1": ("cml_buf", 20.0, 20.0, "N")}
GRID = tech.rule("grid")
# planted: cell -> how its layout is moved (um); each other cell stays as built. cml_buf as 9e49d17
# drew it (prBoundary corner at (-3.16, -0.96)); four cells one grid step off, one per direction.
MOVED = {"cml_buf": (-3.16, -0.96), "tall_inv_1": (GRID, 0.0), "cml_term50": (0.0, -GRID),
         "cml_latch": (-GRID, 0.0), "tall_buf_1": (0.0, GRID)}


class _BuiltLefs(unittest.TestCase):
    """The shared build's LEF files and layouts; runs in workdir()/DIR."""
    DIR = ""

    @classmethod
    def setUpClass(cls):
        cls.out, cls.res = library()
        cls.dir = workdir() / cls.DIR
        cls.lefs = sorted((cls.out / "lib").glob("*.lef"))
        cls.gds = {n: cls.out / "lib" / f"{n}.gds" for n in cls.res.phys}

    def _lef(self, name: str) -> str:
        """The text of the LEF file that defines `name` (its own, or the tall library's)."""
        path = self.out / "lib" / f"{name}.lef"
        return path.read_text() if path.exists() else (self.out / "lib" / "silink_tall.lef").read_text()

    def _errors(self, text: str, name: str, ports=None) -> list[str]:
        """The build's pin check of `text` against the built layout of `name`; its verdict, the gate's."""
        errors = abstract.lef_pin_errors(text, self.gds[name], name, ports)
        self.assertEqual(abstract.lef_pin_check(errors).passed, not errors)
        return errors


class LefPlacement(_BuiltLefs):
    DIR = "lef_placement"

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
        insts, pins, _ = placement.report(run)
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
        ports = {n: ph.cell.sch.ports for n, ph in self.res.phys.items()}      # as the build runs it
        errors = placement.placed_errors(lefs, wrong, self.dir / "garbled_ports", ports=ports)
        self.assertEqual(sorted(n for n, e in errors.items() if e), ["cml_buf", "cml_term50"], errors)
        self.assertTrue(any("no matching GDS" in e for e in errors["cml_term50"]), errors["cml_term50"])
        with mock.patch.dict(os.environ, {"FLOW_HOME": ""}):
            with self.assertRaisesRegex(SilinkError, "FLOW_HOME is not set"):
                placement.placed_errors(self.lefs, self.gds, self.dir / "no_orfs")



GARBLED = Path(__file__).parent / "fixtures" / "c-gates-garbled"     # copied from ../shared/cases
# the case's four LEFs (copies of lib/cml_buf.lef at 9e49d17) -> what the pin check must say
GARBLED_CASES = {"cml_buf_empty.lef": "the LEF has no MACRO cml_buf",
                 "cml_buf_no_pins.lef": "the LEF lacks PIN INN, INP, OUTN, OUTP, VBN, VDD, VSS",
                 "cml_buf_rect_unreadable.lef": "the LEF cannot be read: LEF line 12: unknown statement 'DIRECTXION'",
                 "cml_buf_inn_missing.lef": "the LEF lacks PIN INN "}
# planted in one placement run beside every other macro as built: cell -> the pin its LEF loses
# (an input, a second output, a supply, a clock, the tall library's LEF and a CML cell's own)
PIN_LOST = {"cml_buf": "INN", "tall_arb": "QB", "tall_tdc_vn": "OUTF", "cml_dffm": "VDD", "tall_dff_samp": "CLK",
            "tall_fill_1": "VSS"}


def without_pin(text: str, macro: str, pin: str) -> str:
    """The LEF text with PIN `pin` of MACRO `macro` removed."""
    m = re.search(rf"^MACRO {macro}\n.*?^END {macro}\n", text, re.S | re.M)
    body = re.sub(rf"^  PIN {pin}\n.*?^  END {pin}\n", "", m.group(0), count=1, flags=re.S | re.M)
    assert body != m.group(0), (macro, pin)
    return text[:m.start()] + body + text[m.end():]


class UnreadableLef(_BuiltLefs):
    """Issue "The LEF pin check passes an empty LEF, a LEF without pins and a LEF it cannot read":
    both LEF checks fail a LEF they cannot read or that lacks a pin of the cell."""
    DIR = "lef_unreadable"

    def test_case_c_gates_garbled(self):
        """The shared case's four LEFs against the built cml_buf, as the issue ran them (no ports
        given: the layout's labelled pins) and as the build runs them (the schematic's ports): each
        fails, saying why; the built LEF passes."""
        ports = self.res.phys["cml_buf"].cell.sch.ports
        self.assertEqual(sorted(ports), ["INN", "INP", "OUTN", "OUTP", "VBN", "VDD", "VSS"])
        self.assertEqual(self._errors(self._lef("cml_buf"), "cml_buf"), [])
        self.assertEqual(self._errors(self._lef("cml_buf"), "cml_buf", ports), [])
        for case, said in GARBLED_CASES.items():
            for given in (None, ports):
                with self.subTest(case, ports=given):
                    errors = self._errors((GARBLED / case).read_text(), "cml_buf", given)
                    self.assertEqual(len(errors), 1, errors)
                    self.assertIn(said, errors[0])

    def test_each_pin_of_each_cell_removed_fails(self):
        """Every built cell's LEF with one of its pins removed, each pin in turn: fails naming the pin."""
        n = 0
        for name, ph in self.res.phys.items():
            text = self._lef(name)
            for pin in ph.cell.sch.ports:
                with self.subTest(name, pin=pin):
                    errors = self._errors(without_pin(text, name, pin), name, ph.cell.sch.ports)
                    self.assertEqual(errors, [f"{name}: the LEF lacks PIN {pin} (the cell's pins: "
                                              f"{' '.join(sorted(ph.cell.sch.ports))})"])
                    n += 1
        self.assertGreater(n, 100)

    def test_a_pin_of_no_port_fails(self):
        """A port missing from the schematic's list, or a LEF pin renamed: the LEF has a pin that is no pin
        of the cell."""
        ph = self.res.phys["cml_buf"]
        errors = self._errors(self._lef("cml_buf"), "cml_buf", ["X"] + [p for p in ph.cell.sch.ports])
        self.assertEqual(errors, ["cml_buf: the LEF lacks PIN X (the cell's pins: INN INP OUTN OUTP VBN VDD VSS X)"])
        renamed = self._lef("cml_buf").replace("PIN INN\n", "PIN INX\n").replace("END INN\n", "END INX\n")
        errors = self._errors(renamed, "cml_buf", ph.cell.sch.ports)
        self.assertIn("cml_buf: the LEF lacks PIN INN", errors[0])
        self.assertIn("cml_buf: LEF PIN INX is no pin of the cell", errors[1])

    def test_every_token_garbled_or_the_text_cut_fails(self):
        """cml_buf's LEF with any one word changed (an X appended), or cut after any line before the
        macro's END: fails; no garbling crashes the check."""
        lines = self._lef("cml_buf").splitlines()
        end = lines.index("END cml_buf")
        n = 0
        for i, line in enumerate(lines):
            for m in re.finditer(r"[^\s;]+", line):
                bad = lines[:i] + [line[:m.end()] + "X" + line[m.end():]] + lines[i + 1:]
                with self.subTest(line=i + 1, garbled=bad[i]):
                    self.assertNotEqual(self._errors("\n".join(bad) + "\n", "cml_buf"), [])
                    n += 1
        for i in range(end + 1):
            with self.subTest(cut_after=i):
                self.assertNotEqual(self._errors("\n".join(lines[:i]) + "\n", "cml_buf"), [])
        self.assertGreater(n, 200)

    def test_only_the_rect_keyword_garbled_fails_every_cell(self):
        """Every RECT written RECTX (the case's garbling, without its side effect on DIRECTION), in
        each cell's LEF: the LEF cannot be read."""
        for name in self.res.phys:
            bad = re.sub(r"^(\s*)RECT ", r"\1RECTX ", self._lef(name), flags=re.M)
            with self.subTest(name):
                errors = self._errors(bad, name)
                self.assertEqual(len(errors), 1, errors)
                self.assertRegex(errors[0], r"the LEF cannot be read: LEF line \d+: unknown statement 'RECTX'")

    def test_placed_pins_lost_fail_alone(self):
        """Planted (PIN_LOST): in one OpenROAD placement and ORFS merge with every other macro as built,
        exactly the cells whose LEF lost a pin fail, in each orientation, naming the pin."""
        texts = {p: p.read_text() for p in self.lefs}
        for name, pin in PIN_LOST.items():
            path = next(p for p in self.lefs if f"MACRO {name}\n" in texts[p])
            texts[path] = without_pin(texts[path], name, pin)
        lefs = []
        for p, text in texts.items():
            lefs.append(self.dir / "pins_lost" / p.name)
            lefs[-1].parent.mkdir(parents=True, exist_ok=True)
            lefs[-1].write_text(text)
        ports = {n: ph.cell.sch.ports for n, ph in self.res.phys.items()}
        errors = placement.placed_errors(lefs, self.gds, self.dir / "placed_pins_lost", ports=ports)
        self.assertEqual(sorted(n for n, e in errors.items() if e), sorted(PIN_LOST), errors)
        for name, pin in PIN_LOST.items():
            with self.subTest(name, pin=pin):
                self.assertEqual(len(errors[name]), len(placement.ORIENTS), errors[name])
                for e in errors[name]:
                    self.assertTrue(e.endswith(f": no placed rectangle of pin {pin}"), e)
                self.assertFalse(abstract.lef_placed_check(errors[name]).passed)
        # without the schematic's ports, the layout's labelled pins name the same pins
        errors = placement.placed_errors(lefs, {n: self.gds[n] for n in PIN_LOST}, self.dir / "placed_no_ports")
        self.assertEqual({n: len(e) for n, e in errors.items()}, {n: len(placement.ORIENTS) for n in PIN_LOST})

    def test_a_lef_openroad_cannot_read_stops_the_placement(self):
        """RECTX in cml_buf's LEF: OpenROAD discards the file (ODB-0292); the run is a tool error."""
        bad = self.dir / "rectx" / "cml_buf.lef"
        bad.parent.mkdir(parents=True, exist_ok=True)
        bad.write_text(re.sub(r"^(\s*)RECT ", r"\1RECTX ", self._lef("cml_buf"), flags=re.M))
        with self.assertRaisesRegex(toolrun.ToolError, "OpenROAD did not complete"):
            placement.placed_errors([bad], {"cml_buf": self.gds["cml_buf"]}, self.dir / "placed_rectx")


_LEF = """VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO c
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN c 0 0 ;
  SIZE 2.000 BY 3.000 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 0.200 0.300 0.400 ;
    END
  END A
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 2.000 0.100 ;
  END
END c
END LIBRARY
"""
# one statement of _LEF replaced -> what the reader's error says
_BROKEN = {("RECT 0.100 0.200 0.300 0.400 ;", "RECT 0.100 0.200 0.300 ;"): "RECT takes 4 numbers",
           ("RECT 0.100 0.200 0.300 0.400 ;", "RECT 0.100 0.200 0.300 0.4x0 ;"): "'0.4x0' is not a number",
           ("RECT 0.100 0.200 0.300 0.400 ;", "POLYGON 0 0 1 0 1 1 ;"): "a POLYGON shape, which this reader",
           ("LAYER Metal2 ;", "LAYERX Metal2 ;"): "unknown statement 'LAYERX' in a PORT of PIN A",
           ("DIRECTION INPUT ;", "DIRECTION IN ;"): "DIRECTION 'IN' is none of",
           ("DIRECTION INPUT ;", "DIRECTION INPUT TRISTATE ;"): "DIRECTION 'INPUT TRISTATE' is none of",
           ("DIRECTION INPUT ;", "DIRECTION OUTPUT TRISTATE X ;"): "DIRECTION 'OUTPUT TRISTATE X' is none of",
           ("USE SIGNAL ;", "USE SIGNAL POWER ;"): "USE 'SIGNAL POWER' is none of",
           ("END A", "END B"): "END B where END A closes the block",
           ("END c\n", "END d\n"): "END d where END c closes the block",
           ("SIZE 2.000 BY 3.000 ;", "SIZE 2.000 3.000 ;"): "is not one 'SIZE w BY h'",
           ("ORIGIN 0 0 ;", "ORIGIN 0 ;"): "ORIGIN takes 2 numbers",
           ("FOREIGN c 0 0 ;", "FOREIGN c 0 ;"): "FOREIGN 'c 0' is not one",
           ("CLASS BLOCK ;", "CLASS BLOCKS ;"): "CLASS 'BLOCKS' is none of",
           ("SYMMETRY X Y ;", "SYMMETRY X Z ;"): "SYMMETRY 'X Z' is not made of",
           ("VERSION 5.8 ;", "VERSION 5.8X ;"): "VERSION '5.8X' is malformed",
           ('BUSBITCHARS "[]" ;', 'BUSBITCHARS "[]" X ;'): "BUSBITCHARS '\"[]\" X' is malformed",
           ('DIVIDERCHAR "/" ;', 'DIVIDERCHAR "/ ;'): "unterminated string",
           ("  OBS\n", "  OBSX\n"): "unknown statement 'OBSX' in MACRO c",
           ("END LIBRARY", "END LIBRARY\nMACRO d"): "text after END LIBRARY",
           ("  PIN A\n", "  PIN A\n    PIN A\n"): "unknown statement 'PIN' in PIN A",
           ("    PORT\n", "    PORTS\n"): "unknown statement 'PORTS' in PIN A",
           ("END c\nEND LIBRARY\n", ""): "LEF ends inside MACRO c",
           ("      LAYER Metal2 ;\n", ""): "RECT before any LAYER"}


class LefReader(unittest.TestCase):
    """views.lef_text reads every statement of a LEF and refuses what it cannot read (no build)."""

    def test_a_small_lef(self):
        macros, sites = lef_text.read_lef_text(_LEF)
        self.assertEqual(sites, {})
        mac = macros["c"]
        self.assertEqual((mac.cls, mac.width, mac.height, mac.origin, mac.foreign), ("BLOCK", 2.0, 3.0, (0.0, 0.0),
                                                                                    ("c", 0.0, 0.0)))
        self.assertEqual(mac.pins["A"], lef_text.LefPin("A", "INPUT", "SIGNAL", [("Metal2", 0.1, 0.2, 0.3, 0.4)]))
        # OUTPUT TRISTATE is read in full, a missing DIRECTION as none (the pin check refuses both here)
        for was, now, said in (("DIRECTION INPUT ;", "DIRECTION output tristate ;", "OUTPUT TRISTATE"),
                               ("    DIRECTION INPUT ;\n", "", "")):
            self.assertEqual(lef_text.read_lef_text(_LEF.replace(was, now))[0]["c"].pins["A"].direction, said)
        self.assertEqual(mac.obs_layers, {"Metal1"})
        # keywords in any case; END LIBRARY may be left out (the spec allows it)
        self.assertEqual(lef_text.read_lef_text(_LEF.replace("RECT", "rect").replace("END LIBRARY\n", ""))[0], macros)

    def test_each_broken_statement_is_refused(self):
        for (was, now), said in _BROKEN.items():
            with self.subTest(now):
                self.assertIn(was, _LEF)
                with self.assertRaisesRegex(SilinkError, r"LEF (line \d+|ends)") as got:
                    lef_text.read_lef_text(_LEF.replace(was, now, 1))
                self.assertIn(said, str(got.exception))

    def test_two_pins_or_macros_of_one_name_are_refused(self):
        pin = re.search(r"  PIN A\n.*?  END A\n", _LEF, re.S).group(0)
        with self.assertRaisesRegex(SilinkError, "a second PIN A in MACRO c"):
            lef_text.read_lef_text(_LEF.replace(pin, pin + pin))
        mac = re.search(r"MACRO c\n.*?END c\n", _LEF, re.S).group(0)
        with self.assertRaisesRegex(SilinkError, "a second MACRO c"):
            lef_text.read_lef_text(_LEF.replace(mac, mac + mac))

    def test_the_kits_lef_files_are_read(self):
        """The kit's standard-cell, technology and I/O LEF files (statements this library does not
        write: LAYER, VIA, SITE, ANTENNA*, PROPERTY, ...) are read, every macro with its pins."""
        for parts in (("sg13g2_stdcell", "lef", "sg13g2_stdcell.lef"), ("sg13g2_stdcell", "lef", "sg13g2_tech.lef"),
                      ("sg13g2_io", "lef", "sg13g2_io.lef")):
            path = tech.kit_path("libs.ref", *parts)
            with self.subTest(path.name):
                text = path.read_text()
                macros, _ = lef_text.read_lef_text(text)
                self.assertEqual(sorted(macros), sorted(re.findall(r"^MACRO (\S+)", text, re.M)))
                pins = sum(len(re.findall(r"^\s*PIN \S+", m.group(0), re.M))
                           for m in re.finditer(r"^MACRO (\S+)\n.*?^END \1\b", text, re.S | re.M))
                self.assertEqual(sum(len(m.pins) for m in macros.values()), pins)

    def test_a_file_it_cannot_read_is_named(self):
        bad = workdir() / "lef_reader" / "bad.lef"
        bad.parent.mkdir(parents=True, exist_ok=True)
        bad.write_text(_LEF.replace("RECT ", "RECTX "))
        with self.assertRaisesRegex(SilinkError, rf"{re.escape(str(bad))}: LEF line 15: unknown statement 'RECTX'"):
            lef_text.read_lef([bad])
        # a malformed statement is named by its own line, not the next one's
        with self.assertRaisesRegex(SilinkError, r"LEF line 15: RECT takes 4 numbers"):
            lef_text.read_lef_text(_LEF.replace("0.300 0.400 ;", "0.300 ;"))
        with self.assertRaisesRegex(SilinkError, r"LEF line 8: SIZE: '3.0x0' is not a number"):
            lef_text.read_lef_text(_LEF.replace("BY 3.000", "BY 3.0x0"))


if __name__ == "__main__":
    unittest.main()
