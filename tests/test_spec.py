"""The spec (silink/limits/spec.csv) holds every value a check applies, and the code and the README
hold to it (silink.acceptance.spec): changing a gate's limit, a corner, a condition of a bench, the
block's SDC or the README's words without the spec, or the spec without them, fails here.

Each planted fault is a damaged copy: a gate, a corner or a constant replaced for one test by
`mock.patch`, a copy of the spec's rows, of the README's text or of a block's files."""
from __future__ import annotations

import dataclasses
import re
import shutil
import unittest
from pathlib import Path
from unittest import mock

from silink.acceptance import gate_table, spec
from silink.errors import SilinkError
from silink.flow import block
from silink.kit import corners, tech
from silink.limits import gates

from .support import ROOT, library, workdir

README = (ROOT / "README.md").read_text()
BLOCK = Path(__file__).parent / "cases" / "spec_block"      # the block's SDC, its flow's corner lines, tall_dc rows
STATIC = ("gate", "corner", "condition")


def _problems(applied=None, rows=None, readme=README, kinds=STATIC):
    return spec.problems(spec.read() if rows is None else rows, spec.stated() if applied is None else applied,
                         readme, kinds)


def _moved(v):
    """A value just past `v`: a number 1 % (a zero by one), a flag flipped, a word another."""
    if isinstance(v, bool):
        return not v
    if isinstance(v, (int, float)):
        return (v + 1 if isinstance(v, int) else v * 1.01) if v else (1 if isinstance(v, int) else 0.01)
    if isinstance(v, tuple):
        return (_moved(v[0]),) + v[1:] if v and not isinstance(v[0], str) else tuple(reversed(v)) + ("x",)
    if v in ("decreasing", "increasing"):
        return "increasing" if v == "decreasing" else "decreasing"
    if v in ("reference", "larger"):
        return "larger" if v == "reference" else "reference"
    return v + "x"


def _block_copy(name: str) -> Path:
    d = workdir() / "spec_block" / name
    shutil.rmtree(d, ignore_errors=True)
    shutil.copytree(BLOCK, d)
    return d


def _block_problems(d: Path, tall_dc: Path | None = None) -> list[str]:
    return spec.block_problems(d, tall_dc or d / "tall_dc.csv", block.LIMITS, README)


class SpecHolds(unittest.TestCase):
    def test_code_and_readme_hold_to_the_spec(self):
        self.assertEqual(_problems(), [])

    def test_every_gate_and_cell_swing_corner_has_a_row(self):
        rows = spec.read()
        for name in gate_table.registry():
            with self.subTest(name):
                self.assertTrue(("gate", name) in rows or ("gate", f"{name} at tt") in rows)

    def test_every_row_names_its_source(self):
        for key, r in spec.read().items():
            self.assertTrue(r.source.strip(), key)

    def test_every_readme_section_a_source_names_is_a_heading(self):
        headings = [h.strip() for h in re.findall(r"^#+ (.+)$", README, re.M)]
        for key, r in spec.read().items():
            for section in re.findall(r'README "([^"]+)"', r.source):
                with self.subTest(row=key, section=section):
                    self.assertTrue(any(h.startswith(section) for h in headings), f"no README section '{section}'")

    def test_liberty_corners_are_the_kits(self):
        """The spec's sources of the typical and slow corners: the kit's own Liberty files of that PVT."""
        lib = tech.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lib"
        for key in ("typical", "slow"):
            with self.subTest(key):
                name = corners.library_name(key, "sg13g2_stdcell") + ".lib"
                self.assertTrue((lib / name).is_file(), f"the kit has no {name}")
                self.assertIn(name, spec.read()[("corner", key)].source)

    def test_the_shared_builds_block_holds_to_the_spec(self):
        out, _ = library()
        self.assertEqual(_block_problems(out / "build" / "block", out / "reports" / "tall_dc.csv"), [])

    def test_the_block_case_holds_to_the_spec(self):
        self.assertEqual(_block_problems(_block_copy("intact")), [])


