"""The TDC block flow (silink.blocks.tdc_flow) on the provisional stub library: netlist, OpenROAD place and
route, GDS merge, metal connectivity and kit DRC; and the block the shared build made on the real
tall cells (`RealLibrary`: kit DRC and kit LVS of the merged block, as `make` runs them)."""
from __future__ import annotations

import os
import re
import shutil
import tempfile
import unittest
from pathlib import Path

from silink.acceptance import spec
from silink.blocks import lef_read, merged, openroad, stub, tdc, tdc_flow
from silink.errors import SilinkError
from silink.tall import row

from .support import library

LOGIC_CELLS = [c for c in tdc.CELLS if c != tdc.TAP and c not in tdc.FILLERS]


class _Stub:
    _state: dict = {}

    @classmethod
    def files(cls):
        if "files" not in cls._state:
            tmp = Path(tempfile.mkdtemp(prefix="silink-block-"))
            cls._state["tmp"] = tmp
            cls._state["files"] = stub.stub_library(tmp / "stub")
        return cls._state["files"]

    @classmethod
    def flow(cls) -> tdc.BlockResult:
        if "flow" not in cls._state:
            cls._state["flow"] = tdc_flow.run(cls._state_tmp() / "run", *cls.files())
        return cls._state["flow"]

    @classmethod
    def _state_tmp(cls) -> Path:
        cls.files()
        return cls._state["tmp"]


def tearDownModule():
    tmp = _Stub._state.get("tmp")
    if tmp and not os.environ.get("SILINK_KEEP"):
        shutil.rmtree(tmp, ignore_errors=True)


class Netlist(unittest.TestCase):
    def setUp(self):
        self.lef = _Stub.files()[0]
        self.macros, self.sites = lef_read.read_lef(self.lef)

    def test_verilog_instantiates_every_library_cell(self):
        pins = lef_read.resolve_pins(self.macros)
        text = tdc.verilog(tdc.tdc_design(), pins)
        used = set(re.findall(r"^\s+(tall_\w+)\s+\w+\s*\(", text, re.M))
        self.assertEqual(used, set(LOGIC_CELLS))
        # tap and fill cells are the flow's: explicit tap columns, filler_placement
        self.assertEqual(set(tdc.CELLS) - used, {tdc.TAP, *tdc.FILLERS})
        # the DCO's code bits: two from the block's ports, the largest cap's tied low
        for pin, net in (("C0", "code0"), ("C1", "code1"), ("C2", "zero")):
            self.assertIn(f".{pin}({net})", text)

    def test_every_net_has_one_driver(self):
        design = tdc.tdc_design()
        outs = {"out", "q", "qb", "outs", "outf"}
        drivers: dict[str, list[str]] = {n: ["port"] for n in design.inputs}
        for i in design.insts:
            for role, net in i.conns.items():
                if role in outs:
                    drivers.setdefault(net, []).append(i.name)
        nets = {n for i in design.insts for n in i.conns.values()} | set(design.outputs)
        for n in nets:
            self.assertEqual(len(drivers.get(n, [])), 1, f"net {n}: drivers {drivers.get(n)}")

    def test_pin_names_come_from_the_lef(self):
        text = self.lef[0].read_text().replace("PIN X\n", "PIN Z\n") \
            .replace("END X\n", "END Z\n")
        macros = {}
        with tempfile.TemporaryDirectory() as d:
            p = Path(d) / "renamed.lef"
            p.write_text(text)
            macros, _ = lef_read.read_lef([p])
        pins = lef_read.resolve_pins(macros)
        self.assertEqual(pins["tall_buf_1"]["out"], "Z")
        self.assertIn("tall_buf_1 buf_start (.A(ref), .Z(start));", tdc.verilog(tdc.tdc_design(), pins))
        del macros["tall_arb"].pins["QB"]
        with self.assertRaisesRegex(SilinkError, r"tall_arb: no pin for role 'qb'"):
            lef_read.resolve_pins(macros)

    def test_mixed_library_prefers_real_views(self):
        stub_lef, _, stub_gds, _ = _Stub.files()
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            buf = re.search(r"^MACRO tall_buf_1\n.*?^END tall_buf_1\n", stub_lef[0].read_text(), re.S | re.M).group(0)
            real_lef = d / "tall_buf_1.lef"
            real_lef.write_text(buf.replace("PIN X\n", "PIN Y\n").replace("END X\n", "END Y\n"))
            real_cdl = d / "tall_buf_1.cdl"
            real_cdl.write_text(".SUBCKT tall_buf_1 A Y VDD VSS\n.ENDS tall_buf_1\n")
            lef, lib, gds, cdl = tdc_flow.mixed_library(d / "mixed", [real_lef], stub_gds, [real_cdl])
            macros, sites = lef_read.read_lef(lef)
            self.assertIn(row.SITE, sites)
            self.assertEqual(set(tdc.CELLS) - set(macros), set())
            self.assertEqual(sorted(lef_read.signal_pins(macros["tall_buf_1"])), ["A", "Y"])
            self.assertEqual(sum(t.count("MACRO tall_buf_1\n") for t in (p.read_text() for p in lef)), 1)
            buf_lib = lib[0].read_text().split("cell (tall_buf_1)")[1].split("cell (")[0]
            self.assertIn("pin (Y)", buf_lib)
            self.assertEqual(merged.parse_subckts(cdl)["tall_buf_1"][0], ["A", "Y", "VDD", "VSS"])

    def test_site_and_floorplan_grid(self):
        self.assertEqual(self.sites[row.SITE], (row.SITE_W, row.HEIGHT))
        fp = tdc.floorplan(tdc.tdc_design(), self.macros)
        for v in (fp.core[0], fp.core[2], *fp.tap_columns):
            self.assertAlmostEqual(v / row.SITE_W, round(v / row.SITE_W), places=6)
        for v in (fp.core[1], fp.core[3]):
            self.assertAlmostEqual(v / row.HEIGHT, round(v / row.HEIGHT), places=6)


