"""Tool runs that must finish (issue #10): a kit DRC or LVS run, an ngspice deck that crashed or
stopped early is a tool error (toolrun.ToolError, naming its run folder), never a count or an outcome.

Crashes are made by stand-ins first on PATH (tests/cases/standin): `klayout` runs the real one and
kills itself for one chosen deck run (SILINK_CRASH_*), or cuts that run's report (SILINK_TRUNCATE_DECK);
`ngspice` runs the real one and cuts its data file (SILINK_NGSPICE_CUT); `magic`, `iverilog`, `vvp`
and `openroad` (links to silink-standin) run the real one and, for the tool named by
SILINK_CRASH_TOOL, die of a signal or exit non-zero after it or at once. Each crashed DRC case uses a
layout whose only violation the crashed deck run finds, so a count taken from what the run left would
be 0 (or would lack that rule). The SEGV cases kill after the real run: the deck's log, its
completion line and its report are on disk, and only the exit status tells (what run_drc.py makes of
it: a traceback with --mp=1, "<table> generated an exception" with --mp > 1). The KILL cases kill before
it: nothing of the deck run is written (as when a run is killed early). Every case crashes again on
the retry, so each must end in the error naming both run folders.

Cost (kept modest for CI on 2 cores): one intact --mp=1 run shared by the judge tests, seven more
--mp=1 runs of which four stop at once, two --mp=2 pairs stopped at their first fatal line (verify
stops run_drc.py there rather than running the other tables), seven short LVS runs, five tiny decks,
about ten Magic extractions, Icarus Verilog and OpenROAD runs of under a second each, one OpenROAD
placement with its GDS merge.
"""
from __future__ import annotations

import os
import re
import shutil
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import klayout.db as kdb

from silink.blocks import openroad
from silink.characterize import sim, stimuli
from silink.kit import tech
from silink.signoff import extraction, kitdrc, kitlvs, placement, toolrun
from silink.signoff.toolrun import ToolError

STANDIN = Path(__file__).resolve().parent / "cases" / "standin"
SWITCHES = ("SILINK_CRASH_DECK", "SILINK_CRASH_SIGNAL", "SILINK_CRASH_WHEN", "SILINK_CRASH_ONCE",
            "SILINK_TRUNCATE_DECK", "SILINK_NGSPICE_CUT", "SILINK_CRASH_TOOL", "SILINK_CRASH_EXIT")


def standin_env() -> mock._patch_dict:
    """os.environ with the stand-ins first on PATH and no crash switch set (restored on stop)."""
    p = mock.patch.dict(os.environ, {"PATH": f"{STANDIN}{os.pathsep}{os.environ['PATH']}"})
    p.start()
    for k in SWITCHES:
        os.environ.pop(k, None)
    return p


def kit_inv(path: Path) -> Path:
    """The kit's sg13g2_inv_1 copied out of the kit GDS into a layout of its own."""
    src = kdb.Layout()
    src.read(str(tech.kit_path("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")))
    ly = kdb.Layout()
    ly.dbu = src.dbu
    ly.create_cell("sg13g2_inv_1").copy_tree(src.cell("sg13g2_inv_1"))
    ly.write(str(path))
    return path


class StandInCase(unittest.TestCase):
    def setUp(self):
        self.dir = Path(tempfile.mkdtemp(prefix="silink-toolruns-"))
        self.addCleanup(shutil.rmtree, self.dir, True)
        self.addCleanup(standin_env().stop)

    def switch(self, **kw: str) -> None:
        os.environ.update({f"SILINK_{k.upper()}": v for k, v in kw.items()})

    def probe(self, *violations: str) -> Path:
        return kitdrc.probe_layout(self.dir / f"probe_{'_'.join(v.replace('.', '') for v in violations)}.gds",
                                   violations)

    def assert_failed_twice(self, run, run_dir: Path) -> str:
        """`run()` raises the ToolError of a run whose retry failed too, naming both folders."""
        with self.assertRaises(ToolError) as cm:
            got = run()
            self.fail(f"a crashed run returned {got}")
        msg = str(cm.exception)
        self.assertIn("failed twice", msg)
        self.assertIn(f"(run folder {run_dir})", msg)
        self.assertIn(f"(run folder {toolrun.retry_dir(run_dir)})", msg)
        return msg


