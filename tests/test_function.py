"""The function checks of both libraries on damaged copies of their Verilog models, run as the build
runs them on the shared build's extracted netlists (tests/support.py).

- Each output of every cell with more than one (the tall cells at tt and ss, the CML cells at tt),
  wrong in a copy of the model while every other output is right (signoff.damage.model_output):
  inverted, the check fails with every sample of that output a mismatch and no other; never known
  (x), it fails with no sample of that output compared and the others' counts unchanged.
- The shared case c-function-second-output (tests/fixtures, copied from ../shared/cases): a model
  with one wrong second output fails at tt and ss, with exactly the mismatches on which the case's
  model and the cell's own disagree (both models run in Icarus on the check's own stimulus), the
  first naming the wrong output.
"""
from __future__ import annotations

import re
import unittest
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from silink import libraries
from silink.characterize import cml_function, stimuli, tall_function
from silink.characterize.bench import Context
from silink.cml import cell as cml_cell
from silink.kit import tech
from silink.signoff import damage
from silink.tall import row

from .support import library, workdir

CASE = Path(__file__).parent / "fixtures" / "c-function-second-output"
CASE_MODELS = {"tall_arb_qb_wrong.v": ("tall_arb", "QB"), "tall_tdc_vn_outf_wrong.v": ("tall_tdc_vn", "OUTF")}
HOW = tuple(damage.WRONG_OUTPUT)            # inverted, unknown


def counts(detail: str, what: str) -> dict[str, int]:
    """The per-output counts a function check's detail states: `what` "samples" or "mismatches" (none
    stated: {})."""
    m = re.search(r"samples against \S+ \(([^)]*)\)" if what == "samples" else r"\d+ mismatches \(([^)]*)\)",
                  detail)
    return {o: int(k) for o, k in (x.rsplit(" ", 1) for x in m.group(1).split(", "))} if m else {}


def built_check(res, name: str, corner: str):
    return next(c for c in res.measured[name].checks if c.name == f"function {corner}")


class WrongOutput:
    """What the tests of both libraries share: one output made wrong, judged against the build's own check."""

    def assert_output_alone(self, right, got, out: str, how: str, model: Path):
        """`got` (the check against `model`, output `out` made `how`) fails by `out` alone; `right` is the
        build's own check at the same corner."""
        self.assertTrue(right.passed, right.detail)
        want = counts(right.detail, "samples")
        self.assertGreater(want[out], 0, right.detail)
        self.assertFalse(got.passed, got.detail)
        self.assertIn(f"against {model.name} ", got.detail)
        if how == "inverted":
            self.assertEqual(counts(got.detail, "samples"), want, got.detail)
            self.assertEqual(counts(got.detail, "mismatches"), {o: want[o] if o == out else 0 for o in want},
                             got.detail)
            self.assertRegex(got.detail, rf"first: {out} at ")
        else:
            self.assertEqual(counts(got.detail, "samples"), {o: 0 if o == out else want[o] for o in want}, got.detail)
            self.assertNotIn("mismatches", got.detail)


