"""Liberty characterization on hand-made schematic cells (tests/cases/t*.cdl): structure of the
written library, table trends, corner order, a table against a fresh simulation, the planted
fault "a Liberty delay halved", and setup/hold of a flip-flop."""
from __future__ import annotations

import math
import re
import shutil
import tempfile
import time
import unittest
from pathlib import Path

from silink.characterize import boolean, nldm, nldm_decks, nldm_method
from silink.errors import SilinkError
from silink.kit import corners, netlist, tech
from silink.views import liberty

CASES = Path(__file__).parent / "cases"
JOBS = tech.cores()

INV = nldm_method.CharSpec("tinv", ["A"], ["Y"], {"Y": "!A"}, [nldm_method.Timing("A", "Y", "negative_unate")], area=1.44)
NAND2 = nldm_method.CharSpec("tnand2", ["A", "B"], ["Y"], {"Y": "!(A&B)"},
                             [nldm_method.Timing("A", "Y", "negative_unate"), nldm_method.Timing("B", "Y", "negative_unate")], area=2.0)
DFF = nldm_method.CharSpec("tdff", ["CLK", "D"], ["Q"], {"Q": "IQ"},
                           [nldm_method.Timing("CLK", "Q", "non_unate", "rising_edge")],
                           ff={"clocked_on": "CLK", "next_state": "D"}, constraints=(("D", "CLK"),), area=10.0)
DIV2 = nldm_method.CharSpec("tdiv2", ["CLK"], ["Q"], {"Q": "IQ"}, [nldm_method.Timing("CLK", "Q", "non_unate", "rising_edge")],
                            ff={"clocked_on": "CLK", "next_state": "!IQ"}, area=10.0)
INVQ = nldm_method.CharSpec("tinvq", ["A"], ["Y"], {"Y": "!A"}, [nldm_method.Timing("A", "Y", "negative_unate")],
                            bias={"VDDQ": 1.2, "VBN": 0.9})
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CHECK_POINT = (0.05, 0.02)       # off the table grid: interpolation is part of the check
_state: dict = {}


def ngspice_netlist(name: str, tmp: Path) -> Path:
    """The hand CDL converted to X form, as the pre-layout simulation netlist."""
    p = tmp / f"{name}.spice"
    p.write_text(netlist.to_ngspice(netlist.parse((CASES / f"{name}.cdl").read_text())))
    return p


def setUpModule():
    tmp = Path(tempfile.mkdtemp(prefix="silink-liberty-"))
    _state["tmp"] = tmp
    t0 = time.time()
    nets = {s.cell: ngspice_netlist(s.cell, tmp) for s in (INV, NAND2, DFF, DIV2, INVQ)}
    nets["tnand2"] = CASES / "tnand2.cdl"       # device-letter M lines: converted by the characterizer
    _state["nets"] = nets
    res = {}
    for corner in ("typical", "slow"):
        res[("tinv", corner)] = nldm.characterize(INV, nets["tinv"], "tinv", corner, tmp / "char", JOBS)
    for spec in (NAND2, DFF, DIV2, INVQ):
        res[(spec.cell, "typical")] = nldm.characterize(spec, nets[spec.cell], spec.cell, "typical", tmp / "char", JOBS)
    _state["res"] = res
    _state["typ"] = liberty.liberty_text(corners.library_name("typical"), corners.corner_of("typical").opcond, "typical",
                                         [(s, res[(s.cell, "typical")]) for s in (INV, NAND2, DFF, DIV2, INVQ)])
    _state["slow"] = liberty.liberty_text(corners.library_name("slow"), corners.corner_of("slow").opcond, "slow",
                                          [(INV, res[("tinv", "slow")])])
    _state["char_s"] = time.time() - t0


def tearDownModule():
    shutil.rmtree(_state.get("tmp", ""), ignore_errors=True)


def arc_of(res: dict, related: str, pin: str) -> dict:
    return next(a for a in res["arcs"] if a["arc"].related == related and a["arc"].pin == pin)


class Functions(unittest.TestCase):
    def test_liberty_boolean_syntax(self):
        f = boolean.evaluate
        self.assertEqual(f("!(A&B)", {"A": 1, "B": 1}), 0)
        self.assertEqual(f("A B + C", {"A": 1, "B": 0, "C": 1}), 1)      # juxtaposition is AND
        self.assertEqual(f("A'", {"A": 0}), 1)
        self.assertEqual(f("A^B", {"A": 1, "B": 1}), 0)
        self.assertEqual(f("(A|B)*!C", {"A": 0, "B": 1, "C": 0}), 1)
        with self.assertRaises(SilinkError):
            f("A &", {"A": 1})

    def test_side_inputs_from_function(self):
        states = nldm_decks.side_states(NAND2, NAND2.arcs[0])
        self.assertEqual(states, [("negative_unate", {"B": 1})])
        with self.assertRaisesRegex(SilinkError, "no input state"):
            nldm_decks.side_states(NAND2, nldm_method.Timing("A", "Y", "positive_unate"))

    def test_library_names(self):
        self.assertEqual(corners.library_name("typical"), "silink_tall_typ_1p20V_25C")
        self.assertEqual(corners.library_name("slow"), "silink_tall_slow_1p08V_125C")


