"""What the independent bench reads: the output of a build (reports/ and lib/ under one folder), the
extracted netlists and layouts of the cells, a folder for its runs."""
from __future__ import annotations

import csv
import io
from dataclasses import dataclass
from pathlib import Path

from silink.errors import SilinkError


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

    def rows(self, rel: str) -> list[dict]:
        return list(csv.DictReader(io.StringIO(self.text(rel))))

    def netlist(self, cell: str) -> Path:
        try:
            return self.netlists[cell]
        except KeyError:
            raise SilinkError(f"the independent bench needs the extracted netlist of {cell}") from None