class TallOutputs(WrongOutput, unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.out, cls.res = library()
        cls.dir = workdir() / "function_outputs" / "tall"
        cls.multi = [n for n in libraries.names(row.LIBRARY) if n in cls.res.measured
                     and cls.res.measured[n].spec and cls.res.measured[n].spec.inputs
                     and len(cls.res.measured[n].spec.outputs) > 1]

    def check(self, name: str, corner: str, model: Path, tag: str):
        ph, m = self.res.phys[name], self.res.measured[name]
        return tall_function.function_check(Context({name: ph.pex}, self.dir / tag), ph.cell, m.spec, corner,
                                            model=model)

    def test_the_cells_with_several_outputs(self):
        self.assertLessEqual({"tall_arb", "tall_tdc_dl", "tall_tdc_vn"}, set(self.multi))

    def test_each_output_wrong_alone_fails_the_check_at_tt_and_ss(self):
        jobs = []
        for n in self.multi:
            spec = self.res.measured[n].spec
            for out in spec.outputs:
                for how in HOW:
                    model = damage.model_output(self.res.phys[n].cell.verilog_path(),
                                                self.dir / f"{n}_{out}_{how}.v", n, list(spec.inputs),
                                                list(spec.outputs), out, how)
                    jobs += [(n, out, how, corner, model) for corner in tall_function.CORNERS]
        with ThreadPoolExecutor(max_workers=tech.cores()) as pool:
            got = list(pool.map(lambda j: self.check(j[0], j[3], j[4], f"{j[0]}_{j[1]}_{j[2]}_{j[3]}"), jobs))
        for (n, out, how, corner, model), chk in zip(jobs, got):
            with self.subTest(cell=n, output=out, how=how, corner=corner):
                self.assert_output_alone(built_check(self.res, n, corner), chk, out, how, model)

    def test_the_case_models_fail_by_what_they_disagree_on(self):
        jobs = [(f, corner) for f in CASE_MODELS for corner in tall_function.CORNERS]
        with ThreadPoolExecutor(max_workers=tech.cores()) as pool:
            got = list(pool.map(lambda j: self.check(CASE_MODELS[j[0]][0], j[1], CASE / j[0], f"case_{j[0]}_{j[1]}"),
                                jobs))
        for (f, corner), chk in zip(jobs, got):
            name, wrong = CASE_MODELS[f]
            with self.subTest(model=f, corner=corner):
                compared, differ = self.disagreement(name, CASE / f)
                self.assertGreater(differ[wrong], 0)
                self.assertFalse(chk.passed, chk.detail)
                self.assertEqual(counts(chk.detail, "samples"), compared, chk.detail)
                self.assertEqual(counts(chk.detail, "mismatches"), differ, chk.detail)
                self.assertIn(f"first: {wrong} at ", chk.detail)

    def disagreement(self, name: str, model: Path) -> tuple[dict[str, int], dict[str, int]]:
        """Per output over the check's runs (its own stimulus at every unit interval): the samples `model`
        gives as 0 or 1, and those where it differs from the cell's own model (which must then give 0 or 1
        too, or the circuit's answer is not known)."""
        ph, spec = self.res.phys[name], self.res.measured[name].spec
        compared, differ = dict.fromkeys(spec.outputs, 0), dict.fromkeys(spec.outputs, 0)
        for per in tall_function.PERIODS_NS:
            stim = tall_function.default_stimulus(ph.cell, spec, per * 1e-9)
            samples = list(stimuli.sample_times(stim))
            said = [tall_function.verilog_expect(ph.cell, list(spec.inputs), list(spec.outputs), stim, samples,
                                                 self.dir / f"models_{name}_{per:g}" / k, model=m)
                    for k, m in (("own", None), ("case", model))]
            for o in spec.outputs:
                for own, case in zip(said[0][o], said[1][o]):
                    if case in "01":
                        self.assertIn(own, "01", f"{name} {o}: the cell's own model says x where the case's does not")
                        compared[o] += 1
                        differ[o] += own != case
        return compared, differ


class CmlOutputs(WrongOutput, unittest.TestCase):
    CORNER = "tt"

    @classmethod
    def setUpClass(cls):
        cls.out, cls.res = library()
        cls.dir = workdir() / "function_outputs" / "cml"
        cls.pex = {n: p.pex for n, p in cls.res.phys.items()}
        cls.multi = [n for n, ph in cls.res.phys.items() if isinstance(ph.cell, cml_cell.CmlCell)
                     and len(ph.cell.outputs) > 1 and any(c.name == f"function {cls.CORNER}"
                                                          for c in cls.res.measured[n].checks)]

    def test_the_cells_with_several_outputs(self):
        self.assertIn("cml_bbpd", self.multi)

    def test_each_output_wrong_alone_fails_the_check(self):
        jobs = []
        for n in self.multi:
            cell = self.res.phys[n].cell
            outs = [p.name for p in cell.outputs]
            for out in outs:
                for how in HOW:
                    jobs.append((n, out, how, damage.model_output(cell.verilog_path(), self.dir / f"{n}_{out}_{how}.v",
                                                                  cell.model_name, [p.name for p in cell.inputs],
                                                                  outs, out, how)))

        def one(job):
            n, out, how, model = job
            cell = self.res.phys[n].cell
            ctx = Context(self.pex, self.dir / f"{n}_{out}_{how}")
            return cml_function.function_check(cell, self.CORNER,
                                               list(cml_function.function_runs(ctx, cell, self.CORNER, model)))
        with ThreadPoolExecutor(max_workers=tech.cores()) as pool:
            got = list(pool.map(one, jobs))
        for (n, out, how, model), chk in zip(jobs, got):
            with self.subTest(cell=n, output=out, how=how):
                self.assert_output_alone(built_check(self.res, n, self.CORNER), chk, out, how, model)


if __name__ == "__main__":
    unittest.main()
