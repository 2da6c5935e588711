"""Each pin of each view of the kind its cell declares (issue "Nothing checks a LEF pin's DIRECTION or
USE: LEF files with every input marked OUTPUT land green"): the LEF's DIRECTION and USE as the
project's reader and as OpenROAD read them (`LEF pins`, `LEF placed`), a tall cell's Liberty pins
and Verilog ports (`view pins`); the shared case c-lef-direction; planted faults, each on a copy."""
from __future__ import annotations

import re
import unittest
from pathlib import Path
from unittest import mock

from silink import libraries
from silink.cell import PIN_KINDS, declared_pins, lef_kind_errors
from silink.flow import build, output
from silink.signoff import placement
from silink.tall import row
from silink.views import abstract, lef_text, pins

from .support import ROOT
from .test_independent import cell_block
from .test_views import _BuiltLefs

CASE = Path(__file__).parent / "fixtures" / "c-lef-direction"      # copied from ../shared/cases
# the case's two LEFs (copies of lib/cml_buf.lef at d1924ce, one word changed) -> the one error each must give
CASE_SAYS = {"cml_buf_inp_output.lef": "cml_buf pin INP: DIRECTION OUTPUT in the LEF; the cell declares INP an "
                                       "input: DIRECTION INPUT",
             "cml_buf_vdd_signal.lef": "cml_buf pin VDD: USE SIGNAL in the LEF; the cell declares VDD a power pin: "
                                       "USE POWER"}
DIRECTIONS = lef_text.DIRECTIONS + ("OUTPUT TRISTATE",)
TALL = [n for n, c in libraries.CELLS.items() if c.library == row.LIBRARY]
TALL_LIBS = sorted((ROOT / "lib").glob(f"{row.LIBRARY}_*.lib"))


def _macro(text: str, macro: str) -> re.Match:
    return re.search(rf"^MACRO {macro}\n.*?^END {macro}\n", text, re.S | re.M)


def with_statement(text: str, macro: str, pin: str, key: str, value: str | None) -> str:
    """The LEF text with PIN `pin` of MACRO `macro` saying `key value ;` (None: the statement removed)."""
    m = _macro(text, macro)
    new = "" if value is None else f"    {key} {value} ;\n"
    body, n = re.subn(rf"(^  PIN {pin}\n(?:(?!^  END {pin}\n).)*?)^    {key} [^;\n]*;\n", rf"\g<1>{new}",
                      m.group(0), count=1, flags=re.S | re.M)
    assert n == 1, (macro, pin, key)
    return text[:m.start()] + body + text[m.end():]


def lef_stated(text: str) -> dict[str, dict[str, tuple[str, str]]]:
    """macro -> pin -> (DIRECTION, USE) as the project's reader reads them."""
    macros, _ = lef_text.read_lef_text(text)
    return {n: {p.name: (p.direction, p.use) for p in m.pins.values()} for n, m in macros.items()}


def _said(cell: str, pin: str, kind: str, key: str, got: str) -> str:
    want = PIN_KINDS[kind].lef_direction if key == "DIRECTION" else PIN_KINDS[kind].lef_use
    a = {"input": "an input", "output": "an output", "inout": "an inout pin", "power": "a power pin",
         "ground": "a ground pin"}[kind]
    return f"{cell} pin {pin}: {got} in the LEF; the cell declares {pin} {a}: {key} {want}"