class StubFlow(unittest.TestCase):
    """OpenROAD through detailed routing on the stub library (a few seconds of OpenROAD)."""

    @classmethod
    def setUpClass(cls):
        cls.res = _Stub.flow()
        cls.def_text = cls.res.def_file.read_text()

    def test_every_instance_placed(self):
        self.assertEqual(self.res.unplaced, [])
        n = int(re.search(r"^COMPONENTS (\d+) ;", self.def_text, re.M).group(1))
        self.assertEqual(n, len(self.res.components))
        for inst in self.res.design.insts:
            self.assertIn(inst.name, self.res.components)
        self.assertEqual(self.res.masters(), set(tdc.CELLS))

    def test_zero_routing_violations(self):
        self.assertEqual(self.res.route_violations, 0)
        self.assertNotIn("violation type", (self.res.build_dir / "route_drc.rpt").read_text()
                         if (self.res.build_dir / "route_drc.rpt").exists() else "")

    def test_every_signal_net_routed(self):
        nets = re.search(r"^NETS \d+ ;(.*?)^END NETS", self.def_text, re.S | re.M).group(1)
        for entry in nets.split(";"):
            tok = entry.split()
            if not tok:
                continue
            pins = len(re.findall(r"\( (?!\*)\S+ \S+ \)", entry)) + len(re.findall(r"\( PIN \S+ \)", entry))
            if pins >= 2:
                self.assertIn("ROUTED", entry, f"net {tok[1]} is not routed")

    def test_supply_pins_and_grid(self):
        for net, layer in (("VDD", "Metal5"), ("VSS", "Metal5"), ("VBN", "Metal4"), ("VDDQ", "Metal4")):
            self.assertTrue(re.search(rf"- {net} \+ NET {net} \+ SPECIAL[^;]*LAYER {layer}", self.def_text),
                            f"no {layer} block pin {net}")
        # every row's reserved tracks reach the Metal4 straps: one via per row and strap
        snets = re.search(r"^SPECIALNETS.*?^END SPECIALNETS", self.def_text, re.S | re.M).group(0)
        for net in ("VBN", "VDDQ"):
            body = re.search(rf"- {net} .*?;", snets, re.S).group(0)
            straps = len(re.findall(r"Metal4 \d+ \+ SHAPE STRIPE", body))
            self.assertEqual(len(re.findall(r"Via3_XY", body)), straps * self.res.floorplan.rows, net)

    def test_timing_report(self):
        text = self.res.timing.read_text()
        self.assertIn("worst slack max", text)
        self.assertIsNotNone(self.res.slack_max)
        # what OpenSTA timed with: the SDC's period, and the divider's clock at twice it
        self.assertEqual(self.res.clocks, {tdc.CLOCK: tdc.DCO_PERIOD_NS, "clk_div": 2 * tdc.DCO_PERIOD_NS})

    def test_merged_gds_connectivity(self):
        self.assertIsNotNone(self.res.gds)
        self.assertEqual(self.res.connectivity_errors, [])

    def test_connectivity_check_sees_a_wrong_netlist(self):
        # swap two nets of the routed netlist: the layout no longer matches it
        text = self.res.routed_verilog.read_text()
        bad = self.res.build_dir / "swapped.v"
        bad.write_text(text.replace(".D(dlq_0)", ".D(TMPNET)").replace(".D(dlq_1)", ".D(dlq_0)")
                       .replace(".D(TMPNET)", ".D(dlq_1)"))
        errors = merged.connectivity(self.res.gds, self.res.def_file, bad, _Stub.files()[0])
        self.assertTrue(any("short" in e for e in errors), errors)

    def test_block_cdl(self):
        subckts = merged.parse_subckts([self.res.cdl])
        ports, _ = subckts[tdc.TOP]
        for p in ("VDD", "VSS", "VBN", "VDDQ", "ref", "ovf"):
            self.assertEqual(ports.count(p), 1, p)
        text = self.res.cdl.read_text()
        self.assertRegex(text, r"\nXdco one code0 code1 zero dco VDD VSS VBN VDDQ tall_dco_cs\n")

    def test_merged_gds_is_kit_drc_clean(self):
        from silink.kit import tech
        from silink.signoff import kitdrc
        drc = kitdrc.drc(self.res.gds, tdc.TOP, self.res.build_dir / "drc", mp=tech.cores())
        self.assertEqual(drc.violations, 0, drc.by_rule)