class Structure(unittest.TestCase):
    def test_library_parses_with_header(self):
        for key, corner in (("typ", "typical"), ("slow", "slow")):
            c = corners.corner_of(corner)
            lib = liberty.parse_liberty(_state[key])
            self.assertEqual(lib.args, [corners.library_name(corner)])
            a = lib.attrs
            self.assertEqual(a["time_unit"], "1ns")
            self.assertEqual(a["capacitive_load_unit"], ["1", "pf"])
            self.assertEqual(a["leakage_power_unit"], "1nW")
            self.assertEqual(float(a["nom_voltage"]), c.vdd)
            self.assertEqual(float(a["nom_temperature"]), c.temp)
            for th, v in (("slew_lower_threshold_pct_rise", 20), ("slew_upper_threshold_pct_fall", 80),
                          ("input_threshold_pct_rise", 50), ("output_threshold_pct_fall", 50)):
                self.assertEqual(float(a[th]), v, th)
            oc = lib.find("operating_conditions")
            self.assertEqual(len(oc), 1)
            self.assertEqual(float(oc[0].attrs["voltage"]), c.vdd)
            self.assertEqual(a["default_operating_conditions"], oc[0].args[0])
            self.assertIn("voltage_map", a)
            text = _state[key]
            self.assertIn(f"voltage_map (VDD, {c.vdd:g});", text)
            self.assertIn("voltage_map (VSS, 0);", text)

    def test_every_arc_has_full_tables(self):
        lib = liberty.parse_liberty(_state["typ"])
        for spec in (INV, NAND2, DFF, DIV2, INVQ):
            cell = lib.find("cell", spec.cell)[0]
            self.assertEqual({g.args[0] for g in cell.find("pg_pin")},
                             set(spec.power_pins) | set(spec.bias))
            self.assertGreater(float(cell.attrs["cell_leakage_power"]), 0)
            for arc in spec.arcs:
                pin = cell.find("pin", arc.pin)[0]
                self.assertEqual(pin.attrs["function"], spec.functions[arc.pin])
                timing = [g for g in pin.find("timing") if g.attrs["related_pin"] == arc.related]
                self.assertEqual(len(timing), 1)
                self.assertEqual(timing[0].attrs["timing_type"], arc.kind)
                for t in TABLES:
                    vals = liberty._floats(timing[0].find(t)[0].attrs["values"])
                    self.assertEqual([len(r) for r in vals], [3, 3, 3], t)
                    self.assertTrue(all(v > 0 for r in vals for v in r), t)
                power = [g for g in pin.find("internal_power") if g.attrs["related_pin"] == arc.related]
                self.assertEqual(len(power), 1)
                self.assertTrue(power[0].find("rise_power") and power[0].find("fall_power"))
            for p in spec.inputs:
                cap = float(cell.find("pin", p)[0].attrs["capacitance"])
                self.assertTrue(0.0005 < cap < 0.02, f"{spec.cell}/{p}: {cap} pF")
        dff = lib.find("cell", "tdff")[0]
        self.assertEqual(dff.find("ff")[0].attrs["next_state"], "D")
        self.assertEqual(lib.find("cell", "tdiv2")[0].find("ff")[0].attrs["next_state"], "!IQ")
        self.assertEqual(dff.find("pin", "CLK")[0].attrs["clock"], "true")
        self.assertIn("voltage_map (VDDQ, 1.2);", _state["typ"])
        self.assertIn('when : "!A";', _state["typ"])

    def test_bad_structure_is_refused(self):
        with self.assertRaises(SilinkError):
            liberty.parse_liberty(_state["typ"].replace("cell (tinv) {", "cell (tinv) ", 1))


class Trends(unittest.TestCase):
    def test_delay_grows_with_load_and_slew(self):
        for (cell, corner), res in _state["res"].items():
            for a in res["arcs"]:
                for t in TABLES[:2]:
                    m = a[t]
                    for i in range(3):
                        for j in range(2):
                            self.assertLess(m[i][j], m[i][j + 1], f"{cell} {corner} {t} load")
                    if a["arc"].kind == "combinational":     # clock-to-Q too, though less sharply
                        for j in range(3):
                            for i in range(2):
                                self.assertLess(m[i][j], m[i + 1][j], f"{cell} {corner} {t} slew")
                for t in TABLES[2:]:
                    self.assertLess(a[t][1][0], a[t][1][2], f"{cell} {corner} {t} load")

    def test_typical_faster_than_slow(self):
        typ = arc_of(_state["res"][("tinv", "typical")], "A", "Y")
        slow = arc_of(_state["res"][("tinv", "slow")], "A", "Y")
        for t in TABLES:
            for i in range(3):
                for j in range(3):
                    self.assertLess(typ[t][i][j], slow[t][i][j], f"{t}[{i}][{j}]")

    def test_inverter_figures_are_plausible(self):
        typ = arc_of(_state["res"][("tinv", "typical")], "A", "Y")
        # a minimum 130 nm inverter: tens of ps into 10 fF
        self.assertTrue(0.02 < typ["cell_rise"][1][1] < 0.3)
        self.assertTrue(0.02 < typ["cell_fall"][1][1] < 0.3)
        leak = _state["res"][("tinv", "typical")]["leakage_avg"]
        self.assertTrue(0 < leak < 100, leak)