class CommittedViews(unittest.TestCase):
    """The committed views (no build): every LEF macro's pins, every tall cell's Liberty and Verilog pins."""

    def test_every_committed_lef_pin_says_its_declared_kind(self):
        seen = set()
        for path in sorted((ROOT / "lib").glob("*.lef")):
            for name, stated in lef_stated(path.read_text()).items():
                with self.subTest(path.name, macro=name):
                    self.assertEqual(lef_kind_errors(name, stated, declared_pins(name)), [])
                    seen.add(name)
        self.assertEqual(sorted(seen), sorted(libraries.CELLS))

    def test_every_tall_cells_liberty_and_model_say_its_declared_kinds(self):
        self.assertEqual(len(TALL_LIBS), 2)
        cells = [libraries.get(name)() for name in TALL]
        self.assertEqual(output.view_pin_errors(cells, ROOT / "lib"), {name: [] for name in TALL})

    def test_tall_dco_cs_vbn_is_a_supply_in_every_view(self):
        """The two views that disagreed before this issue: VBN, the row's tail bias, is a supply."""
        self.assertEqual(declared_pins("tall_dco_cs")["VBN"], "power")
        mac = lef_text.read_lef_text((ROOT / "lib" / f"{row.LIBRARY}.lef").read_text())[0]["tall_dco_cs"]
        self.assertEqual((mac.pins["VBN"].direction, mac.pins["VBN"].use), ("INOUT", "POWER"))
        for lib in TALL_LIBS:
            self.assertRegex(lib.read_text(), r"pg_pin \(VBN\) \{\n\s*voltage_name : VBN;\n\s*pg_type : primary_power;")

    def test_each_pin_given_each_other_direction_or_use_fails_alone(self):
        """Every pin of every committed macro with each other LEF DIRECTION (OUTPUT TRISTATE too), none,
        and each other USE: exactly one error, naming the pin and what it should say."""
        n = 0
        for path in sorted((ROOT / "lib").glob("*.lef")):
            for name, stated in lef_stated(path.read_text()).items():
                kinds = declared_pins(name)
                for pin, (d, u) in stated.items():
                    for key, values in (("DIRECTION", DIRECTIONS + ("",)), ("USE", lef_text.USES)):
                        for v in values:
                            if v == (d if key == "DIRECTION" else u):
                                continue
                            bad = dict(stated, **{pin: (v, u) if key == "DIRECTION" else (d, v)})
                            got = f"{key} {v}" if v else "no DIRECTION"
                            with self.subTest(name, pin=pin, key=key, value=v):
                                self.assertEqual(lef_kind_errors(name, bad, kinds),
                                                 [_said(name, pin, kinds[pin], key, got)])
                                n += 1
        self.assertGreater(n, 1000)

    def test_no_declaration_or_a_pin_of_no_kind_fails(self):
        stated = lef_stated((ROOT / "lib" / "cml_buf.lef").read_text())["cml_buf"]
        self.assertEqual(lef_kind_errors("nokit_cell", stated, declared_pins("nokit_cell")),
                         ["nokit_cell: no cell named nokit_cell declares its pins (cell.declared_pins): DIRECTION "
                          "and USE of the LEF cannot be checked"])
        kinds = {p: k for p, k in declared_pins("cml_buf").items() if p != "INN"}
        errors = lef_kind_errors("cml_buf", stated, kinds)
        self.assertEqual(len(errors), 1, errors)
        self.assertIn("cml_buf pin INN: the cell declares no kind of pin INN", errors[0])


def _pin_groups(text: str, cell: str) -> dict[str, tuple[int, int, str]]:
    """pin -> (start, end, kind) of each pin / pg_pin group of the cell (its text ends with the group's
    closing line)."""
    a, b = cell_block(text, cell)
    return {m.group(2): (a + m.start(), a + m.end(), m.group(1))
            for m in re.finditer(r"^    (pin|pg_pin) \((\S+)\) \{\n.*?^    \}\n", text[a:b], re.S | re.M)}


def liberty_faults(text: str, cell: str) -> list[tuple[str, str, str]]:
    """(pin, what, the Liberty text with that one fault) for each pin of the cell: each other direction
    of a pin group, a pin group made a pg_pin, a pg_pin made a pin, the other pg_type, the group removed."""
    out = []
    for pin, (s, e, kind) in _pin_groups(text, cell).items():
        group = text[s:e]
        variants = [("removed", "")]
        if kind == "pin":
            d = re.search(r"direction : (\w+);", group).group(1)
            variants += [(f"direction {o}", group.replace(f"direction : {d};", f"direction : {o};"))
                         for o in ("input", "output", "inout") if o != d]
            variants.append(("made a pg_pin", f"    pg_pin ({pin}) {{\n      voltage_name : {pin};\n"
                                              f"      pg_type : primary_power;\n    }}\n"))
        else:
            t = re.search(r"pg_type : (\w+);", group).group(1)
            other = "primary_ground" if t == "primary_power" else "primary_power"
            variants += [(other, group.replace(t, other)),
                         ("made a pin", f"    pin ({pin}) {{\n      direction : input;\n    }}\n")]
        out += [(pin, what, text[:s] + v + text[e:]) for what, v in variants]
    return out


