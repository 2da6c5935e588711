"""The test command (`make test`, which .ci/run calls): every test under tests/, then a timing
summary per stage (run-dependent, never committed: printed and kept in build/ci_time.md), then the
list of what is not met (reports/unmet.csv as this run regenerated it), last, every run.

A run fails when any test failed or erred, when any test was skipped or expected to fail (nothing
may be skipped), or when no test ran."""
from __future__ import annotations

import resource
import sys
import time
import unittest

from silink.acceptance import product, targets, unmet
from silink.kit import tech

from . import support


class TimedResult(unittest.TextTestResult):
    """Charges the wall time since the previous test ended (fixtures included) to each test's class."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.per_class: dict[str, float] = {}
        self._last = time.monotonic()

    def stopTest(self, test):
        super().stopTest(test)
        now = time.monotonic()
        key = f"{type(test).__module__}.{type(test).__qualname__}"
        self.per_class[key] = self.per_class.get(key, 0.0) + now - self._last
        self._last = now


def cpu_seconds() -> float:
    """User and system time of this process and of every child it waited for."""
    me, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return me.ru_utime + me.ru_stime + kids.ru_utime + kids.ru_stime


def timing_md(result: TimedResult, wall: float) -> str:
    lines = ["# CI timing", "", f"`make test` on {tech.cores()} cores: {wall:.0f} s wall, "
             f"{cpu_seconds() / 60:.0f} CPU-minutes (user and system, children included).", ""]
    res = support.built()
    if res is not None:
        lines += ["## The shared full build (tests/support.py)", "", res.timing_md().rstrip(), ""]
    lines += ["## Test classes (wall, fixtures included)", "", "| class | s |", "|---|---|"]
    lines += [f"| {k} | {v:.0f} |" for k, v in sorted(result.per_class.items(), key=lambda kv: -kv[1])]
    return "\n".join(lines) + "\n"


def unmet_section() -> str:
    """The regenerated list when this run built the library, else the committed one."""
    got = support.built()
    path = (support.library()[0] if got is not None else support.ROOT) / "reports" / "unmet.csv"
    rows = unmet.read(path)
    parts = sum(r["measured"].startswith(targets.NOT_BUILT) for r in rows)
    checks = sum(product.check_subject(r) is not None for r in rows)
    return (f"## What is not met (reports/unmet.csv: {len(rows)} rows, {parts} of them parts not built, {checks} "
            f"failed checks; `make release` refuses while any remains)\n\n" + unmet.table_text(rows))


def verdict(result: unittest.TestResult) -> tuple[bool, str]:
    # a test with failing subtests has one entry per subtest: count each test once
    bad = {getattr(t, "test_case", t).id() for t, _ in result.failures + result.errors}
    bad |= {t.id() for t in result.unexpectedSuccesses}
    skipped = [f"{t.id()}: {why}" for t, why in result.skipped]
    expected = [t.id() for t, _ in result.expectedFailures]
    line = (f"{result.testsRun - len(bad) - len(skipped)} passed, {len(bad)} failed, {len(skipped)} skipped, "
            f"{len(expected)} expected failures")
    if skipped or expected:
        line += "\nnothing may be skipped or expected to fail:\n  " + "\n  ".join(skipped + expected)
    ok = result.wasSuccessful() and result.testsRun > 0 and not skipped and not expected
    return ok, line


def main() -> int:
    t0 = time.monotonic()
    suite = unittest.defaultTestLoader.discover("tests", top_level_dir=".")
    result = unittest.TextTestRunner(verbosity=2, resultclass=TimedResult).run(suite)
    text = timing_md(result, time.monotonic() - t0)
    out = support.ROOT / "build"
    out.mkdir(exist_ok=True)
    (out / "ci_time.md").write_text(text)
    print("\n" + text)
    ok, line = verdict(result)
    print(line + "\n")
    print(unmet_section())
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