class KitDrcCrashes(StandInCase):
    """Kit DRC through the crashing stand-in: --mp=1 and --mp=2, SIGSEGV and SIGKILL."""

    def test_stand_in_in_front(self):
        for name in ("klayout", "ngspice", "magic", "iverilog", "vvp", "openroad"):
            self.assertEqual(shutil.which(name), str(STANDIN / name))

    def crashed(self, rule: str, mp: int, **switch) -> str:
        """kitdrc.drc at `mp` on a probe holding only `rule`, the stand-in switched as given: the
        error after the retry also crashed (assert_failed_twice)."""
        gds = self.probe(rule)
        self.switch(**switch)
        run_dir = self.dir / "drc"
        return self.assert_failed_twice(lambda: kitdrc.drc(gds, "probe", run_dir, mp=mp), run_dir)

    def test_mp1_maximal_segv(self):
        # M1.d: only sg13g2_maximal finds it
        msg = self.crashed("M1.d", 1, crash_deck="sg13g2_maximal", crash_signal="SEGV", crash_when="after")
        self.assertRegex(msg, r"Traceback|exit code|lacks")

    def test_mp1_main_kill(self):
        # M1.b: only the main deck (table metal1) finds it
        msg = self.crashed("M1.b", 1, crash_deck="main", crash_signal="KILL", crash_when="before")
        self.assertIn("_main.log", msg)

    def test_mp1_main_kill_once_is_retried(self):
        gds = self.probe("M1.b")
        self.switch(crash_deck="main", crash_signal="KILL", crash_when="before", crash_once=str(self.dir / "once"))
        run_dir = self.dir / "drc"
        res = kitdrc.drc(gds, "probe", run_dir, mp=1)
        self.assertEqual(res.by_rule, {"M1.b": 1})
        self.assertIn(f"the retry in {toolrun.retry_dir(run_dir)} did", res.retried)
        self.assertIn(f"(run folder {run_dir})", res.retried)

    def test_mp2_metal1_segv(self):
        # M1.b: only the table metal1 finds it
        msg = self.crashed("M1.b", 2, crash_deck="metal1", crash_signal="SEGV", crash_when="after")
        self.assertIn("metal1 generated an exception", msg)

    def test_mp2_maximal_kill(self):
        msg = self.crashed("M1.d", 2, crash_deck="sg13g2_maximal", crash_signal="KILL", crash_when="before")
        self.assertIn("sg13g2_maximal generated an exception", msg)

    def test_truncated_report(self):
        # the maximal deck's report cut in half, the stand-in exits 0: run_drc.py merges without it
        # ("Error parsing ... Skipping.") and exits 0
        msg = self.crashed("M1.d", 1, truncate_deck="sg13g2_maximal")
        self.assertIn("Error parsing", msg)