def verilog_faults(text: str, module: str, cell_pins: dict[str, str]) -> list[tuple[str, str, str]]:
    """(pin, what, the model text with that one fault): each port given each other direction, each
    port removed, each supply of the cell added as an input port."""
    head = re.search(rf"module {module}\b[^;]*;", text).group(0)
    start, end = head.rindex("(") + 1, head.rindex(")")
    items = [i.strip() for i in head[start:end].split(",")]

    def header(new: list[str]) -> str:
        return text.replace(head, head[:start] + ", ".join(new) + head[end:])
    out = []
    for k, item in enumerate(items):
        d, name = item.split()[0], item.split()[-1]
        out += [(name, o, header(items[:k] + [o + item[len(d):]] + items[k + 1:]))
                for o in ("input", "output", "inout") if o != d]
        out.append((name, "removed", header(items[:k] + items[k + 1:])))
    out += [(pin, "a supply added", header([f"input {pin}"] + items)) for pin, kind in cell_pins.items()
            if PIN_KINDS[kind].verilog is None]
    return out


class LibertyAndVerilog(unittest.TestCase):
    """views.pins on copies of the committed Liberty files and Verilog models (no build)."""

    def test_each_liberty_pin_fault_fails_that_cell_alone(self):
        n = 0
        cells = {name: libraries.get(name)().pins for name in TALL}
        for lib in TALL_LIBS:
            text = lib.read_text()
            self.assertEqual(pins.liberty_pin_errors(cells, text), dict.fromkeys(TALL, []))
            for name in TALL:
                if f"  cell ({name}) {{" not in text:
                    self.assertFalse(pins._signal(cells[name]), name)      # physical only: no Liberty cell
                    continue
                for pin, what, bad in liberty_faults(text, name):
                    with self.subTest(lib.name, cell=name, pin=pin, fault=what):
                        self.assertNotEqual(bad, text)
                        errors = pins.liberty_pin_errors(cells, bad)
                        self.assertEqual([o for o, e in errors.items() if e], [name])
                        self.assertTrue(all(f"{name} pin {pin}:" in e for e in errors[name]), errors[name])
                        n += 1
        self.assertGreater(n, 200)

    def test_each_verilog_port_fault_fails(self):
        n = 0
        for name in TALL:
            cell = libraries.get(name)()
            try:
                model = cell.verilog_path()
            except Exception:
                self.assertFalse(pins._signal(cell.pins), name)
                self.assertEqual(pins.verilog_pin_errors(name, cell.pins, None, name), [])
                continue
            text = model.read_text()
            self.assertEqual(pins.verilog_pin_errors(name, cell.pins, text, cell.model_name), [])
            for pin, what, bad in verilog_faults(text, cell.model_name, cell.pins):
                with self.subTest(name, pin=pin, fault=what):
                    self.assertNotEqual(bad, text)
                    errors = pins.verilog_pin_errors(name, cell.pins, bad, cell.model_name)
                    self.assertEqual(len(errors), 1, errors)
                    self.assertIn(f"{name} pin {pin}:", errors[0])
                    n += 1
        self.assertGreater(n, 50)

    def test_input_it_cannot_read_fails(self):
        text = TALL_LIBS[0].read_text()
        kinds = {"tall_inv_1": libraries.get("tall_inv_1")().pins}
        a, b = cell_block(text, "tall_inv_1")
        group = text[a:b]
        for what, bad, said in [("cut in half", text[:len(text) // 2], "cannot be read"),
                                ("its last brace lost", text[:text.rindex("}")], "cannot be read"),
                                ("a group not closed", text.replace(group, group[:-2]), "cannot be read"),
                                ("empty", "", "cannot be read"),
                                ("no cell", text.replace("cell (tall_inv_1)", "cell (tall_inv_x)"), "has no cell"),
                                ("two cells", text.replace("  cell (tall_buf_1)", "  cell (tall_inv_1)"), "2 cells"),
                                ("a pin twice", text.replace(group, group.replace("pin (A)", "pin (Y)")), "twice"),
                                ("no direction", text.replace(group, group.replace("      direction : input;\n", "")),
                                 "without direction")]:
            with self.subTest(what):
                errors = pins.liberty_pin_errors(kinds, bad)["tall_inv_1"]
                self.assertTrue(any(said in e for e in errors), errors)
        model = libraries.get("tall_div2")().verilog_path().read_text()
        kinds = libraries.get("tall_div2")().pins
        for what, bad, said in [("no module", model.replace("module tall_div2", "modul tall_div2"), "no header"),
                                ("no direction", model.replace("(input CLK", "(CLK"), "is not '<input"),
                                ("a bus", model.replace("input CLK", "input [1:0] CLK"), "is not '<input"),
                                ("a port twice", model.replace("output reg Q", "output reg Q, input CLK"),
                                 "given twice"),
                                ("no model", None, "no Verilog model")]:
            with self.subTest(what):
                errors = pins.verilog_pin_errors("tall_div2", kinds, bad, "tall_div2")
                self.assertTrue(any(said in e for e in errors), errors)
        self.assertEqual(pins.verilog_ports(model, "tall_div2"), {"CLK": "input", "Q": "output"})
        self.assertEqual(pins.verilog_ports("module m ( );", "m"), {})
        with self.assertRaisesRegex(Exception, "is not '<input"):
            pins.verilog_ports("module m (input a, output [1:0] x);", "m")
        self.assertEqual(pins.verilog_ports("// m\nmodule m (input a, b, // c\n output reg x);", "m"),
                         {"a": "input", "b": "input", "x": "output"})


class BuiltLefs(_BuiltLefs):
    """The shared build's LEF files and layouts, through abstract.lef_pin_errors and OpenROAD."""
    DIR = "pin_kinds"

    def test_case_c_lef_direction(self):
        """The shared case's two LEFs against the built cml_buf, with the schematic's ports (as the
        issue ran them) and without: each fails, naming the pin and what it should say."""
        ports = self.res.phys["cml_buf"].cell.sch.ports
        self.assertEqual(self._errors(self._lef("cml_buf"), "cml_buf", ports), [])
        for case, said in CASE_SAYS.items():
            for given in (ports, None):
                with self.subTest(case, ports=given):
                    self.assertEqual(self._errors((CASE / case).read_text(), "cml_buf", given), [said])

    def test_one_fault_of_each_kind_in_each_cell_through_the_check(self):
        """Each built cell's LEF: its first signal pin given the other signal direction, its first
        supply USE SIGNAL, its first pin without DIRECTION: the check names exactly that."""
        for name, ph in self.res.phys.items():
            text, kinds = self._lef(name), ph.cell.pins
            sig = next((p for p in sorted(kinds) if kinds[p] in ("input", "output", "inout")), None)
            sup = next(p for p in sorted(kinds) if kinds[p] in ("power", "ground"))
            cases = [(sup, "USE", "SIGNAL", "USE SIGNAL"), (sorted(kinds)[0], "DIRECTION", None, "no DIRECTION")]
            if sig:
                other = "INPUT" if PIN_KINDS[kinds[sig]].lef_direction != "INPUT" else "OUTPUT"
                cases.append((sig, "DIRECTION", other, f"DIRECTION {other}"))
            for pin, key, value, got in cases:
                with self.subTest(name, pin=pin, key=key, value=value):
                    bad = with_statement(text, name, pin, key, value)
                    self.assertEqual(self._errors(bad, name, ph.cell.sch.ports), [_said(name, pin, kinds[pin],
                                                                                        key, got)])

    def test_a_writer_that_swaps_input_and_output_or_a_supplys_use_fails(self):
        """The LEF writer's own table changed in a copy (mock.patch: a deliberate test bug): INPUT and
        OUTPUT swapped, as in the issue; then power written USE SIGNAL. Every cell with such a pin
        fails, naming each; the check's table (cell.PIN_KINDS) is not the writer's."""
        swapped = {"input": ("OUTPUT", "SIGNAL"), "output": ("INPUT", "SIGNAL")}
        for patch, hit in ((swapped, ("input", "output")), ({"power": ("INOUT", "SIGNAL")}, ("power",))):
            with mock.patch.dict(abstract.LEF_DIR, patch):
                for name, ph in self.res.phys.items():
                    lef = abstract.lef(ph.builder, ph.cell.pins, build.lef_class(ph.cell, ph.builder),
                                       ph.cell.lef_site)
                    errors = self._errors(abstract.lef_library([lef]), name, ph.cell.sch.ports)
                    want = sorted(p for p, k in ph.cell.pins.items() if k in hit)
                    with self.subTest(name, patch=sorted(patch)):
                        self.assertEqual(sorted(re.match(rf"{name} pin (\S+):", e).group(1) for e in errors), want)
        self.assertEqual(abstract.LEF_DIR["input"], ("INPUT", "SIGNAL"))

    def test_the_build_checked_every_cells_views(self):
        checks = self.res.checks()
        for name in self.res.phys:
            labels = ["LEF pins", "LEF placed"] + (["Liberty and Verilog pins"] if name in TALL else [])
            for label in labels:
                got = [c for c in checks[name] if c.name == label]
                with self.subTest(name, check=label):
                    self.assertEqual(len(got), 1)
                    self.assertTrue(got[0].passed, got[0].detail)

    def test_placed_directions_and_uses_fail_alone(self):
        """Planted (KIND_FAULTS) in one OpenROAD placement and ORFS merge with every other macro as
        built: exactly those cells fail, each on the DIRECTION or USE OpenROAD read, naming the pin."""
        faults = {"cml_buf": [("INP", "DIRECTION", "OUTPUT")], "tall_inv_1": [("VDD", "USE", "SIGNAL")],
                  "tall_dco_cs": [("VBN", "DIRECTION", "INPUT"), ("VBN", "USE", "SIGNAL")],     # as before #57
                  "cml_term100": [("P", "DIRECTION", "INPUT")], "tall_dff_samp": [("Q", "DIRECTION", "INOUT")],
                  "tall_tiehi": [("VSS", "USE", "POWER")]}
        texts = {p: p.read_text() for p in self.lefs}
        for name, edits in faults.items():
            path = next(p for p in self.lefs if f"MACRO {name}\n" in texts[p])
            for pin, key, value in edits:
                texts[path] = with_statement(texts[path], name, pin, key, value)
        lefs = []
        for p, text in texts.items():
            lefs.append(self.dir / "kinds" / p.name)
            lefs[-1].parent.mkdir(parents=True, exist_ok=True)
            lefs[-1].write_text(text)
        errors = placement.placed_errors(lefs, self.gds, self.dir / "placed_kinds",
                                         ports={n: ph.cell.sch.ports for n, ph in self.res.phys.items()})
        self.assertEqual(sorted(n for n, e in errors.items() if e), sorted(faults), errors)
        for name, edits in faults.items():
            kinds = declared_pins(name)
            want = sorted(_said(name, pin, kinds[pin], key, f"{key} {value}").replace(
                "in the LEF;", "in the LEF as OpenROAD read it;") for pin, key, value in edits)
            with self.subTest(name):
                self.assertEqual(sorted(errors[name]), want)
                self.assertFalse(abstract.lef_placed_check(errors[name]).passed)


if __name__ == "__main__":
    unittest.main()
