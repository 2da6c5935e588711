"""One full build of the library per test run, shared by the test modules (nothing is cached
between runs: it lives in a temporary folder)."""
from __future__ import annotations

import atexit
import shutil
import tempfile
from pathlib import Path

from silink.flow import build, output
from silink.kit import tech

ROOT = Path(__file__).resolve().parent.parent
_state: dict = {}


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