class KitDrcJudge(unittest.TestCase):
    """One intact kit DRC run (through the stand-in, no crash) of the probe layout: it re-makes the
    committed category list; the judge accepts it and counts its two items; copies of it with one
    thing missing are tool errors."""

    @classmethod
    def setUpClass(cls):
        cls.dir = Path(tempfile.mkdtemp(prefix="silink-toolruns-"))
        cls.addClassCleanup(shutil.rmtree, cls.dir, True)
        cls.addClassCleanup(standin_env().stop)
        cls.categories = kitdrc.reference_drc_categories(cls.dir / "ref")
        cls.run_dir = cls.dir / "ref" / "drc"
        cls.gds = cls.dir / "ref" / "probe.gds"
        cls.output = (cls.run_dir / "run.log").read_text()

    def judge(self, run_dir: Path, returncode: int = 1, output: str | None = None):
        return kitdrc.check_drc_run(run_dir, self.gds, "probe", 1, returncode,
                                    self.output if output is None else output, kitdrc.expected_drc_categories())

    def copy(self, name: str) -> Path:
        dest = self.dir / name
        shutil.copytree(self.run_dir, dest)
        return dest

    def test_reference_list_is_committed(self):
        self.assertEqual(kitdrc.drc_categories_text(self.categories), kitdrc.DRC_CATEGORIES.read_text(),
                         "the kit's DRC categories changed: re-make the list (python -m silink kit-drc-categories)")
        self.assertEqual(len(self.categories), 862)

    def test_intact_run_counts(self):
        _, items = self.judge(self.run_dir)
        self.assertEqual(sorted(rule for rule, _, _ in items), ["M1.b", "M1.d"])

    def test_exit_code(self):
        with self.assertRaisesRegex(ToolError, "exit code 2"):
            self.judge(self.run_dir, returncode=2)

    def test_fatal_line_in_output(self):
        with self.assertRaisesRegex(ToolError, "Signal number"):
            self.judge(self.run_dir, output=self.output + "Signal number: 11\n")

    def test_deck_log_without_completion(self):
        d = self.copy("no_completion")
        log = d / "probe_probe_sg13g2_maximal.log"
        log.write_text("".join(l for l in log.read_text().splitlines(True) if "completed in" not in l))
        with self.assertRaisesRegex(ToolError, "lacks its completion line"):
            self.judge(d)

    def test_report_lacking_a_category(self):
        d = self.copy("lost_category")
        rep = d / "probe_probe_full.lyrdb"
        text, n = re.subn(r"<category>\s*<name>'?NW\.a'?</name>.*?</category>\s*", "", rep.read_text(), count=1,
                          flags=re.S)
        self.assertEqual(n, 1)
        rep.write_text(text)
        with self.assertRaisesRegex(ToolError, r"lacks 1 of the kit's 862 rule categories \(NW\.a\)"):
            self.judge(d)

    def test_stray_part_report(self):
        d = self.copy("stray_report")
        shutil.copy(d / "probe_probe_full.lyrdb", d / "probe_probe_main.lyrdb")
        with self.assertRaisesRegex(ToolError, "expected only the merged"):
            self.judge(d)


class KitLvsRuns(StandInCase):
    """Kit LVS of the kit's own sg13g2_inv_1 (copied out of the kit GDS, its CDL subcircuit)."""

    def setUp(self):
        super().setUp()
        self.gds, self.cdl = kit_inv(self.dir / "inv.gds"), self.dir / "inv.cdl"
        cdl = tech.kit_path("libs.ref", "sg13g2_stdcell", "cdl", "sg13g2_stdcell.cdl").read_text()
        self.cdl.write_text(re.search(r"^\.SUBCKT sg13g2_inv_1 .*?^\.ENDS", cdl, re.S | re.M).group(0) + "\n")

    def lvs(self, run_dir: Path) -> kitlvs.LvsResult:
        return kitlvs.lvs(self.gds, self.cdl, "sg13g2_inv_1", run_dir)

    def test_intact_and_cut_logs(self):
        run_dir = self.dir / "lvs"
        res = self.lvs(run_dir)
        self.assertEqual((res.passed, res.outcome, res.retried), (True, "Comparison mode: PASS (netlists match).", ""))
        output = (run_dir / "run.log").read_text()
        self.assertTrue(kitlvs.check_lvs_run(run_dir, self.gds, 0, output).passed)
        # run_lvs.py's log cut before its outcome line
        cut = self.dir / "cut_outcome"
        shutil.copytree(run_dir, cut)
        log = next(cut.glob("lvs_run_*.log"))
        text = log.read_text()
        log.write_text(text[:text.index("| Outcome")])
        with self.assertRaisesRegex(ToolError, "holds no outcome line"):
            kitlvs.check_lvs_run(cut, self.gds, 0, output)
        # the deck's log cut before its last line
        cut = self.dir / "cut_deck"
        shutil.copytree(run_dir, cut)
        text = (cut / "inv.log").read_text()
        (cut / "inv.log").write_text(text[:text.index(kitlvs.LVS_DONE)])
        with self.assertRaisesRegex(ToolError, "lacks the deck's last line"):
            kitlvs.check_lvs_run(cut, self.gds, 0, output)

    def test_mismatch_is_an_outcome(self):
        # a completed run whose netlists differ is a FAIL outcome, not a tool error
        self.cdl.write_text(self.cdl.read_text().replace("w=740.00n", "w=1.5u"))
        res = self.lvs(self.dir / "lvs")
        self.assertEqual((res.passed, res.outcome), (False, "Comparison mode: FAIL (netlists do not match)."))

    def test_crash_after_the_deck_finished(self):
        # the deck matched and logged it, then KLayout died: run_lvs.py still prints the outcome
        # PASS (read from the deck's log), with a non-zero exit code
        self.switch(crash_deck="sg13g2", crash_signal="SEGV", crash_when="after")
        run_dir = self.dir / "lvs"
        self.assert_failed_twice(lambda: self.lvs(run_dir), run_dir)
        self.assertRegex(next(run_dir.glob("lvs_run_*.log")).read_text(), r"Outcome\s*\|\s*Comparison mode: PASS")

    def test_crash_once_is_retried(self):
        self.switch(crash_deck="sg13g2", crash_signal="KILL", crash_when="before", crash_once=str(self.dir / "once"))
        run_dir = self.dir / "lvs"
        res = self.lvs(run_dir)
        self.assertTrue(res.passed)
        self.assertIn(f"the retry in {toolrun.retry_dir(run_dir)} did", res.retried)


