"""Faults only LVS can catch, planted in copies of the schematics (signoff.damage: the copy's first
lines say it is a deliberate test bug) and judged by the LVS as the build runs it (build.cell_lvs)
against the shared build's layouts (tests/support.py).

- Every cell of both libraries, a fixed list of faults (`faults`): its first two ports swapped in
  the .SUBCKT line only; the W, then the L, of the first device of each model it holds one grid
  step above; and, on the first cell holding each model, the same two one grid step below; a
  device-less cell's schematic with a device added (its wrapper's schematic holds the cell's).
  Each must fail, the W and L faults and the added device by the kit deck (which compares W and L
  exactly), the port swap by the port-order check (the deck pairs ports by name). The intact
  schematic of each cell passes (the build's own LVS), so the one changed item is what fails.
- The port-order check alone (no LVS run) on every pair of ports of every cell, and on schematics
  it cannot accept: a port missing, added or listed twice, the cell defined twice or not at all.
- The shared case c-lvs-only-faults (tests/fixtures, copied from ../shared/cases): cml_buf's
  schematic with INP and INN swapped in its .SUBCKT line, M1's W and RL1's L 5 nm longer. Each
  differs from the schematic the build writes in that one line, and each fails; the kit deck alone
  passes the swap, which is why the port order is checked.
"""
from __future__ import annotations

import itertools
import unittest
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from silink import libraries
from silink.flow import build
from silink.kit import netlist, tech
from silink.signoff import damage, kitlvs

from .support import library, workdir

CASE = Path(__file__).parent / "fixtures" / "c-lvs-only-faults"
CASE_FILES = {"cml_buf_ports_swapped.cdl": ".SUBCKT cml_buf INN INP OUTP OUTN VBN VDD VSS",
              "cml_buf_m1_w_plus_5nm.cdl": "M1 OUTN INP TAIL VSS sg13_lv_nmos w=8.005u l=0.13u ng=2",
              "cml_buf_rl1_l_plus_5nm.cdl": "RL1 VDD OUTN VSS rppd w=1.5u l=4.605u b=0"}
KIT_FAIL = "Comparison mode: FAIL (netlists do not match)."
ORDER = "out of the cell's pin order"


def first_of_each_model(cell) -> dict[str, netlist.Device]:
    out: dict[str, netlist.Device] = {}
    for d in cell.sch.devices:
        out.setdefault(d.model, d)
    return out


def faults() -> dict[tuple[str, str], tuple]:
    """The fixed list: (cell, fault) -> ("ports", a, b), ("size", device, key, step in um) or, for a
    device-less cell, ("added", device line)."""
    step = tech.rule("grid")
    out: dict[tuple[str, str], tuple] = {}
    below: set[str] = set()                 # the models whose below-side faults are planted already
    for name in libraries.names():
        cell = libraries.get(name)()
        a, b = list(cell.pins)[:2]
        out[(name, f"ports {a} {b} swapped")] = ("ports", a, b)
        if not cell.sch.devices:            # a device-less cell: its wrapper compares what its schematic holds
            out[(name, "a device added")] = ("added", f"MX{name} {a} {b} {b} {b} sg13_lv_nmos w=1u l=0.13u ng=1")
        for model, d in first_of_each_model(cell).items():
            sides = [step] + ([-step] if model not in below else [])
            below.add(model)
            for key, s in itertools.product(("w", "l"), sides):
                out[(name, f"{d.name} {key} {s * 1e3:+g} nm")] = ("size", d.name, key, s)
    return out


