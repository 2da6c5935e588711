"""One full build of the library per test run, shared by the test modules (nothing is cached
between runs: it lives in a temporary folder)."""
from __future__ import annotations

import atexit
import importlib.util
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from silink.blocks import tdc
from silink.flow import build, output
from silink.kit import tech
from silink.signoff.kitdrc import DrcResult

TEST_BUG = "A DELIBERATE TEST BUG"     # the first words of every patch a test plants in the product's code

ROOT = Path(__file__).resolve().parent.parent
_state: dict = {}


def fake_block(**kw):
    """A stand-in for a tdc.BlockResult: every check passing, slack 1 ns, timed at the DCO's period
    (2 ns) under the spec's constraints, except what `kw` sets. Its verdicts are BlockResult's own."""
    class Block:
        route_violations, unplaced, connectivity_errors, lvs_pass, lvs_outcome = 0, [], [], True, "PASS"
        drc = DrcResult(0)
        clocks, dco_period_ns, slack_max, slack_min, constraint_problems = {tdc.CLOCK: 2.0}, 2.0, 1.0, 1.0, []
        period_problem = tdc.BlockResult.period_problem
        constraints_problem = tdc.BlockResult.constraints_problem
        slack_problem = tdc.BlockResult.slack_problem
    b = Block()
    for k, v in kw.items():
        setattr(b, k, v)
    return b


def workdir() -> Path:
    if "tmp" not in _state:
        _state["tmp"] = Path(tempfile.mkdtemp(prefix="silink-test-"))
        atexit.register(shutil.rmtree, _state["tmp"], True)
    return _state["tmp"]


def library() -> tuple[Path, build.Result]:
    """Build, verify and measure every cell into a fresh folder, as `make` does (its stage timing
    goes into reports/ci_time.md: tests/run.py)."""
    if "lib" not in _state:
        out = workdir() / "out"
        res = output.build_and_write([], out, out / "build", jobs=tech.cores())
        _state["lib"] = (out, res)
    return _state["lib"]


def built() -> build.Result | None:
    """The shared build's result, when a test has asked for it."""
    return _state["lib"][1] if "lib" in _state else None


def assert_listed(test, out: Path, figures: list[str]) -> None:
    """Each figure (a failed check's text) is a row of reports/unmet.csv, the regenerated one under
    `out` and the committed one alike: a failed check stays in the list (and does not fail CI)."""
    from silink.acceptance import unmet
    for where, base in (("regenerated", out), ("committed", ROOT)):
        rows = {r["figure"] for r in unmet.read(base / "reports" / "unmet.csv")}
        for figure in figures:
            test.assertIn(figure, rows, f"the {where} reports/unmet.csv lacks a failed check")


def assert_committed_equal(test, out: Path, names: list[str]) -> None:
    """Each committed file (path relative to the repository) equals its regenerated copy under `out`."""
    for rel in names:
        with test.subTest(rel):
            committed = ROOT / rel
            test.assertTrue(committed.exists(), f"{rel} is not committed")
            test.assertEqual((out / rel).read_text(), committed.read_text(),
                             f"{rel} differs from the regenerated one: run make and commit")


def apply_test_bug(patch: Path, where: Path) -> None:
    """`patch` (its first line must begin with TEST_BUG) applied by `git apply` to the files under
    `where` (paths from the repository root), as `patch -p1` would; one that does not apply fails."""
    first = patch.read_text().splitlines()[:1]
    if not first or not first[0].startswith(TEST_BUG):
        raise AssertionError(f"{patch.name}: its first line does not say it is a deliberate test bug")
    # outside any repository: git apply patches the copy's files
    r = subprocess.run(["git", "apply", "--verbose", str(patch.resolve())], cwd=where, capture_output=True,
                       text=True, env={**os.environ, "GIT_CEILING_DIRECTORIES": str(where.parent)})
    if r.returncode:
        raise AssertionError(f"{patch.name} does not apply to the copy in {where}: {r.stderr.strip()}")


def patched_module(module: str, patch: Path, where: Path):
    """A copy of the package's module `module` (e.g. "silink.crosscheck.tall_decks") with `patch`
    applied by `git apply`, imported under a name of its own: how a test plants a fault in the
    product's code, never in the product itself. `patch` (under tests/cases/) is a unified diff
    against the module's file, paths from the repository root; its first line must begin with
    TEST_BUG. A patch that does not apply, or changes nothing, fails the test."""
    rel = Path(*module.split(".")).with_suffix(".py")
    if where.exists():
        shutil.rmtree(where)
    (where / rel).parent.mkdir(parents=True)
    shutil.copyfile(ROOT / rel, where / rel)
    apply_test_bug(patch, where)
    if (where / rel).read_bytes() == (ROOT / rel).read_bytes():
        raise AssertionError(f"{patch.name} changed nothing in {rel}")
    name = f"{module}__{patch.stem}"
    spec = importlib.util.spec_from_file_location(name, where / rel)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod             # its dataclasses look their module up while they are made
    spec.loader.exec_module(mod)
    return mod
