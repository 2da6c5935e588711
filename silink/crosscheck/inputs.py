"""What the independent bench reads: the output of a build (reports/ and lib/ under one folder), the
extracted netlists and layouts of the cells, a folder for its runs."""
from __future__ import annotations

import csv
import io
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from silink.errors import SilinkError
from silink.kit import tech


DC_COLUMNS = ("cell", "corner", "quantity", "value")     # what the bench reads of reports/*_dc.csv


@dataclass
class Inputs:
    root: Path                      # holds reports/*.csv and lib/*.lib as the build leaves them
    netlists: dict[str, Path]       # cell -> Magic-extracted netlist (.subckt named as the cell; a kit
    #                                 reference as ref_<kit cell>)
    layouts: dict[str, Path]        # cell -> GDS
    workdir: Path                   # runs go in folders of their own below it
    jobs: int = 2                   # decks run at once

    def text(self, rel: str) -> str:
        p = self.root / rel
        if not p.is_file():
            raise SilinkError(f"the independent bench needs {rel}, which is not in {self.root}")
        return p.read_text()

    def rows(self, rel: str, columns=()) -> list[dict]:
        """The rows of a table; a header that lacks one of `columns` is an error (an empty file has
        no rows)."""
        reader = csv.DictReader(io.StringIO(self.text(rel)))
        lack = sorted(set(columns) - set(reader.fieldnames or columns))
        if lack:
            raise SilinkError(f"{rel} has no column {', '.join(lack)}")
        return list(reader)

    def table(self, rel: str, key: str, corners, columns, built=()) -> dict:
        """(subject, corner) -> [row, ...] of a build table, read strictly: it must hold a row, the
        columns `key`, corner and `columns`, and a row at every corner of `corners` for every subject
        it names and every cell of `built` (rows at other corners are left out)."""
        rows = self.rows(rel, {*columns, key, "corner"})
        if not rows:
            raise SilinkError(f"{rel} in {self.root} holds no row")
        absent = sorted(set(built) - {r[key] for r in rows})
        if absent:
            raise SilinkError(f"{rel} has no row for {', '.join(absent)}, built (its layout is an input)")
        out: dict = {}
        for r in rows:
            if r["corner"] in corners:
                out.setdefault((r[key], r["corner"]), []).append(r)
        missing = [f"{n} {c}" for n in sorted({r[key] for r in rows}) for c in corners if (n, c) not in out]
        if missing:
            raise SilinkError(f"{rel} has no row for {', '.join(missing)}")
        return out

    def built(self, prefix: str) -> list[str]:
        """The cells whose layouts are inputs, of one library (their names' prefix)."""
        return sorted(n for n in self.layouts if n.startswith(prefix))

    def netlist(self, cell: str) -> Path:
        try:
            return self.netlists[cell]
        except KeyError:
            raise SilinkError(f"the independent bench needs the extracted netlist of {cell}") from None


def number(text: str | None, what: str) -> float | None:
    """A table's figure: None where the row leaves it empty (a figure not measured), else a number;
    any other text is a SilinkError naming it (`what`: file, subject, corner and column)."""
    if text is None or text.strip() == "":
        return None
    try:
        return float(text)
    except ValueError:
        raise SilinkError(f"{what}: '{text}' is not a number") from None


def layout_area_um2(gds: Path, cell: str) -> float:
    """Width x height of the cell's prBoundary in its GDS."""
    if not Path(gds).is_file():
        raise SilinkError(f"{cell}: layout {gds} is missing")
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise SilinkError(f"{cell}: {gds} holds no cell {cell}")
    li = ly.find_layer(*tech.layer("prBoundary.boundary"))
    box = c.dbbox_per_layer(li) if li is not None else kdb.DBox()
    if box.empty():
        raise SilinkError(f"{cell}: no prBoundary shape in {gds}")
    return box.width() * box.height()
