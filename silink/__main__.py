"""Command line: `python -m silink build [CELL ...]`, `list`, `env`, `gates`, `unmet`, `release`,
`kit-drc-categories` (re-makes silink/signoff/data/kit_drc_categories.txt)."""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from silink.errors import SilinkError
from silink.kit import tech

ROOT = Path(__file__).resolve().parent.parent


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="silink", description="silinktestchip cell library builder")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="build and verify cells (all when none named)")
    b.add_argument("cells", nargs="*")
    b.add_argument("--out", type=Path, default=Path("."), help="folder receiving lib/ and reports/")
    b.add_argument("--build-dir", type=Path, default=None, help="run folder (default OUT/build)")
    b.add_argument("--jobs", type=int, default=None, help="cells at a time (default: the cores this may use)")
    sub.add_parser("list", help="list the cells")
    sub.add_parser("gates", help="print every pass/fail gate as a Markdown table")
    sub.add_parser("env", help="check the kit and the tools")
    sub.add_parser("unmet", help="print reports/unmet.csv as committed at HEAD: figures not met, parts not built, "
                   "failed checks")
    r = sub.add_parser("release", help="cut a release of HEAD: refused while its reports/unmet.csv holds a row or "
                       "differs from the one a full build of a clean export of HEAD regenerates")
    r.add_argument("--out", type=Path, default=Path("build") / "release", help="folder receiving the archive")
    r.add_argument("--jobs", type=int, default=None, help="cells at a time in the fresh build")
    k = sub.add_parser("kit-drc-categories", help="re-make the list of rule categories every kit DRC run must "
                       "report, from a reference run on a known layout")
    k.add_argument("--out", type=Path, default=None, help="file to write (default: the package's list)")
    k.add_argument("--run-dir", type=Path, default=Path("build") / "kit_drc_categories", help="run folder")
    args = ap.parse_args(argv)
    try:
        tech.pdk_root()               # the kit first: the cell modules read their rules from it
        from silink import libraries
        from silink.acceptance import gate_table, unmet
        from silink.flow import output, release
        from silink.signoff import kitdrc
        if args.cmd == "list":
            for name, c in libraries.CELLS.items():
                print(f"{name:14s} {c.library:12s} {c.summary}")
            return 0
        if args.cmd == "unmet":
            print(unmet.table_text(release.committed_unmet(ROOT)), end="")
            return 0
        if args.cmd == "release":
            print(f"silink: release written: {release.cut(ROOT, args.out.resolve(), jobs=args.jobs)}")
            return 0
        if args.cmd == "gates":
            print(gate_table.table_md(), end="")
            return 0
        if args.cmd == "env":
            for line in tech.check_environment():
                print(line)
            return 0
        if args.cmd == "kit-drc-categories":
            tech.check_environment()
            cats = kitdrc.reference_drc_categories(args.run_dir.resolve())
            out = args.out or kitdrc.DRC_CATEGORIES
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(kitdrc.drc_categories_text(cats))
            print(f"silink: {len(cats)} kit DRC rule categories written to {out}")
            return 0
        tech.check_environment()      # openroad and OpenROAD-flow-scripts too: every LEF is placed and merged
        t0 = time.monotonic()
        res = output.build_and_write(args.cells, args.out, args.build_dir or args.out / "build",
                                       args.jobs or tech.cores())
        failures = res.failures()
        print(f"silink: built in {time.monotonic() - t0:.0f} s")
        for note in res.notes:
            print(f"silink: note: {note}")
        if failures:
            print("silink: FAILED checks:\n  " + "\n  ".join(failures), file=sys.stderr)
            return 1
        print("silink: every check passed")
        return 0
    except SilinkError as e:
        print(f"silink: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