class LvsOnlyFaults(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.out, cls.res = library()
        cls.dir = workdir() / "lvs_faults"
        cls.dir.mkdir(exist_ok=True)

    def lvs(self, name: str, cdl: Path, tag: str) -> kitlvs.LvsResult:
        return build.cell_lvs(self.res.phys[name], cdl, self.dir / name / tag)[0]

    def test_every_cell_fails_each_fault_of_the_list(self):
        plan = faults()
        self.assertEqual({n for n, _ in plan}, set(libraries.CELLS), "a cell without its faults")
        models = {d.model for c in libraries.CELLS.values() for d in c().sch.devices}
        below = {self.res.phys[n].cell.sch.device(f[1]).model
                 for (n, _), f in plan.items() if f[0] == "size" and f[3] < 0}
        self.assertEqual(below, models, "a model without its below-side faults")
        copies = {}
        for (name, fault), f in plan.items():
            ph = self.res.phys[name]
            self.assertTrue(ph.lvs_pass, f"{name}: the intact schematic fails: {ph.lvs_outcome}")
            bad = self.dir / name / f"{fault.replace(' ', '_')}.cdl"
            if f[0] == "ports":
                damage.schematic_ports_swapped(ph.cdl, bad, name, f[1], f[2])
                self.assertEqual(netlist.parse(bad.read_text()).devices, ph.cell.sch.devices, fault)
            elif f[0] == "added":
                damage.schematic_line_added(ph.cdl, bad, name, f[1])
                self.assertEqual(len(netlist.parse(bad.read_text()).devices), len(ph.cell.sch.devices) + 1, fault)
            else:
                damage.schematic_device_stepped(ph.cdl, bad, f[1], f[2], f[3])
                was, now = (s.device(f[1]).params[f[2]] for s in (ph.cell.sch, netlist.parse(bad.read_text())))
                self.assertAlmostEqual((now - was) * 1e6, f[3], places=9, msg=f"{name}: {fault}")
            copies[(name, fault)] = bad
        with ThreadPoolExecutor(tech.cores()) as pool:
            got = dict(zip(copies, pool.map(lambda k: self.lvs(k[0], copies[k], k[1].replace(" ", "_")), copies)))
        for (name, fault), r in got.items():
            with self.subTest(cell=name, fault=fault):
                self.assertFalse(r.passed, r.outcome)
                if plan[(name, fault)][0] == "ports":
                    a, b = plan[(name, fault)][1:]
                    self.assertIn(ORDER, r.outcome)
                    self.assertIn(f"{b} where the cell has {a}, {a} where the cell has {b}", r.outcome)
                else:
                    self.assertNotIn(ORDER, r.outcome)
                    self.assertTrue(r.outcome.endswith(KIT_FAIL), r.outcome)
                    self.assertEqual("wrapper" in r.outcome, plan[(name, fault)][0] == "added", r.outcome)

    def test_shared_case(self):
        ph = self.res.phys["cml_buf"]
        built = ph.cdl.read_text().splitlines()
        for fname, changed in CASE_FILES.items():
            with self.subTest(fname):
                lines = (CASE / fname).read_text().splitlines()
                differ = [i for i, (x, y) in enumerate(zip(lines, built)) if x != y]
                self.assertEqual((len(lines), differ and lines[differ[0]]), (len(built), changed),
                                 f"{fname} is no longer the built schematic with one line changed: {differ}")
                self.assertEqual(len(differ), 1, differ)
                r = self.lvs("cml_buf", CASE / fname, f"case_{Path(fname).stem}")
                self.assertFalse(r.passed, r.outcome)
                self.assertEqual(ORDER in r.outcome, "ports" in fname, r.outcome)
        # the deck alone pairs ports by name: it passes the swapped .SUBCKT line
        kit = kitlvs.lvs(ph.gds, CASE / "cml_buf_ports_swapped.cdl", "cml_buf", self.dir / "case_kit_only")
        self.assertTrue(kit.passed, kit.outcome)


class PortOrder(unittest.TestCase):
    """kitlvs.port_order_problem on its own, over the schematics as written (no build)."""

    def test_every_pair_of_every_cell_swapped_fails(self):
        for name in libraries.names():
            cell = libraries.get(name)()
            pins, text = list(cell.pins), cell.sch.text
            self.assertEqual(kitlvs.port_order_problem(text, name, pins), "", name)
            head = f".SUBCKT {name} {' '.join(pins)}"
            self.assertIn(head, text, name)
            for i, j in itertools.combinations(range(len(pins)), 2):
                order = list(pins)
                order[i], order[j] = order[j], order[i]
                with self.subTest(cell=name, pair=(pins[i], pins[j])):
                    got = kitlvs.port_order_problem(text.replace(head, f".SUBCKT {name} {' '.join(order)}"), name, pins)
                    self.assertIn(ORDER, got)
                    a, b = pins[i], pins[j]
                    self.assertIn(f"{b} where the cell has {a}, {a} where the cell has {b}", got)

    def test_schematics_it_cannot_accept_fail(self):
        pins = ["INP", "INN", "OUTP", "OUTN", "VBN", "VDD", "VSS"]
        good = ".SUBCKT cml_buf " + " ".join(pins) + "\nM1 OUTN INP TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=2\n.ENDS\n"
        self.assertEqual(kitlvs.port_order_problem(good, "cml_buf", pins), "")
        self.assertEqual(kitlvs.port_order_problem(good.lower(), "cml_buf", pins), "", "SPICE names have no case")
        wrapped = good.replace(" OUTN VBN", "\n+ OUTN VBN")
        self.assertEqual(kitlvs.port_order_problem(wrapped, "cml_buf", pins), "", "a continuation line")
        bad = {"a port missing": (good.replace(" VBN", ""), "lacks VBN"),
               "a port added": (good.replace(" VSS", " VSS VDD2"), "has VDD2 too"),
               "a port twice": (good.replace(" VBN", " VBN VBN"), "lists VBN twice"),
               "a port renamed": (good.replace(" INN", " INM"), "lacks INN, has INM too"),
               "another cell": (good.replace("cml_buf", "cml_buf2"), "0 times"),
               "defined twice": (good + good, "2 times"),
               "no .SUBCKT line": (good.replace(".SUBCKT", "* .SUBCKT"), "0 times"),
               "empty": ("", "0 times")}
        for what, (text, says) in bad.items():
            with self.subTest(what):
                self.assertIn(says, kitlvs.port_order_problem(text, "cml_buf", pins))


if __name__ == "__main__":
    unittest.main()
