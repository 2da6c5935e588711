"""Every gate (silink.limits.gates) just past its limit, both sides: each gate's boundary cases run through
the check functions the benches call (a check that ignored its gate, or decided on the wrong side of
it, fails here); the README states the registry's count; and every check of the shared build was
made by a registered gate."""
from __future__ import annotations

import re
import subprocess
import sys
import unittest

import numpy as np

from silink import libraries
from silink.acceptance import gate_table, targets, unmet
from silink.blocks import tdc
from silink.characterize import cml_bench, cml_function, nldm, tall_function, tall_timing
from silink.cml import kit_reference
from silink.cml.cells import cml_mux2fb
from silink.crosscheck import compare
from silink.flow import block, build
from silink.limits import gate, gates
from silink.signoff import independence
from silink.signoff.kitdrc import DrcResult
from silink.views import abstract, pins

from .support import ROOT, fake_block, library

TERM = "r_diff_ohm"          # a 100 ohm quantity of cml_term100: the kit-spread gate's example sits around it


def _cell(name: str):
    return libraries.get(name)()


def _named(checks, name):
    return next(c for c in checks if c.name == name)


def _drc(n):
    return DrcResult(n, {"M1.b": n} if n else {})


def _run(expected: str, volts: float) -> cml_function.Run:
    """One compared sample of a CML output."""
    return cml_function.Run(np.array([1e-9]), {"Z": [expected]}, {"Z": np.array([volts])}, 0.0)


def _logic_run(right: dict[str, int], wrong: dict[str, int] | None = None) -> cml_function.Run:
    """A run of a CML cell or kit reference (a CMOS output reads 2 (v - VDD/2)): per output, `right[o]`
    samples on the model's side, `wrong[o]` against it, and at least one the model leaves x (never
    compared)."""
    wrong = wrong or {}
    n = max(right[o] + wrong.get(o, 0) for o in right) + 1
    exp = {o: ["1"] * (right[o] + wrong.get(o, 0)) + ["x"] * (n - right[o] - wrong.get(o, 0)) for o in right}
    volts = {o: np.array([0.3] * right[o] + [-0.3] * wrong.get(o, 0) + [0.3] * (n - right[o] - wrong.get(o, 0)))
             for o in right}
    return cml_function.Run(np.arange(1, n + 1) * 1e-9, exp, volts, 0.0, period=1e-9)


def _ref_check(right: int, wrong: int):
    return cml_function.function_check(kit_reference.references()["sg13g2_mux2_1"], "tt",
                                       [_logic_run({"Z": right}, {"Z": wrong})])


TWO = ("EARLY", "LATE")      # the outputs of a two-output CML cell (cml_bbpd)


def _each_place(run_with) -> list[list[cml_function.Run]]:
    """The two runs of a two-output cell, the case on one output of one run: `run_with(output)` makes
    that run, `run_with(None)` the other; each output and each run in turn (a count taken over
    outputs and runs, in every order)."""
    return [[run_with(out if k == at else None) for k in range(2)] for out in TWO for at in range(2)]


def _currents(order: str, a, b):
    """cml_dffm's (i1, i2, i3, i4) putting the pair (a, b) of one current gate under test, the other two
    gates comfortably passing."""
    hi, lo = 2 * max(a, b), 0.5 * min(a, b)
    return {"I1 > I3": (a, lo, b, b), "I3 = I4": (hi, lo, a, b), "I3, I4 > I2": (hi, b, a, a)}[order]


def _slack_met(ns: float, which: str, **kw) -> bool:
    """The block's setup or hold slack target met (no row in the unmet list) at a slack of `ns` (and
    the block's other fields as `kw` sets them)."""
    rows = unmet.target_rows(targets.Tables([], [], fake_block(**{"slack_max": ns, "slack_min": ns, **kw}), True))
    return not any(f"worst {which} slack at the DCO" in r["figure"] for r in rows)


def _timed_at(period, reference) -> dict:
    return {"clocks": {} if period is None else {tdc.CLOCK: period, "clk_div": 2 * reference},
            "dco_period_ns": reference}