class GdsMergeRuns(StandInCase):
    """OpenROAD-flow-scripts' GDS merge (def2stream.py, run by signoff.placement) through the crashing
    stand-in: killed after it wrote the merged layout (only the exit status tells) and before it
    started; and its log judged (toolrun.check_gds_merge)."""

    def setUp(self):
        super().setUp()
        self.gds = {"sg13g2_inv_1": kit_inv(self.dir / "inv.gds")}
        self.lef = [tech.kit_path("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")]

    def test_crash_after_the_merge_wrote(self):
        self.switch(crash_deck="def2stream", crash_signal="SEGV", crash_when="after")
        with self.assertRaisesRegex(ToolError, r"GDS merge \(def2stream.py\) did not complete .*signal 11"):
            placement.placed_errors(self.lef, self.gds, self.dir / "placed")
        self.assertTrue((self.dir / "placed" / "merged.gds").is_file())     # it had written it

    def test_killed_before_it_started(self):
        self.switch(crash_deck="def2stream", crash_signal="KILL", crash_when="before")
        with self.assertRaisesRegex(ToolError, r"signal 9.*lacks def2stream's first line"):
            placement.placed_errors(self.lef, self.gds, self.dir / "placed")

    def test_judge(self):
        out = self.dir / "merged.gds"
        out.write_bytes(b"")
        start = toolrun.MERGE_START + " ...\n"
        fault = "[ERROR] LEF Cell 'x' has no matching GDS/OAS cell. Cell will be empty.\n"
        self.assertEqual(toolrun.check_gds_merge(self.dir, 1, start + fault, out), [fault.strip()])
        for code, log, said in [(0, start + fault, "exit code 0 for 1"), (0, "[INFO] x\n", "first line"),
                                (0, start + "Traceback (most recent call last):\n", "Traceback"),
                                (2, start + fault, "exit code 2 for 1")]:
            with self.subTest(said):
                with self.assertRaisesRegex(ToolError, said):
                    toolrun.check_gds_merge(self.dir, code, log, out)
        with self.assertRaisesRegex(ToolError, "no merged GDS"):
            toolrun.check_gds_merge(self.dir, 0, start, self.dir / "none.gds")