DEF = """VERSION 5.8 ;
DESIGN tdc_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 10000 ) ;
COMPONENTS 3 ;
    - u1 tall_inv_1 + PLACED ( 1000 2000 ) N ;
    - u2 tall_buf_1 + SOURCE DIST + FIXED ( 3000 2000 ) FS ;
    - f1 tall_fill_1 + SOURCE DIST + PLACED ( 5000 2000 ) N ;
END COMPONENTS
END DESIGN
"""

# as OpenROAD's write_verilog writes it (one port a line, one connection a line, fillers with no pins)
VERILOG = """module tdc_block (a,
    y,
    VDD);
 input a;
 output y;
 inout VDD;
 wire n1;
 wire [2:0] c;

 // a comment: what follows it is read
 tall_inv_1 u1 (.A(a),
    .Y(n1));
 tall_buf_1 u2 (.A(n1),
    .Y(y),
    .VDD(VDD));
 tall_dco_cs dco (.C({zero, code1, code0}));
 tall_fill_1 f1 ();
endmodule
"""

TIMING = """# OpenSTA in OpenROAD after global routing
wns max -0.30
tns max -0.44
worst slack max -0.30
worst slack min 0.86
timed clock dco period 4.182000
timed clock clk_div period 8.364000
"""


class UnreadableBlockInput(unittest.TestCase):
    """The readers behind the block's gates (unplaced instances, block connectivity, route violations,
    block slack) on small hand-written files: an intact file reads as before; a removed or garbled
    one raises SilinkError naming it, never a zero or an empty list (issue #38)."""

    def setUp(self):
        self.tmp = Path(tempfile.mkdtemp(prefix="silink-unreadable-"))
        self.addCleanup(shutil.rmtree, self.tmp, True)

    def _file(self, name: str, text: str) -> Path:
        p = self.tmp / name
        p.write_text(text)
        return p

    def assert_each_refused(self, text: str, cases, pattern: str, read):
        """Each (name, old, new) of `cases`: `text` with its first `old` (which it holds) made `new`,
        given to read(), must raise a SilinkError matching `pattern`."""
        for name, old, new in cases:
            with self.subTest(name):
                self.assertIn(old, text)
                with self.assertRaisesRegex(SilinkError, pattern):
                    read(text.replace(old, new, 1))

    # ---- DEF COMPONENTS (unplaced instances; the placements connectivity probes)

    def test_intact_def_reads(self):
        f = self._file("ok.def", DEF)
        comps, unplaced = openroad.def_components(f)
        self.assertEqual(comps, {"u1": "tall_inv_1", "u2": "tall_buf_1", "f1": "tall_fill_1"})
        self.assertEqual(unplaced, [])
        places = merged.def_placements(f)
        self.assertEqual(places["u2"], ("tall_buf_1", 3.0, 2.0, "FS"))
        self.assertEqual(len(places), 3)

    def test_unplaced_entries_are_counted(self):
        f = self._file("unplaced.def", DEF.replace("+ PLACED ( 1000 2000 ) N", "+ UNPLACED")
                       .replace(" + SOURCE DIST + PLACED ( 5000 2000 ) N", " + SOURCE DIST"))
        self.assertEqual(openroad.def_components(f)[1], ["u1", "f1"])
        self.assertEqual(set(merged.def_placements(f)), {"u2"})

    def test_def_without_components_raises(self):
        removed = re.sub(r"COMPONENTS 3 ;.*?END COMPONENTS\n", "", DEF, flags=re.S)
        for name, text in (("removed", removed), ("misspelt", DEF.replace("COMPONENTS 3 ;", "COMPONENT 3 ;")),
                           ("no count", DEF.replace("COMPONENTS 3 ;", "COMPONENTS three ;")),
                           ("no end", DEF.replace("END COMPONENTS", "END COMPONENT"))):
            with self.subTest(name), self.assertRaisesRegex(SilinkError, r"COMPONENT"):
                openroad.def_components(self._file(f"{name}.def", text))
        with self.assertRaisesRegex(SilinkError, r"DEF .*gone\.def is missing"):
            openroad.def_components(self.tmp / "gone.def")

    def test_def_count_differs_raises(self):
        f = self._file("count.def", re.sub(r"^ *- f1 .*\n", "", DEF, flags=re.M))
        with self.assertRaisesRegex(SilinkError, r"declares 3 entries, the section holds 2"):
            openroad.def_components(f)

    def test_def_garbled_entry_raises(self):
        cases = (("no dash", "- u1 tall_inv_1", "u1 tall_inv_1"),
                 ("no master", "- u1 tall_inv_1 +", "- u1 +"),
                 ("half a location", "( 1000 2000 ) N", "( 1000 ) N"),
                 ("bad orientation", "( 1000 2000 ) N", "( 1000 2000 ) X"),
                 ("garbled status", "+ PLACED ( 1000", "+ PLACD ( 1000"),
                 ("no plus", "tall_inv_1 + PLACED", "tall_inv_1 PLACED"),
                 ("two statuses", "+ FIXED ( 3000 2000 ) FS", "+ FIXED ( 3000 2000 ) FS + UNPLACED"),
                 ("stray semicolon", "( 1000 2000 ) N ;", "( 1000 2000 ) N ; ;"),
                 ("no semicolon", "( 5000 2000 ) N ;", "( 5000 2000 ) N"),
                 ("twice", "- u2 tall_buf_1", "- u1 tall_buf_1"))
        self.assert_each_refused(DEF, cases, r"line \d+: .*COMPONENTS entry",
                                 lambda t: openroad.def_components(self._file("garbled.def", t)))
        with self.assertRaisesRegex(SilinkError, r"UNITS DISTANCE MICRONS"):
            merged.def_placements(self._file("units.def", DEF.replace("UNITS DISTANCE MICRONS 1000 ;\n", "")))

    def test_empty_block_is_not_all_placed(self):
        design = tdc.Design(tdc.TOP, [], [], [tdc.Inst("u1", "tall_inv_1", {}), tdc.Inst("u2", "tall_buf_1", {})])
        fp = tdc.Floorplan(rows=1, core=(4.8, 6.3, 43.2, 12.6), die=(0, 0, 48, 18.9), tap_columns=[4.8, 43.2],
                           taps_per_column=1, column_w=0.96, tap_pitch=38.4, utilization=0.45)
        full = {"u1": "tall_inv_1", "u2": "tall_buf_1", "tap_r0_c0_0": tdc.TAP, "tap_r0_c1_0": tdc.TAP,
                "f1": "tall_fill_1"}
        self.assertEqual(openroad.missing_components(full, design, fp), [])
        empty = self._file("empty.def", re.sub(r"COMPONENTS 3 ;.*?END COMPONENTS",
                                               "COMPONENTS 0 ;\nEND COMPONENTS", DEF, flags=re.S))
        comps, unplaced = openroad.def_components(empty)
        self.assertEqual((comps, unplaced), ({}, []))
        self.assertEqual(len(openroad.missing_components(comps, design, fp)), 4)
        wrong = dict(full, u2="tall_inv_1", extra="tall_buf_1")
        self.assertEqual(openroad.missing_components(wrong, design, fp),
                         ["u2: tall_inv_1 in the DEF, not tall_buf_1", "extra (tall_buf_1): not in the design"])

    # ---- routed Verilog (block connectivity, the block's CDL)
    def test_intact_verilog_reads(self):
        ports, insts = merged.parse_verilog_netlist(VERILOG)
        self.assertEqual(ports, ["a", "y", "VDD"])
        self.assertEqual(insts, {"u1": ("tall_inv_1", {"A": "a", "Y": "n1"}),
                                 "u2": ("tall_buf_1", {"A": "n1", "Y": "y", "VDD": "VDD"}),
                                 "dco": ("tall_dco_cs", {"C[0]": "code0", "C[1]": "code1", "C[2]": "zero"}),
                                 "f1": ("tall_fill_1", {})})

    def test_garbled_verilog_raises(self):
        cases = (("no comma", ".A(a),\n    .Y(n1)", ".A(a)\n    .Y(n1)"),
                 ("positional", "(.A(a),\n    .Y(n1))", "(a, n1)"),
                 ("no parentheses", "u1 (.A(a),\n    .Y(n1))", "u1 .A(a), .Y(n1)"),
                 ("garbled pin", ".Y(n1))", ".Y n1)"),
                 ("trailing comma", ".Y(n1))", ".Y(n1),)"),
                 ("pin twice", ".Y(n1))", ".Y(n1), .A(a))"),
                 ("assign", " wire n1;", " wire n1;\n assign y = n1;"),
                 ("keyword", " wire n1;", " wirre n1;"),
                 ("named twice", "tall_buf_1 u2", "tall_buf_1 u1"),
                 ("after endmodule", "endmodule\n", "endmodule\nmodule x ();\nendmodule\n"))
        self.assert_each_refused(VERILOG, cases, r"routed\.v", lambda t: merged.parse_verilog_netlist(t, "routed.v"))
        # the error names the line
        with self.assertRaisesRegex(SilinkError, r"routed\.v line 11 \(u1\): cannot read the connection"):
            merged.parse_verilog_netlist(VERILOG.replace(" tall_inv_1 u1 (", " tall_inv_1 u1 ((", 1), "routed.v")
        with self.assertRaisesRegex(SilinkError, r"routed\.v line 7: cannot read the statement 'wirre n1'"):
            merged.parse_verilog_netlist(VERILOG.replace(" wire n1;", " wirre n1;", 1), "routed.v")

    def test_verilog_without_instances_raises(self):
        text = re.sub(r"^ tall_\w+ \w+ \(.*?\);\n", "", VERILOG, flags=re.S | re.M)
        self.assertNotIn("tall_", text)
        with self.assertRaisesRegex(SilinkError, r"has no instance"):
            merged.parse_verilog_netlist(text)
        with self.assertRaisesRegex(SilinkError, r"no 'module name \(ports\);'"):
            merged.parse_verilog_netlist(VERILOG.replace("module tdc_block", "modul tdc_block"))

    def test_connectivity_pins_are_all_checked(self):
        from silink.views.lef_text import LefMacro, LefPin
        box = [("Metal1", 0.0, 0.0, 0.2, 0.2)]
        pin = lambda n, use="SIGNAL": LefPin(n, use=use, shapes=list(box))
        macros = {"tall_inv_1": LefMacro("tall_inv_1", pins={"A": pin("A"), "Y": pin("Y"), "VDD": pin("VDD", "POWER")}),
                  "tall_buf_1": LefMacro("tall_buf_1", pins={"A": pin("A"), "Y": pin("Y"), "VDD": pin("VDD", "POWER")})}
        _, insts = merged.parse_verilog_netlist(VERILOG)
        insts = {n: insts[n] for n in ("u1", "u2")}
        places = {"u1": ("tall_inv_1", 1.0, 2.0, "N"), "u2": ("tall_buf_1", 3.0, 2.0, "FS")}
        self.assertEqual(merged.expected_pins(insts, macros, places),
                         {("u1", "A"): "a", ("u1", "Y"): "n1", ("u1", "VDD"): "VDD",
                          ("u2", "A"): "n1", ("u2", "Y"): "y", ("u2", "VDD"): "VDD"})
        cases = {"a LEF pin the Verilog lacks": (r"u1: LEF pins \['Y'\] of tall_inv_1 have no net",
                                                 dict(insts, u1=("tall_inv_1", {"A": "a"})), macros, places),
                 "a Verilog pin the LEF lacks": (r"u1: Verilog pins \['B'\] are not pins",
                                                 dict(insts, u1=("tall_inv_1", {"A": "a", "Y": "n1", "B": "x"})),
                                                 macros, places),
                 "a cell the LEF lacks": (r"u2: cell tall_buf_1 is not in the LEF", insts,
                                          {"tall_inv_1": macros["tall_inv_1"]}, places),
                 "an instance the DEF lacks": (r"u2: not placed in the DEF", insts, macros, {"u1": places["u1"]}),
                 "another cell in the DEF": (r"u2: tall_inv_1 in the DEF", insts, macros,
                                             dict(places, u2=("tall_inv_1", 3.0, 2.0, "FS"))),
                 "a supply on another net": (r"supply pin VDD on net n1",
                                             dict(insts, u2=("tall_buf_1", {"A": "n1", "Y": "y", "VDD": "n1"})),
                                             macros, places)}
        for name, (pattern, i, m, pl) in cases.items():
            with self.subTest(name), self.assertRaisesRegex(SilinkError, pattern):
                merged.expected_pins(i, m, pl)
        bare = dict(macros, tall_inv_1=LefMacro("tall_inv_1", pins={"A": LefPin("A"), "Y": pin("Y"),
                                                                     "VDD": pin("VDD", "POWER")}))
        with self.assertRaisesRegex(SilinkError, r"pin A of tall_inv_1 has no rectangle"):
            merged.expected_pins(insts, bare, places)

    # ---- the router's violations
    def test_route_violations(self):
        log = "[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0199]   Number of violations = 0.\n"
        self.assertEqual(openroad.route_violations(log, self._file("empty.rpt", "")), 0)
        rpt = "  violation type: Short\n    srcs: net1 net2\n  violation type: Metal2.Spacing\n    srcs: net3\n"
        self.assertEqual(openroad.route_violations(log, self._file("two.rpt", rpt)), 2)
        with self.assertRaisesRegex(SilinkError, r"DRC report .*gone\.rpt is missing"):
            openroad.route_violations(log, self.tmp / "gone.rpt")
        with self.assertRaisesRegex(SilinkError, r"no 'violation type' entry"):
            openroad.route_violations(log, self._file("garbled.rpt", rpt.replace("violation type", "violaton typ")))
        with self.assertRaisesRegex(SilinkError, r"no violation count"):
            openroad.route_violations("Number of violatons = 0.\n", self._file("empty.rpt", ""))

    # ---- the block's slack
    def test_slack_reads_every_number_form(self):
        for text, want in (("-0.30", -0.30), ("0.86", 0.86), ("-1.25e-01", -0.125), ("1.25e-01", 0.125),
                           ("+2.5E+00", 2.5), ("-3", -3.0), (".5", 0.5)):
            with self.subTest(text):
                f = self._file("t.rpt", TIMING.replace("worst slack max -0.30", f"worst slack max {text}"))
                self.assertEqual(openroad.worst_slack(f, "max"), want)
        f = self._file("ok.rpt", TIMING)
        self.assertEqual((openroad.worst_slack(f, "max"), openroad.worst_slack(f, "min")), (-0.30, 0.86))

    def test_unreadable_slack_raises(self):
        for name, new in (("garbled number", "worst slack max -0.3x"), ("no number", "worst slack max"),
                          ("INF", "worst slack max INF"), ("two numbers", "worst slack max -0.3 0.1"),
                          ("twice", "worst slack max -0.30\nworst slack max 0.1"), ("removed", ""),
                          ("garbled keyword", "worst slak max -0.30")):
            with self.subTest(name), self.assertRaisesRegex(SilinkError, r"t\.rpt.*'worst slack max"):
                openroad.worst_slack(self._file("t.rpt", TIMING.replace("worst slack max -0.30", new)), "max")
        with self.assertRaisesRegex(SilinkError, r"timing report .*gone\.rpt is missing"):
            openroad.worst_slack(self.tmp / "gone.rpt", "min")

    # ---- the clocks OpenSTA timed the block with
    def test_clocks_read(self):
        self.assertEqual(openroad.sta_clocks(self._file("ok.rpt", TIMING)), {"dco": 4.182, "clk_div": 8.364})
        f = self._file("e.rpt", TIMING.replace("4.182000", "4.182e+00"))
        self.assertEqual(openroad.sta_clocks(f)["dco"], 4.182)

    def test_unreadable_clocks_raise(self):
        line = "timed clock dco period 4.182000"
        for name, new, want in (("garbled period", "timed clock dco period 4.18x", "cannot read"),
                                ("no period", "timed clock dco period", "cannot read"),
                                ("zero period", "timed clock dco period 0.000000", "cannot read"),
                                ("no name", "timed clock period 4.182", "cannot read"),
                                ("twice", f"{line}\n{line}", "clock dco timed twice")):
            with self.subTest(name), self.assertRaisesRegex(SilinkError, rf"t\.rpt line \d+: .*{want}"):
                openroad.sta_clocks(self._file("t.rpt", TIMING.replace(line, new)))
        with self.assertRaisesRegex(SilinkError, r"t\.rpt: no 'timed clock' line"):
            openroad.sta_clocks(self._file("t.rpt", re.sub(r"^timed clock.*\n", "", TIMING, flags=re.M)))
        with self.assertRaisesRegex(SilinkError, r"timing report .*gone\.rpt is missing"):
            openroad.sta_clocks(self.tmp / "gone.rpt")