class CodeChangedAlone(unittest.TestCase):
    """The code moved, the spec and README not: each must fail, naming what moved."""

    def test_the_issues_case_tall_logic_level_at_45_percent(self):
        loose = dataclasses.replace(gates.TALL_LEVEL, high=0.45)
        static = tuple(loose if g is gates.TALL_LEVEL else g for g in gates.STATIC)
        with mock.patch.object(gate_table, "STATIC", static):
            found = _problems()
        self.assertTrue(any("'tall logic level'" in p and "<= 0.45" in p for p in found), found)
        self.assertTrue(any("'tall logic level'" in p and "within 45 % of VDD" in p for p in found), found)

    def test_every_deciding_field_of_every_gate(self):
        """Each field that decides a gate (its limits and sides, tolerance, floor, scale, margin,
        direction, points; not the boundary cases' own step), moved alone, and its unit."""
        applied = spec.stated()
        rows = spec.read()
        n = 0
        for name, (g, extra) in spec.gates_applied().items():
            skip = spec.NOT_DECIDING | spec.CASES_ONLY.get(type(g).__name__, set())
            moves = [(f.name, _moved(getattr(g, f.name))) for f in dataclasses.fields(g)
                     if f.name not in skip and getattr(g, f.name) is not None
                     and not (f.name.endswith("_strict") and getattr(g, f.name[:-7]) is None)]
            moves.append(("unit", g.unit + "x"))
            for field, v in moves:
                with self.subTest(gate=name, field=field):
                    moved = spec._gate_stated(dataclasses.replace(g, **{field: v}), extra)
                    found = spec.problems(rows, {**applied, ("gate", name): moved}, README, ("gate",))
                    self.assertTrue(any(f"'{name}'" in p for p in found), f"{field} -> {v} passed")
                    n += 1
        self.assertGreater(n, 100)

    def test_every_site_of_every_condition(self):
        """Each constant a bench or the independent bench applies, moved alone."""
        for name, _, sites in spec._conditions():
            for obj, attr, _ in sites:
                with self.subTest(condition=name, site=attr):
                    with mock.patch.object(obj, attr, _moved(getattr(obj, attr))):
                        found = _problems(kinds=("condition",))
                    self.assertTrue(any(f"'{name}'" in p for p in found), found)

    def test_every_corner_field(self):
        for table, key in [(corners.CORNERS, "typical"), (corners.CORNERS, "slow")] + \
                          [(corners.CML, k) for k in corners.CML]:
            name = key if table is corners.CORNERS else f"CML {key}"
            c = table[key]
            other = "ff" if c.models != "ff" else "tt"
            for field, v in (("vdd", c.vdd + 0.01), ("temp", c.temp + 1), ("models", other)):
                with self.subTest(corner=name, field=field):
                    with mock.patch.dict(table, {key: dataclasses.replace(c, **{field: v})}):
                        found = _problems(kinds=("corner",))
                    self.assertTrue(any(f"'{name}'" in p for p in found), found)


class SpecOrReadmeChangedAlone(unittest.TestCase):
    def test_every_row_changed_removed_or_added(self):
        rows, applied = spec.read(), spec.stated()
        for key, r in rows.items():
            if key[0] == "block":
                continue
            with self.subTest(row=key):
                changed = {**rows, key: dataclasses.replace(r, value=r.value + "0")}
                self.assertTrue(any(f"'{key[1]}'" in p for p in _problems(applied, changed)))
                gone = {k: v for k, v in rows.items() if k != key}
                self.assertTrue(any(f"'{key[1]}'" in p and "no row" in p for p in _problems(applied, gone)))
        extra = dataclasses.replace(next(iter(rows.values())), name="nokit gate")
        found = _problems(applied, {**rows, ("gate", "nokit gate"): extra})
        self.assertTrue(any("'nokit gate'" in p and "no code applies it" in p for p in found), found)

    def test_every_readme_quote_changed(self):
        """Each value the README states (a row's template), its first number changed in a copy of the
        README."""
        rows, applied = spec.read(), spec.stated()
        text = spec.readme_text(README)
        n = 0
        for key, r in rows.items():
            if not r.readme or key[0] == "block":
                continue
            phrase = spec.quote(r.readme, applied[key].fields)
            parts = phrase.split(spec.WILDCARD)
            part = next((p for p in parts if any(ch.isdigit() for ch in p)), max(parts, key=len))
            i = next((k for k, ch in enumerate(part) if ch.isdigit()), len(part) - 1)
            wrong = part[:i] + ("1" if part[i] != "1" else "2") + part[i + 1:]
            self.assertIn(part, text, key)
            with self.subTest(row=key):
                found = _problems(applied, rows, text.replace(part, wrong))
                self.assertTrue(any(f"'{key[1]}'" in p and "README does not say" in p for p in found), found)
                n += 1
        self.assertGreater(n, 50)

    def test_a_template_naming_no_value_fails(self):
        rows = spec.read()
        key = ("gate", "tall logic level")
        bad = {**rows, key: dataclasses.replace(rows[key], readme="within {nokit} % of VDD")}
        self.assertTrue(any("names 'nokit'" in p for p in _problems(rows=bad)))

    def test_a_garbled_or_missing_spec_is_an_error(self):
        text = spec.SPEC.read_text().splitlines()
        d = workdir() / "spec_garbled"
        d.mkdir(parents=True, exist_ok=True)
        cases = {"missing": None, "empty": "", "header": "\n".join(["kind,name,value"] + text[1:]),
                 "short row": "\n".join(text[:2] + [text[2].rsplit(",", 2)[0]] + text[3:]),
                 "unknown kind": "\n".join(text[:2] + ["nokit" + text[2][text[2].index(","):]] + text[3:]),
                 "no source": "\n".join(text + ["gate,nokit,1,mV,,"]),
                 "twice": "\n".join(text + [text[1]])}
        for what, body in cases.items():
            with self.subTest(what):
                p = d / f"{what.replace(' ', '_')}.csv"
                p.unlink(missing_ok=True)
                if body is not None:
                    p.write_text(body + "\n")
                with self.assertRaises(SilinkError):
                    spec.read(p)


