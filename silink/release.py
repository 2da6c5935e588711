"""`make release`: a release is cut from a commit, and only while its reports/unmet.csv holds no row.

The release is the commit's own files (`git archive`): the views under lib/, the reports, the README
and the sources, as committed; never the working tree. While the commit's list of unmet figures
holds a row, the release is refused and every row is named.
"""
from __future__ import annotations

import subprocess
from pathlib import Path

from . import targets
from .pdk import SilinkError

UNMET = "reports/unmet.csv"


def _git(root: Path, *args: str) -> str:
    r = subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True)
    if r.returncode != 0:
        raise SilinkError(f"git {' '.join(args)} failed in {root}: {r.stderr.strip()}")
    return r.stdout


def committed_unmet(root: Path, rev: str = "HEAD") -> list[dict]:
    """The rows of reports/unmet.csv as committed at `rev`."""
    try:
        text = _git(root, "show", f"{rev}:{UNMET}")
    except SilinkError as e:
        raise SilinkError(f"{rev} has no {UNMET}: build (`make`) and commit it first ({e})") from None
    return targets.parse(text, f"{UNMET} at {rev}")


def refusal(rows: list[dict]) -> str | None:
    """Why a release is refused (naming every row), or None when the list is empty."""
    if not rows:
        return None
    return (f"release refused: {UNMET} holds {len(rows)} unmet figure{'s' if len(rows) > 1 else ''}:\n"
            + targets.table_text(rows))


def cut(root: Path, out_dir: Path, rev: str = "HEAD") -> Path:
    """Refuse (SilinkError naming the rows) or write <out_dir>/silinktestchip-<version>.tar.gz."""
    why = refusal(committed_unmet(root, rev))
    if why:
        raise SilinkError(why)
    version = _git(root, "describe", "--always", "--tags", rev).strip()
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"silinktestchip-{version}.tar.gz"
    _git(root, "archive", "--format=tar.gz", f"--prefix=silinktestchip-{version}/", "-o", str(path), rev)
    return path