# gate key -> f(gate, *case args) -> the outcomes of its check functions (Check, or bool where the
# function answers yes/no)
SITES = {
    "kit DRC": lambda g, n: [build.physical_checks(_drc(n), True, "PASS", None)[0], build.drc_check("array", _drc(n)),
                             _named(block.block_checks(fake_block(drc=_drc(n))), "kit DRC")],
    "kit LVS": lambda g, ok: [build.physical_checks(_drc(0), ok, "x", None)[1],
                              _named(block.block_checks(fake_block(lvs_pass=ok)), "kit LVS")],
    "guard-ring breaks": lambda g, n: [build.physical_checks(_drc(0), True, "PASS", ["break"] * n)[2]],
    "LEF pins": lambda g, n: [abstract.lef_pin_check(["pin error"] * n), abstract.lef_placed_check(["pin error"] * n)],
    "view pins": lambda g, n: [pins.view_pins_check(["pin error"] * n)],
    "independence": lambda g, v: [independence.check(independence.Match("c", "sg13g2_inv_1", "R0", v))],
    "CML logic level": lambda g, mv: [_run("1", mv / 1000).errors() == [], _run("0", -mv / 1000).errors() == []],
    "tall logic level": lambda g, f: [tall_function.level_ok(f * vdd, 0, vdd) for vdd in (1.2, 1.08)]
                                     + [tall_function.level_ok(vdd * (1 - f), 1, vdd) for vdd in (1.2, 1.08)],
    "function mismatches": lambda g, n: [
        *[cml_function.function_check(_cell("cml_bbpd"), "tt", runs)
          for runs in _each_place(lambda out: _logic_run(dict.fromkeys(TWO, 10), {out: n} if out else {}))],
        *[tall_function.function_verdict(_cell("tall_arb"), "tt", {"Q": 10, "QB": 10}, [f"{out} at 1 ps"] * n)
          for out in ("Q", "QB")],
        _ref_check(10, n),
        tall_function.constant_verdict("tt", {"Y": (1.2, "1"), **{f"Z{k}": (0.6, "1") for k in range(n)}}),
        libraries.get("cml_bbpd").sign_check("data_early", "tt", 0.35, "LATE", {"LATE": 3, "EARLY": 0}, ["x"] * n)],
    "function samples": lambda g, n: [
        *[cml_function.function_check(_cell("cml_bbpd"), "tt", runs)
          for runs in _each_place(lambda out: _logic_run({o: n if o == out else 10 for o in TWO}))],
        tall_function.function_verdict(_cell("tall_arb"), "tt", {"Q": n, "QB": 10}, []),
        tall_function.function_verdict(_cell("tall_arb"), "tt", {"Q": 10, "QB": n}, []),
        _ref_check(n, 0)],
    "buffer polarity": lambda g, mv: [cml_bench.polarity_check("tt", mv)],
    "bbpd wanted pulses": lambda g, n: [libraries.get("cml_bbpd").sign_check("data_early", "tt", 0.35, "LATE",
                                                                             {"LATE": n, "EARLY": 0}, [])],
    "bbpd other pulses": lambda g, n: [libraries.get("cml_bbpd").sign_check("data_late", "tt", 0.65, "EARLY",
                                                                            {"EARLY": 3, "LATE": n}, [])],
    "CML delay re-simulated": lambda g, got, table: [cml_bench.resim_verdict(table, got)],
    "Liberty arc re-simulated": lambda g, lib, got: [
        nldm.arc_within(lib, got),
        tall_function.resim_verdict("tt", "A->Y", {"cell_rise": (lib, got), "cell_fall": (got, got)}),
        tall_function.resim_verdict("tt", "A->Y", {"cell_rise": (got, got), "cell_fall": (lib, got)})],
    "setup/hold confirmed": lambda g, v, trials: [nldm.confirmation_check("setup D rise", v, list(trials))],
    "termination to schematic": lambda g, v, sch: [cml_bench.termination_check(_cell("cml_term100"), "ss", TERM, v, sch,
                                                                               (0.0, 1e9))],
    "termination kit spread": lambda g, v, lo, hi: [cml_bench.termination_check(_cell("cml_term100"), "tt", TERM, v, v,
                                                                           (lo, hi))],
    "termination stated": lambda g, v: [cml_bench.termination_check(_cell(g.subject.split(".")[0]), "tt",
                                                                    g.subject.split(".")[1], v, v, (0.0, 1e9))],
    "oscillates": lambda g, mhz: [_cell("cml_dco4").oscillation_check("tt", [mhz / 1000] * 3),
                                  _cell("tall_dco_cs").tuning_checks("tt", [mhz] * 8, [1.0, 2.0, 3.0])[0]],
    "select-path hysteresis": lambda g, mv: [
        cml_mux2fb.best_rf([{"corner": "tt", "rf": (1.0, 0.5), "gain": 2.0, "hysteresis_mv": mv}]) == (1.0, 0.5)],
    "R_F at the sweep optimum": lambda g, best, drawn: [      # the drawn width, then the drawn length
        libraries.get("cml_mux2fb")(rf_w=drawn, rf_l=0.5).rf_check(None if best is None else (best, 0.5), ("tt",)),
        libraries.get("cml_mux2fb")(rf_w=4.0, rf_l=drawn).rf_check(None if best is None else (4.0, best), ("tt",))],
    "TDC LSB": lambda g, ps: [tall_timing.lsb_check("tt", ps)],
    "device-less: devices": lambda g, n: [tall_function.deviceless_verdict(n, ["VDD", "VSS"])],
    "device-less: supplies": lambda g, n: [tall_function.deviceless_verdict(0, ["VDD", "VSS"][n:])],
    "ran": lambda g, ok: [g.check("measure", "a bench", ok)],
    "route violations": lambda g, n: [_named(block.block_checks(fake_block(route_violations=n)),
                                             "detailed-route violations")],
    "unplaced instances": lambda g, n: [_named(block.block_checks(fake_block(unplaced=["i"] * n)),
                                               "unplaced instances")],
    "block connectivity": lambda g, n: [_named(block.block_checks(fake_block(connectivity_errors=["e"] * n)),
                                               "metal connectivity of the merged GDS")],
    "block slack": lambda g, ns: [_slack_met(ns, "setup"), _slack_met(ns, "hold")],
    # the build's check, and the slack targets (a slack that meets them is judged only at the DCO's period)
    "block clock period": lambda g, v, ref: [_named(block.block_checks(fake_block(**_timed_at(v, ref))),
                                                    "clock period"),
                                             _slack_met(1.0, "setup", **_timed_at(v, ref)),
                                             _slack_met(1.0, "hold", **_timed_at(v, ref))],
    "block constraints": lambda g, n: [_named(block.block_checks(fake_block(constraint_problems=["x"] * n)),
                                              "constraints against the spec"),
                                       _slack_met(1.0, "setup", constraint_problems=["x"] * n),
                                       _slack_met(1.0, "hold", constraint_problems=["x"] * n)],
    "swing": lambda g, mv: [cml_bench.swing_check(_cell(g.subject), "tt", mv)]
                           + ([_cell(g.subject).swing_check("tt", [mv] * 3)] if g.subject == "cml_dco4" else []),
    "I_ref": lambda g, ua: [cml_bench.iref_check(_cell(g.subject), "tt", ua)],
    "I1 > I3": lambda g, pair: [_cell(g.subject).current_check("tt", *_currents("I1 > I3", *pair))],
    "I3 = I4": lambda g, a, b: [_cell(g.subject).current_check("tt", *_currents("I3 = I4", a, b))],
    "I3, I4 > I2": lambda g, pair: [_cell(g.subject).current_check("tt", *_currents("I3, I4 > I2", *pair))],
    "slave/master swing": lambda g, r: [_cell(g.subject).ratio_check("tt", 100.0 * r, 100.0)],
    "tuning": lambda g, f: [_cell(g.subject).tuning_check("tt", list(f))],
    "duty cycle": lambda g, d: [_cell(g.subject).duty_check("tt", d)],
    "frequency falls with the code": lambda g, f: [_cell(g.subject).tuning_checks("tt", list(f), [1.0, 2.0, 3.0])[1]],
    "frequency rises with VBN": lambda g, f: [_cell(g.subject).tuning_checks("tt", list(range(8, 0, -1)), list(f))[2]],
    **{g.key: (lambda g, v, ref: [compare.agree(g, "entry", v, ref)]) for g in gates.CROSSCHECK
       if isinstance(g, gate.Relative)},
    "independent: rate": lambda g, below, above: [compare.agree(g, "fmax_ghz", 4.0, (below, above))],
    "independent: agrees": lambda g, same: [compare.agree(g, "timing_sense", "positive_unate",
                                                          "positive_unate" if same else "negative_unate")],
}