class BlockChangedAlone(unittest.TestCase):
    """Damaged copies of the block's SDC, flow lines and tall_dc.csv (tests/cases/spec_block, the
    shared build's at 78cab03): each fails, naming what moved; one that cannot be read is an error."""

    def _fails(self, name: str, edit, *expect: str):
        d = _block_copy(name)
        edit(d)
        found = _block_problems(d)
        for e in expect:
            self.assertTrue(any(e in p for p in found), f"{name}: {found}")

    @staticmethod
    def _sub(path: Path, old: str, new: str):
        t = path.read_text()
        assert old in t, (path, old)
        path.write_text(t.replace(old, new, 1))

    def test_each_sdc_value_moved(self):
        sdc = "tdc_block.sdc"
        cases = {"period doubled": ("-period 4.182", "-period 8.364", "'clock dco: period'"),
                 "period 1 ps off": ("-period 4.182", "-period 4.183", "'clock dco: period'"),
                 "clock on another pin": ("{dco/OUT}", "{div/Q}", "'clock dco: source pin'"),
                 "divided by 4": ("-divide_by 2", "-divide_by 4", "'clock clk_div: divided by'"),
                 "input delay": ("set_input_delay 0 ", "set_input_delay 0.1 ", "'set_input_delay {ref code*}'"),
                 "input clock": ("set_input_delay 0 -clock dco", "set_input_delay 0 -clock clk_div",
                                 "'set_input_delay {ref code*}: clock'"),
                 "output delay": ("set_output_delay 0 ", "set_output_delay 0.2 ", "'set_output_delay {q_* ovf}'"),
                 "output ports": ("{q_* ovf}", "{q_*}", "'set_output_delay {q_*}'"),
                 "load": ("set_load 0.005", "set_load 0.0051", "'set_load [all_outputs]'")}
        for what, (old, new, expect) in cases.items():
            with self.subTest(what):
                self._fails(what.replace(" ", "_"), lambda d: self._sub(d / sdc, old, new), expect)

    def test_the_dco_frequency_moved(self):
        self._fails("freq", lambda d: self._sub(d / "tall_dc.csv", "tt,f_code0_mhz,239.124", "tt,f_code0_mhz,119.562"),
                    "'clock dco: period'")

    def test_each_corner_rc_value_moved(self):
        for what, old, new, expect in (("slow liberty", "typ_1p20V_25C", "slow_1p08V_125C", "'Liberty files'"),
                                       ("signal rc", "-signal -layer Metal3", "-signal -layer Metal2",
                                        "'wire RC, signal'"),
                                       ("clock rc", "-clock -layer Metal4", "-clock -layer Metal5", "'wire RC, clock'"),
                                       ("no clock rc", "set_wire_rc -clock -layer Metal4\n", "", "'wire RC, clock'"),
                                       ("clocks ideal", "set_propagated_clock [all_clocks]\n", "",
                                        "'flow: set_propagated_clock'"),
                                       ("placement parasitics", "estimate_parasitics -global_routing",
                                        "estimate_parasitics -placement", "'flow: estimate_parasitics'"),
                                       ("another sdc", "tdc_block.sdc}", "other.sdc}", "'SDC files'"),
                                       ("a second sdc", "read_sdc {", "read_sdc {/x/other.sdc}\nread_sdc {",
                                        "'SDC files'")):
            with self.subTest(what):
                self._fails(what.replace(" ", "_"), lambda d: self._sub(d / "flow.tcl", old, new), expect)

    def test_what_a_build_compares(self):
        """spec.block_problems, as every build calls it (flow.block): the block's rows and the limits of
        the gates that judge the block; one of those limits loosened fails, naming it."""
        d = _block_copy("build_compares")
        self.assertEqual(spec.block_problems(d, d / "tall_dc.csv", block.LIMITS), [])
        for g, field, value in ((gates.SLACK, "low", -0.5), (gates.ROUTE, "high", 1),
                                (gates.PERIOD, "resolution", 1.0)):
            loose = dataclasses.replace(g, **{field: value})
            limits = tuple(loose if x is g else x for x in block.LIMITS)
            found = spec.block_problems(d, d / "tall_dc.csv", limits)
            with self.subTest(g.name):
                if field == "resolution":               # a boundary case's step, not a deciding field
                    self.assertEqual(found, [])
                else:
                    self.assertTrue(any(f"gate '{g.name}'" in p for p in found), found)
        self._sub(d / "tdc_block.sdc", "-period 4.182", "-period 8.364")
        found = spec.block_problems(d, d / "tall_dc.csv", block.LIMITS)
        self.assertTrue(any("'clock dco: period'" in p for p in found), found)
        self.assertEqual(len(block.constraint_problems(d, d / "tall_dc.csv")), 1)
        (d / "tdc_block.sdc").unlink()
        with self.assertRaises(SilinkError):
            spec.block_problems(d, d / "tall_dc.csv", block.LIMITS)
        # the build's check: what it cannot read is one difference, so the check fails
        found = block.constraint_problems(d, d / "tall_dc.csv")
        self.assertEqual(len(found), 1)
        self.assertIn("cannot be compared: the block's tdc_block.sdc is missing", found[0])

    def test_a_derate_in_the_sdc_or_the_flow(self):
        for what, where in (("sdc", "tdc_block.sdc"), ("flow", "flow.tcl")):
            for derate in ("-late 1.1", "-early 0.9"):
                with self.subTest(what, derate=derate):
                    anchor = "set_load" if where.endswith(".sdc") else "estimate_parasitics"
                    self._fails(f"derate_{what}",
                                lambda d: self._sub(d / where, anchor, f"set_timing_derate {derate}\n{anchor}"),
                                "'timing derates'", derate)

    def test_a_timing_command_in_the_flow_is_read_or_an_error(self):
        """The issue's period doubled where the flow script, not the SDC, sets it, and the other
        commands that would change the timing from the flow script: each is an error."""
        for what, line in (("clock redefined", "create_clock -name dco -period 8.364 [get_pins {dco/OUT}]"),
                           ("derate in a block", "if {1} {set_timing_derate -early 0.9}"),
                           ("uncertainty", "set_clock_uncertainty 0.1 [all_clocks]"),
                           ("false path", "set_false_path -from [get_ports ref]"), ("sourced", "source {/x/more.tcl}"),
                           ("max delay", "set_max_delay 5 -to [all_outputs]"), ("corners", "define_corners typ slow"),
                           ("parasitics read", "read_spef {/x/tdc_block.spef}"),
                           ("constraints removed", "unset_timing_derate")):
            with self.subTest(what):
                d = _block_copy(what.replace(" ", "_"))
                self._sub(d / "flow.tcl", "estimate_parasitics", f"{line}\nestimate_parasitics")
                with self.assertRaisesRegex(SilinkError, r"flow\.tcl line \d+: .* timing command"):
                    spec.block_stated(d, d / "tall_dc.csv")

    def test_unreadable_block_input_is_an_error(self):
        sdc = "tdc_block.sdc"
        cases = {"unknown sdc line": lambda d: self._sub(d / sdc, "set_load",
                                                         "set_clock_uncertainty 0.1 [all_clocks]\nset_load"),
                 "garbled period": lambda d: self._sub(d / sdc, "-period 4.182", "-period 4.1x2"),
                 "sdc missing": lambda d: (d / sdc).unlink(),
                 "flow missing": lambda d: (d / "flow.tcl").unlink(),
                 "tall_dc missing": lambda d: (d / "tall_dc.csv").unlink(),
                 "no f_code0 at tt": lambda d: self._sub(d / "tall_dc.csv", "tt,f_code0_mhz", "tt,f_codeX_mhz"),
                 "f_code0 not a number": lambda d: self._sub(d / "tall_dc.csv", "239.124", "nan"),
                 "set twice": lambda d: self._sub(d / sdc, "set_load 0.005 [all_outputs]",
                                                  "set_load 0.005 [all_outputs]\nset_load 0.005 [all_outputs]")}
        for what, edit in cases.items():
            with self.subTest(what):
                d = _block_copy(what.replace(" ", "_"))
                edit(d)
                with self.assertRaises(SilinkError):
                    spec.block_stated(d, d / "tall_dc.csv")


if __name__ == "__main__":
    unittest.main()