RC_DECK = "V1 a 0 PULSE(0 1 1n 10p 10p 1n 2n)\nR1 a b 1k\nC1 b 0 10f\n.tran 1p 5n\n"
# tolerances no time step can meet: ngspice stops at the first edge with "Timestep too small"
STUCK_DECK = ("V1 a 0 PULSE(0 1 1n 10p 10p 1n 2n)\nR1 a b 1k\nD1 b 0 DX\nC1 b 0 10f\n.model DX D(IS=1e-14)\n"
              ".option reltol=1e-14 abstol=1e-30 vntol=1e-30 chgtol=1e-40 trtol=1e-6\n.tran 1p 5n\n")


class NgspiceRuns(StandInCase):
    def test_intact(self):
        o = sim.run(RC_DECK, self.dir / "ok", "rc", ["v(a)", "v(b)"])
        self.assertAlmostEqual(float(o["time"][-1]), 5e-9, delta=1e-15)
        self.assertGreater(float(o["v(b)"].max()), 0.99)

    def test_cut_rows(self):
        self.switch(ngspice_cut="rows")
        with self.assertRaisesRegex(ToolError, r"ngspice deck rc did not complete .*before the stop time 5e-09"):
            sim.run(RC_DECK, self.dir / "rows", "rc", ["v(a)", "v(b)"])

    def test_cut_inside_a_line(self):
        self.switch(ngspice_cut="bytes")
        with self.assertRaisesRegex(ToolError, "ends inside a line"):
            sim.run(RC_DECK, self.dir / "bytes", "rc", ["v(a)", "v(b)"])

    def test_timestep_too_small(self):
        with self.assertRaisesRegex(ToolError, "Timestep too small"):
            sim.run(STUCK_DECK, self.dir / "stuck", "stuck", ["v(a)", "v(b)"])

    def test_missing_vector(self):
        with self.assertRaisesRegex(ToolError, r"no such vector|lacks the vectors"):
            sim.run(RC_DECK, self.dir / "novec", "rc", ["v(a)", "v(nosuch)"])



def edited(src: Path, dest: Path, edit) -> Path:
    """A copy of the file `src` at `dest`, its text passed through `edit` (None: no file at dest)."""
    text = edit(src.read_text())
    if text is not None:
        dest.write_text(text)
    return dest


def cut_before(marker: str):
    """An edit keeping the text before the first `marker` (which must be in it)."""
    def edit(text: str) -> str:
        assert marker in text, marker
        return text[:text.index(marker)]
    return edit