class BoundaryCases(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.gates = gate_table.registry()

    def test_every_gate_has_its_check_functions_here(self):
        self.assertEqual(sorted({g.key for g in self.gates.values()} - set(SITES)), [])

    def test_each_finite_side_has_a_case_past_it_and_one_inside(self):
        for name, g in self.gates.items():
            with self.subTest(name):
                cases = g.cases()
                self.assertTrue(any(c.passes for c in cases) and any(not c.passes for c in cases))
                if isinstance(g, gate.Limit):
                    for side, lim in (("minimum", g.low), ("maximum", g.high)):
                        if lim is not None:
                            mine = [c for c in cases if f"the {side} " in c.what]
                            self.assertTrue(any(c.passes for c in mine) and any(not c.passes for c in mine), side)
                if isinstance(g, gate.Relative):       # both directions fail just past, pass just inside
                    n = 4 if g.floor else 2                # (and about a zero reference, where a floor holds)
                    self.assertEqual(sorted(c.passes for c in cases), [False] * n + [True] * n)

    def test_every_case_through_the_check_functions(self):
        for name, g in self.gates.items():
            for case in g.cases():
                with self.subTest(gate=name, case=case.what):
                    self.assertEqual(g.passes(*case.args), case.passes, case.args)
                    outcomes = SITES[g.key](g, *case.args)
                    self.assertTrue(outcomes)
                    for got in outcomes:
                        if isinstance(got, gate.Check):
                            self.assertEqual(got.passed, case.passes, f"{case.args}: {got.detail}")
                            self.assertIn(name, got.gates, got.name)
                        else:
                            self.assertEqual(got, case.passes, case.args)

    def test_relative_tolerances_fail_10_1_percent_both_ways(self):
        g = gates.CML_RESIM
        for f, ok in ((1.101, False), (0.899, False), (1.099, True), (0.901, True)):
            self.assertEqual(cml_bench.resim_verdict(100.0, 100.0 * f).passed, ok, f)
        self.assertFalse(cml_bench.resim_verdict(None, 100.0).passed)       # a cell without a table delay
        self.assertEqual(g.tol, gates.LIBERTY_RESIM.tol)

    def test_kit_reference_model_all_x_fails(self):
        """A kit reference whose Verilog model gives only x compares nothing: no mismatch, yet a failure
        (gates.SAMPLES), whatever the circuit did."""
        run = cml_function.Run(np.arange(1, 6) * 1e-9, {"Z": ["x"] * 5}, {"Z": np.array([0.3, -0.3] * 2 + [0.0])}, 0.0,
                               period=1e-9)
        self.assertEqual((run.errors(), run.compared()), ([], 0))
        c = cml_function.function_check(kit_reference.references()["sg13g2_xor2_1"], "ss", [run])
        self.assertFalse(c.passed, c.detail)
        self.assertIn("0 samples against cml_xor2.v", c.detail)
        self.assertEqual(c.gates, (gates.MISMATCHES.name, gates.SAMPLES.name, gates.CML_LEVEL.name))
        self.assertTrue(_ref_check(1, 0).passed)

    def test_dco4_swing_holds_every_control_current(self):
        """All three swings inside [stated minimum, maximum]: the largest is held to the maximum (it
        used to be the smallest), the smallest to the minimum; the detail names both."""
        dco = _cell("cml_dco4")
        lo, hi = dco.stated_swing_mv, dco.swing_max_mv
        self.assertFalse(dco.swing_check("tt", [250.0, 300.0, hi * 1.001]).passed)
        self.assertFalse(dco.swing_check("tt", [lo * 0.999, 300.0, 350.0]).passed)
        ok = dco.swing_check("tt", [lo * 1.001, 300.0, hi * 0.999])
        self.assertTrue(ok.passed, ok.detail)
        self.assertIn(f"{lo * 1.001:.1f} .. {hi * 0.999:.1f} mV", ok.detail)

    def test_gate_names_are_unique_and_per_cell_gates_cover_every_cml_cell_kind(self):
        names = [g.name for g in self.gates.values()]
        self.assertEqual(len(names), len(set(names)))
        from silink.cml.cell import CmlCell
        for n, c in libraries.CELLS.items():
            if issubclass(c, CmlCell):
                self.assertIn(f"swing[{n}]", self.gates)


class UnreadableValues(unittest.TestCase):
    """Every registered gate refuses a value that was not read (None) or not a number (NaN) in place
    of any one of its arguments, in each of its boundary cases (issue "The LEF pin check passes an
    empty LEF, ...": a check on input it cannot read fails)."""

    def test_none_and_nan_fail_every_gate(self):
        n = 0
        for key, g in gate_table.registry().items():
            for case in g.cases():
                for i, arg in enumerate(case.args):
                    for bad in (None, float("nan")):
                        if isinstance(arg, (list, tuple)):       # an ordering's points, a confirmation's trials
                            variants = [arg[:j] + type(arg)([bad if not isinstance(x, tuple) else (bad, x[1])])
                                        + arg[j + 1:] for j, x in enumerate(arg)]
                        elif isinstance(arg, bool):
                            variants = [None] if bad is None else []
                        else:
                            variants = [bad]
                        for v in variants:
                            args = case.args[:i] + (v,) + case.args[i + 1:]
                            with self.subTest(key, case=case.what, args=args):
                                self.assertFalse(g.passes(*args))
                                n += 1
        self.assertGreater(n, 300)


class Table(unittest.TestCase):
    def test_readme_states_the_count_and_the_command(self):
        text = (ROOT / "README.md").read_text()
        m = re.search(r"^## Gates\n(.*?)^## ", text, re.S | re.M)
        self.assertIsNotNone(m, "README has no section '## Gates'")
        counts = {int(x) for x in re.findall(r"\b(\d+) gates\b", m.group(1))}
        self.assertEqual(counts, {len(gate_table.registry())})
        self.assertIn("python -m silink gates", m.group(1))

    def test_cli_prints_every_gate(self):
        r = subprocess.run([sys.executable, "-m", "silink", "gates"], cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(r.returncode, 0, r.stderr)
        reg = gate_table.registry()
        self.assertTrue(r.stdout.startswith(f"{len(reg)} gates"))
        rows = [l for l in r.stdout.splitlines() if l.startswith("| ") and not l.startswith("| gate ")]
        self.assertEqual([l.split(" | ")[0][2:].replace("\\|", "|") for l in rows], list(reg))


class BlockLimits(unittest.TestCase):
    def test_the_limits_a_build_compares_are_the_gates_that_judge_thefake_block(self):
        """flow.block.LIMITS (compared with the spec in every build) are exactly the gates of the
        block's checks and of its slack targets."""
        asked = {n for c in block.block_checks(fake_block()) for n in c.gates}
        asked |= {t.gate.name for t in targets.targets() if t.figure.startswith("tdc_block")}
        self.assertEqual({g.name for g in block.LIMITS}, asked)


class BuildChecks(unittest.TestCase):
    """Over the shared build: every check of every cell, kit reference and the block names the
    registered gates that made it."""

    def test_every_check_was_made_by_registered_gates(self):
        _, res = library()
        reg = gate_table.registry()
        checks = [(n, c) for n, cs in res.checks().items() for c in cs]
        self.assertTrue(res.block_checks)
        self.assertEqual(set(res.checks()), res.judged())       # a full build: every subject judged
        for n, c in checks:
            with self.subTest(cell=n, check=c.name):
                self.assertTrue(c.gates, "no gate")
                self.assertEqual([g for g in c.gates if g not in reg], [])


if __name__ == "__main__":
    unittest.main()