class RealLibrary(unittest.TestCase):
    """The block of the shared build (tests/support.library(): the library as `make` builds it)."""

    @classmethod
    def setUpClass(cls):
        cls.out, cls.res = library()

    def test_block_ran_and_is_clean(self):
        b = self.res.block
        self.assertTrue(self.res.block_ran)
        self.assertIsNotNone(b, [f for f in self.res.failures() if f.startswith("block")])
        self.assertEqual(b.route_violations, 0)
        self.assertEqual(b.unplaced, [])
        self.assertEqual(b.connectivity_errors, [])
        self.assertEqual(b.drc.violations, 0, b.drc.by_rule)
        self.assertTrue(b.lvs_pass, b.lvs_outcome)
        self.assertEqual(b.masters(), set(tdc.CELLS))

    def test_report_says_what_was_found(self):
        text = (self.out / "reports" / "tall_block.md").read_text()
        self.assertIn(f"worst setup slack {self.res.block.slack_max:.3f} ns", text)
        self.assertIn(f"worst hold slack {self.res.block.slack_min:.3f} ns", text)
        # the period the report states is the one OpenSTA timed with, and it is the DCO's
        want = spec.dco_period_ns(self.out / "reports" / "tall_dc.csv")
        self.assertEqual(openroad.sta_clocks(self.res.block.timing)[tdc.CLOCK], want)
        self.assertIn(f"- clock {tdc.CLOCK} timed at {want:g} ns", text)
        self.assertIn(f"- the DCO's measured period at code 0, tt: {want:g} ns", text)
        self.assertIn("| clock period | pass |", text)
        self.assertIn("| constraints against the spec | pass |", text)
        self.assertEqual(self.res.block.constraint_problems, [])
        self.assertNotIn("seconds", text)          # run times are run-dependent: build/block/timing.md


if __name__ == "__main__":
    unittest.main()