def half(text: str) -> str:
    return text[:len(text) // 2]


class MagicExtractionRuns(StandInCase):
    """Magic extraction (signoff.extraction) of the kit's sg13g2_inv_1 through the stand-in `magic`:
    killed after it wrote the netlist (only the exit status tells: Magic exits 0 on its own
    failures), killed before it started, an exit code; a cell the GDS lacks; and the judge
    (check_extraction) on the intact run's log and netlist, each cut or lost."""
    TOP = "sg13g2_inv_1"

    def setUp(self):
        super().setUp()
        self.gds = kit_inv(self.dir / "inv.gds")

    def extract(self, top: str = TOP) -> Path:
        return extraction.extract(self.gds, top, self.dir / "pex")

    def test_intact(self):
        text = self.extract().read_text()
        self.assertRegex(text, r"(?m)^\.subckt sg13g2_inv_1 ")
        self.assertEqual(len(re.findall(r"(?m)^X\d+ .* sg13_lv_[np]mos ", text)), 2)

    def test_crash_after_it_wrote(self):
        self.switch(crash_tool="magic", crash_signal="SEGV")
        with self.assertRaisesRegex(ToolError, r"Magic extraction of sg13g2_inv_1 did not complete "
                                               r"\(run folder .*\): magic died of signal 11$"):
            self.extract()
        self.assertIn("\n.ends", (self.dir / "pex" / "sg13g2_inv_1_pex.spice").read_text())   # it had written it

    def test_killed_before_it_started(self):
        self.switch(crash_tool="magic", crash_signal="KILL", crash_when="before")
        with self.assertRaisesRegex(ToolError, r"magic died of signal 9; extract.log lacks 'Extracting .*"
                                               r"no sg13g2_inv_1_pex.spice"):
            self.extract()

    def test_exit_code(self):
        self.switch(crash_tool="magic", crash_exit="1")
        with self.assertRaisesRegex(ToolError, r"\): exit code 1$"):
            self.extract()

    def test_cell_not_in_the_gds(self):
        # Magic exits 0; it says it made a new (empty) cell
        with self.assertRaisesRegex(ToolError, r"extract.log says 'Creating new cell'.*no sg13g2_nosuch_pex.spice"):
            self.extract("sg13g2_nosuch")

    def test_judge(self):
        net = self.extract()
        run_dir = net.parent
        log = (run_dir / "extract.log").read_text()
        extraction.check_extraction(run_dir, self.TOP, 0, log, net)
        for said, log_edit in [("lacks 'exttospice finished.'", cut_before("exttospice finished.")),
                               ("lacks 'Extracting sg13g2_inv_1 into", cut_before("Extracting ")),
                               ("says 'Error while reading cell", lambda t: t + "Error while reading cell\n")]:
            with self.subTest(said):
                with self.assertRaisesRegex(ToolError, re.escape(said)):
                    extraction.check_extraction(run_dir, self.TOP, 0, log_edit(log), net)
        for name, edit, said in [("lost", lambda t: None, "no lost.spice"), ("empty", lambda t: "", "empty.spice is empty"),
                                 ("no_ends", cut_before(".ends"), "no_ends.spice: '.subckt sg13g2_inv_1' has no '.ends'"),
                                 ("half", half, "half.spice: '.subckt sg13g2_inv_1' has no '.ends'"),
                                 ("head", cut_before(".subckt"), "head.spice holds no '.subckt sg13g2_inv_1'")]:
            with self.subTest(name):
                cut = edited(net, self.dir / f"{name}.spice", edit)
                with self.assertRaisesRegex(ToolError, re.escape(said)):
                    extraction.check_extraction(run_dir, self.TOP, 0, log, cut)


# a model with two outputs, three samples
BUF2_V = "module buf2 (input A, input B, output Y, output Z);\n  assign Y = A & B;\n  assign Z = ~A;\nendmodule\n"
BUF2_EVENTS = {"A": [(0.0, 0), (1e-9, 1)], "B": [(0.0, 1), (2e-9, 0)]}
BUF2_SAMPLES = [0.5e-9, 1.5e-9, 2.5e-9]
BUF2_OUT = {"Y": ["0", "1", "0"], "Z": ["1", "0", "0"]}


class IcarusRuns(StandInCase):
    """Icarus Verilog as stimuli.model_samples runs it (iverilog compiles the bench, vvp runs it)
    through the stand-ins: each killed after it wrote, killed before it started, an exit code; a
    model that does not compile; and the judges (check_iverilog, check_vvp) on the intact run's
    compiled bench, log and sample rows, each cut, lost or garbled."""

    def samples(self, source: str = BUF2_V, bench: str = "bench") -> dict[str, list[str]]:
        model = self.dir / "buf2.v"
        model.write_text(source)
        return stimuli.model_samples(model, "buf2", ["A", "B"], ["Y", "Z"], BUF2_EVENTS, BUF2_SAMPLES,
                                     self.dir / bench)

    def test_intact(self):
        self.assertEqual(self.samples(), BUF2_OUT)

    def test_does_not_compile(self):
        with self.assertRaisesRegex(ToolError, r"(?s)iverilog on buf2.v did not complete .*exit code \d+: .*syntax error"):
            self.samples(BUF2_V.replace("~A;", "~A"))

    def test_crashes(self):
        for tool, switch, said in [
                ("iverilog", dict(crash_signal="SEGV"), r"iverilog died of signal 11$"),
                ("iverilog", dict(crash_signal="KILL", crash_when="before"), r"iverilog died of signal 9; no compiled bench tb.vvp$"),
                ("iverilog", dict(crash_exit="1"), r"\): exit code 1$"),
                ("vvp", dict(crash_signal="SEGV"), r"vvp on the bench of buf2.v did not complete .*\): vvp died of signal 11$"),
                ("vvp", dict(crash_signal="KILL", crash_when="before"),
                 r"vvp died of signal 9; no '\$finish called at' line.*; 0 samples, expected 3$"),
                ("vvp", dict(crash_exit="1"), r"\): exit code 1$")]:
            with self.subTest(tool=tool, **switch):
                self.switch(crash_tool=tool, **switch)
                with self.assertRaisesRegex(ToolError, said):
                    self.samples(bench=f"{tool}_{'_'.join(switch.values())}")
                for k in SWITCHES:
                    os.environ.pop(k, None)

    def test_earlier_bench_does_not_count(self):
        # the folder of a completed run: a compiled bench left there is not taken for this run's
        self.samples()
        self.switch(crash_tool="iverilog", crash_signal="KILL", crash_when="before")
        with self.assertRaisesRegex(ToolError, r"iverilog died of signal 9; no compiled bench tb.vvp$"):
            self.samples()

    def test_iverilog_judge(self):
        self.samples()
        bench = self.dir / "bench"
        exe = bench / "tb.vvp"
        toolrun.check_iverilog(bench, "buf2.v", 0, "", exe)
        text = exe.read_text()
        table = text.index(":file_names ")
        cut_table = "'s ':file_names 5;' table is not 5 whole name lines ending the file (cut)"
        for name, edit, said in [("lost", lambda t: None, "no compiled bench lost.vvp"),
                                 ("empty", lambda t: "", "empty.vvp is not a vvp script"),
                                 ("half", half, "half.vvp lacks its closing ':file_names' table"),
                                 ("no_table", lambda t: t[:table], "no_table.vvp lacks its closing ':file_names' table"),
                                 ("names", lambda t: t[:-30], "names.vvp" + cut_table),
                                 ("line", lambda t: t[:-1], "line.vvp" + cut_table),
                                 ("more", lambda t: t + '    "x.v";\n', "more.vvp" + cut_table)]:
            with self.subTest(name):
                with self.assertRaisesRegex(ToolError, re.escape(said)):
                    toolrun.check_iverilog(bench, "buf2.v", 0, "", edited(exe, bench / f"{name}.vvp", edit))

    def test_vvp_judge(self):
        self.samples()
        bench = self.dir / "bench"
        log = (bench / "vvp.log").read_text()

        def judge(text: str) -> None:
            rows = [l.split() for l in text.splitlines() if re.match(r"^\d+ ", l)]
            toolrun.check_vvp(bench, "buf2.v", 0, text, rows, len(BUF2_SAMPLES), 3)
        judge(log)
        first = log.splitlines(True)[0]
        for said, edit in [("no '$finish called at' line", cut_before("$finish")),
                           ("): 2 samples, expected 3", lambda t: t.replace(first, "")),
                           ("0 samples, expected 3", cut_before(first)),
                           ("1 sample rows are not a time and 2 values, the first '499000 0'",
                            lambda t: t.replace(first, first[:first.rindex(" ")] + "\n")),
                           ("1 sample rows are not a time and 2 values, the first '499000 0 1 1'",
                            lambda t: t.replace(first, first.rstrip() + " 1\n")),
                           ("the first '499000 0 ?'", lambda t: t.replace(first, first[:-2] + "?\n")),
                           ("vvp.log says 'ERROR: tb.v:3: no such net'", lambda t: "ERROR: tb.v:3: no such net\n" + t)]:
            with self.subTest(said):
                with self.assertRaisesRegex(ToolError, re.escape(said)):
                    judge(edit(log))


class OpenroadRuns(StandInCase):
    """OpenROAD as signoff.placement runs it (placed_errors on the kit's sg13g2_inv_1) through the
    stand-in: killed after it wrote, killed before it started, an exit code; the judge
    (check_openroad) on the intact run's log and DEF, each cut or lost; and the block flow's
    run_openroad on a script of its own."""

    def setUp(self):
        super().setUp()
        self.gds = {"sg13g2_inv_1": kit_inv(self.dir / "inv.gds")}
        self.lef = [tech.kit_path("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")]

    def place(self) -> dict[str, list[str]]:
        return placement.placed_errors(self.lef, self.gds, self.dir / "placed")

    def test_crashes(self):
        placed_def = self.dir / "placed" / "placed.def"
        for switch, said, wrote in [
                (dict(crash_signal="SEGV"), r"OpenROAD did not complete \(run folder .*\): openroad died of signal 11$", True),
                (dict(crash_signal="KILL", crash_when="before"),
                 r"openroad died of signal 9; openroad.log lacks the script's last line .*; no placed.def written$", False),
                (dict(crash_exit="1"), r"\): exit code 1$", True)]:
            with self.subTest(**switch):
                self.switch(crash_tool="openroad", **switch)
                with self.assertRaisesRegex(ToolError, said):
                    self.place()
                self.assertEqual(placed_def.is_file(), wrote)
                for k in SWITCHES:
                    os.environ.pop(k, None)

    def test_judge(self):
        self.assertEqual(set(self.place()), {"sg13g2_inv_1"})       # a completed run (the kit cell's own pin faults)
        run_dir = self.dir / "placed"
        log = (run_dir / "openroad.log").read_text()
        placed_def = run_dir / "placed.def"
        toolrun.check_openroad(run_dir, 0, log, placement.DONE, [placed_def])
        for said, edit in [("openroad.log lacks the script's last line", cut_before("SILINK-STEP done")),
                           ("openroad.log lacks the script's last line", half),
                           ("openroad.log says '[ERROR ORD-0001] x.lef does not exist.'",
                            lambda t: "[ERROR ORD-0001] x.lef does not exist.\n" + t),
                           ("openroad.log says 'Error: place.tcl, 2 ORD-0001'", lambda t: t + "Error: place.tcl, 2 ORD-0001\n")]:
            with self.subTest(said):
                with self.assertRaisesRegex(ToolError, re.escape(said)):
                    toolrun.check_openroad(run_dir, 0, edit(log), placement.DONE, [placed_def])
        for name, edit in [("lost", lambda t: None), ("empty", lambda t: ""), ("half", half),
                           ("no_end", cut_before("END DESIGN"))]:
            with self.subTest(name):
                said = f"no {name}.def written" if name == "lost" else f"{name}.def does not end with 'END DESIGN' (cut)"
                with self.assertRaisesRegex(ToolError, re.escape(said)):
                    toolrun.check_openroad(run_dir, 0, log, placement.DONE,
                                           [edited(placed_def, self.dir / f"{name}.def", edit)])

    def test_block_flow_run(self):
        # blocks.openroad.run_openroad: its SILINK-STEP marks, its outputs, the step a failed run reached
        tcl = self.dir / "flow.tcl"
        out_def, out_v = self.dir / "b.def", self.dir / "b.v"
        tcl.write_text("proc step {name} { puts \"SILINK-STEP $name [clock milliseconds]\" }\nstep write\n"
                       f"set f [open {{{out_def}}} w]; puts $f \"END DESIGN\"; close $f\n"
                       f"set f [open {{{out_v}}} w]; puts $f \"endmodule\"; close $f\nstep done\n")
        log = self.dir / "openroad.log"
        self.assertIn("write", openroad.run_openroad(tcl, log, outputs=(out_def, out_v)))
        with self.assertRaisesRegex(ToolError, r"no c.rpt written \(last step reached: 'done'"):
            openroad.run_openroad(tcl, log, outputs=(out_def, out_v, self.dir / "c.rpt"))
        self.switch(crash_tool="openroad", crash_signal="SEGV")
        with self.assertRaisesRegex(ToolError, r"openroad died of signal 11 \(last step reached: 'done'"):
            openroad.run_openroad(tcl, log, outputs=(out_def, out_v))
        self.switch(crash_signal="KILL", crash_when="before")
        with self.assertRaisesRegex(ToolError, r"openroad died of signal 9; .*lacks the script's last line.*"
                                               r"\(last step reached: 'start'"):
            openroad.run_openroad(tcl, log)


if __name__ == "__main__":
    unittest.main()
