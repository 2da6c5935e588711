"""A reported figure against the independent bench's measurement of it: one `Comparison` per
entry, judged by its gate (gates.CROSSCHECK), written as a row of reports/independent.csv.

Values are given in the gate's unit (ps, fJ, fF, nW, mV, uA, ohm, MHz, um2; a rate in GHz). The
independent value is the reference of a relative gate. A rate (gates.XC_RATE) is given as the
figure and the outcome of its criterion at the two trial rates; a stated kind (gates.XC_AGREES)
as the two texts.
"""
from __future__ import annotations

from dataclasses import dataclass

from silink.limits import gates
from silink.limits.gate import Bracket, Check, Gate, Verdict

COLUMNS = ["source", "subject", "corner", "entry", "reported", "independent", "unit", "gate", "pass"]
SUBJECT = "independent bench"        # the subject of the bench's checks in the build


@dataclass
class Comparison:
    source: str                 # the file that reports it: reports/cml.csv, lib/<liberty>.lib, ...
    subject: str                # the cell (or kit cell) it belongs to
    corner: str
    entry: str                  # column, quantity or Liberty entry with its arc / pin / point
    reported: object            # the file's value (float, or text for a stated kind)
    independent: object         # the independent bench's (float; text; for a rate (holds below, holds above))
    gate: Gate

    def args(self) -> tuple:
        if isinstance(self.gate, Bracket):
            return (None, None) if self.independent is None else tuple(self.independent)
        if isinstance(self.gate, Verdict):
            return (self.reported == self.independent,)
        return (self.reported, self.independent)

    @property
    def passed(self) -> bool:
        return self.gate.passes(*self.args())

    def independent_text(self) -> str:
        if isinstance(self.gate, Bracket) and self.independent is not None:
            lo, hi = self.gate.trial_rates(float(self.reported))
            below, above = self.independent
            return f"{'holds' if below else 'fails'} at {lo:.4g}, {'holds' if above else 'fails'} at {hi:.4g}"
        return _text(self.independent)

    def check(self) -> Check:
        return self.gate.check(f"{self.subject} {self.corner} {self.entry}",
                               f"{self.source}: {_text(self.reported)}, independent {self.independent_text()} "
                               f"{self.gate.unit} ({self.gate.limits()})", *self.args())

    def row(self) -> dict:
        return {"source": self.source, "subject": self.subject, "corner": self.corner, "entry": self.entry,
                "reported": _text(self.reported), "independent": self.independent_text(), "unit": self.gate.unit,
                "gate": self.gate.name, "pass": "yes" if self.passed else "no"}


def _text(v) -> str:
    if v is None:
        return "none"
    if isinstance(v, float):
        return f"{v:.6g}"
    return str(v)


def agree(gate: Gate, label: str, reported, independent) -> Check:
    """The check function of every crosscheck gate (what tests/test_gates.py calls): one entry."""
    return Comparison("-", label, "-", "-", reported, independent, gate).check()


def summary(comparisons: list[Comparison]) -> list[Check]:
    """The build's checks of subject SUBJECT: every comparison failed, by name; and one check per
    gate kind naming how many entries it judged (so a part can ask for "setup" or "leakage")."""
    out = [c.check() for c in comparisons if not c.passed]
    by_gate: dict[str, list[Comparison]] = {}
    for c in comparisons:
        by_gate.setdefault(c.gate.key, []).append(c)
    for key, cs in sorted(by_gate.items()):
        bad = [c for c in cs if not c.passed]
        out.append(Check(key.replace("independent: ", ""), not bad,
                         f"{len(cs) - len(bad)} of {len(cs)} entries agree"
                         + (f"; first disagreement: {bad[0].check().detail}" if bad else ""), (cs[0].gate.name,)))
    return out


GATES = gates.CROSSCHECK