class AgainstSimulation(unittest.TestCase):
    def check(self, text, spec, arc, table, corner="typical"):
        return nldm.check_arc(text, spec, _state["nets"][spec.cell], spec.cell, corner, _state["tmp"] / "check",
                              arc, table, *CHECK_POINT)

    def test_tables_match_a_fresh_simulation(self):
        for text, spec, corner in ((_state["typ"], INV, "typical"), (_state["slow"], INV, "slow"),
                                   (_state["typ"], DFF, "typical")):
            for table in ("cell_rise", "cell_fall"):
                ok, lib, got = self.check(text, spec, spec.arcs[0], table, corner)
                self.assertTrue(ok, f"{spec.cell} {corner} {table}: library {lib:.4f} ns, simulated {got:.4f} ns")

    def test_planted_fault_halved_delay_is_caught(self):
        text = _state["typ"]
        cell = text.index("cell (tinv)")
        start = text.index("cell_rise (delay_3x3)", cell)
        vstart = text.index("values (", start)
        vend = text.index(");", vstart)
        halved = re.sub(r"[0-9.eE+-]+(?=[,\"])", lambda m: f"{float(m.group()) / 2:.5g}", text[vstart:vend])
        bad = text[:vstart] + halved + text[vend:]
        self.assertNotEqual(bad, text)
        self.assertAlmostEqual(
            liberty.read_liberty_delay(bad, "tinv", "Y", "A", "cell_rise", *CHECK_POINT),
            liberty.read_liberty_delay(text, "tinv", "Y", "A", "cell_rise", *CHECK_POINT) / 2, places=4)
        ok, lib, got = self.check(bad, INV, INV.arcs[0], "cell_rise")
        self.assertFalse(ok, f"halved cell_rise passed: library {lib:.4f} ns, simulated {got:.4f} ns")
        ok, _, _ = self.check(bad, INV, INV.arcs[0], "cell_fall")       # the other table is untouched
        self.assertTrue(ok)


class Sequential(unittest.TestCase):
    def test_setup_hold_measured(self):
        res = _state["res"][("tdff", "typical")]
        cons = res["constraints"][("D", "CLK")]
        lo, hi = nldm_method.CONSTRAINT_RANGE_NS
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                v = cons[(kind, edge)]
                self.assertTrue(lo < v < hi, f"{kind} {edge}: {v}")
        # a fresh deck confirms each figure: 20 ps less fails, 20 ps more passes (setup + hold
        # may sum below zero: they are read at the data's 50 % point, the latch switches elsewhere)
        for (kind, edge), v in cons.items():
            flags = nldm._constraint_round(DFF, _state["nets"]["tdff"], "tdff", corners.corner_of("typical"), "D", kind,
                                           edge == "rise", [v - 0.02, v + 0.02], _state["tmp"] / "confirm",
                                           f"{kind}_{edge}")
            self.assertEqual([bool(f) for f in flags], [False, True], f"{kind} {edge} = {v:.4f} ns")
        lib = liberty.parse_liberty(_state["typ"])
        d = lib.find("cell", "tdff")[0].find("pin", "D")[0]
        kinds = sorted(g.attrs["timing_type"] for g in d.find("timing"))
        self.assertEqual(kinds, ["hold_rising", "setup_rising"])
        for g in d.find("timing"):
            self.assertEqual(g.attrs["related_pin"], "CLK")
            self.assertTrue(g.find("rise_constraint") and g.find("fall_constraint"))

    def test_clock_to_q_is_slower_than_an_inverter(self):
        dff = arc_of(_state["res"][("tdff", "typical")], "CLK", "Q")
        inv = arc_of(_state["res"][("tinv", "typical")], "A", "Y")
        self.assertGreater(dff["cell_rise"][1][1], inv["cell_rise"][1][1])
        div = arc_of(_state["res"][("tdiv2", "typical")], "CLK", "Q")
        self.assertTrue(math.isfinite(div["cell_fall"][1][1]))


class RunTime(unittest.TestCase):
    def test_characterization_time(self):
        print(f"\n  characterization of the test cells: {_state['char_s']:.1f} s with {JOBS} jobs")
        self.assertLess(_state["char_s"], 600)


if __name__ == "__main__":
    unittest.main()
