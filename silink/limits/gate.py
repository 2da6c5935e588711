"""The kinds of gate: a limit with a side, a unit and a subject, and the `Check` it makes.

- `Limit`: one value against a minimum, a maximum or both, each side inclusive or strict;
- `Between`: one value inside limits that are themselves measured (the kit's spread of a resistor);
- `Relative`: a value against a reference within a tolerance, with an absolute floor where the
  reference may be near zero (re-simulation, schematic vs layout, the independent bench);
- `Ordering`: a sequence strictly decreasing or increasing (a DCO's tuning, branch currents);
- `Confirmation`: a figure confirmed by fresh trials on both sides of it (setup/hold);
- `Bracket`: a highest rate confirmed by a criterion holding a tolerance below it and failing a
  tolerance above it (the independent bench's toggle and data rates);
- `Equal`: a drawn value equal to the one a sweep chose;
- `Verdict`: a tool's own yes/no (the kit LVS), or a run that raised an error.

Each gate gives its own boundary cases (`cases()`): for each finite side a value just past the
limit that must fail and one just inside that must pass (`PAST` of the limit; for a zero or a
discrete limit one unit of `resolution`, the limit itself then also tried), relative tolerances
1 % of the tolerance past and inside on both sides (10.1 % and 9.9 % for 10 %), orderings an
equal and a swapped neighbour pair (fail) and a sequence `PAST` apart (pass).
`tests/test_gates.py` runs every case through the check function the benches call.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import ClassVar

PAST = 1e-3         # a limit's boundary cases: this fraction of the limit past it (fails) and inside it (passes)
REL_PAST = 1e-2     # a tolerance's boundary cases: the tolerance times 1 + this (fails) and 1 - this (passes)


@dataclass
class Check:
    """One check's outcome, with the gates that decided it (names in `registry()`)."""
    name: str
    passed: bool
    detail: str
    gates: tuple[str, ...] = ()


@dataclass(frozen=True)
class Case:
    args: tuple         # what the gate (and its check function) is given
    passes: bool        # what it must decide
    what: str           # e.g. "0.1 % below the minimum"


def _num(x: float) -> str:
    return f"{x:.6g}"


@dataclass(frozen=True, kw_only=True)
class Gate:
    key: str                # the gate, e.g. "swing"
    judges: str             # what it judges
    unit: str
    where: str              # the check functions that ask it
    subject: str = ""       # the cell (and quantity) of a per-cell gate
    boundary: str = ""      # its boundary test on real geometry, where the gate is geometric
    kind: ClassVar[str] = ""

    @property
    def name(self) -> str:
        return f"{self.key}[{self.subject}]" if self.subject else self.key

    def passes(self, *args) -> bool:
        raise NotImplementedError

    def cases(self) -> list[Case]:
        raise NotImplementedError

    def limits(self) -> str:
        raise NotImplementedError

    def sides(self) -> str:
        raise NotImplementedError

    def check(self, name: str, detail: str, *args) -> Check:
        """A Check named `name` decided by this gate on `args`."""
        return Check(name, self.passes(*args), detail, (self.name,))


def check_all(name: str, detail: str, *asked: tuple[Gate, tuple], also: tuple[Gate, ...] = ()) -> Check:
    """A Check that passes when every (gate, args) passes; `also`: gates that decided each sample
    behind the arguments (e.g. the level of every compared sample behind a mismatch count)."""
    return Check(name, all(g.passes(*a) for g, a in asked), detail,
                 tuple(dict.fromkeys([g.name for g, _ in asked] + [g.name for g in also])))


@dataclass(frozen=True, kw_only=True)
class Limit(Gate):
    """A value against a minimum and/or a maximum. `resolution`: the step of the boundary cases
    (required for a zero limit; 1 for counts), the limit itself is then a case too. `floor`: the
    smallest value the quantity can take (a count 0), below which no case is made."""
    low: float | None = None
    high: float | None = None
    low_strict: bool = False
    high_strict: bool = False
    resolution: float | None = None
    floor: float | None = None
    kind: ClassVar[str] = "limit"

    def __post_init__(self):
        if self.low is None and self.high is None:
            raise ValueError(f"{self.name}: a limit needs a minimum or a maximum")
        if 0 in (self.low, self.high) and not self.resolution:
            raise ValueError(f"{self.name}: a zero limit needs a resolution")
        if self.low is not None and self.high is not None and not self.low < self.high:
            raise ValueError(f"{self.name}: minimum {self.low} not below maximum {self.high}")

    def passes(self, value, scale: float = 1.0) -> bool:
        """Inside the limits (times `scale`: a limit stated as a fraction of, e.g., VDD)."""
        if value is None or math.isnan(float(value)):
            return False
        v = float(value)
        if self.low is not None:
            lo = self.low * scale
            if not (v > lo if self.low_strict else v >= lo):
                return False
        if self.high is not None:
            hi = self.high * scale
            if not (v < hi if self.high_strict else v <= hi):
                return False
        return True

    def span(self, smallest, largest) -> bool:
        """Every value from `smallest` to `largest` inside: the smallest above the minimum and
        the largest below the maximum."""
        return self.passes(smallest) and self.passes(largest)

    def _step(self, limit: float) -> float:
        return self.resolution if self.resolution else PAST * abs(limit)

    def cases(self) -> list[Case]:
        out = []
        for side, lim, strict, sign in (("minimum", self.low, self.low_strict, -1),
                                        ("maximum", self.high, self.high_strict, +1)):
            if lim is None:
                continue
            s = self._step(lim)
            by = f"{_num(s)} {self.unit}" if self.resolution else f"{PAST:.1%}"
            out += [Case((lim + sign * s,), False, f"{by} past the {side} {_num(lim)}"),
                    Case((lim - sign * s,), True, f"{by} inside the {side} {_num(lim)}")]
            if self.resolution:
                out.append(Case((lim,), not strict, f"at the {side} {_num(lim)} ({'strict' if strict else 'inclusive'})"))
        return [c for c in out if self.floor is None or c.args[0] >= self.floor]

    def limits(self) -> str:
        parts = []
        if self.low is not None:
            parts.append(f"{'>' if self.low_strict else '>='} {_num(self.low)}")
        if self.high is not None:
            parts.append(f"{'<' if self.high_strict else '<='} {_num(self.high)}")
        return ", ".join(parts)

    def sides(self) -> str:
        if self.low is not None and self.high is not None:
            return "both"
        return "min" if self.low is not None else "max"


def none_allowed(key: str, judges: str, where: str, boundary: str = "") -> Limit:
    """A count that must be zero."""
    return Limit(key=key, judges=judges, unit="count", where=where, high=0, resolution=1, floor=0,
                 boundary=boundary)


@dataclass(frozen=True, kw_only=True)
class Between(Gate):
    """A value inside limits measured in the same run (inclusive); `example`: limits for the cases."""
    example: tuple[float, float]
    kind: ClassVar[str] = "between"

    def passes(self, value, low, high) -> bool:
        return None not in (value, low, high) and low <= value <= high

    def cases(self) -> list[Case]:
        lo, hi = self.example
        return [Case((lo * (1 - PAST), lo, hi), False, f"{PAST:.1%} below the measured minimum"),
                Case((lo * (1 + PAST), lo, hi), True, f"{PAST:.1%} above the measured minimum"),
                Case((hi * (1 + PAST), lo, hi), False, f"{PAST:.1%} above the measured maximum"),
                Case((hi * (1 - PAST), lo, hi), True, f"{PAST:.1%} below the measured maximum")]

    def limits(self) -> str:
        return "measured minimum .. maximum"

    def sides(self) -> str:
        return "both"


@dataclass(frozen=True, kw_only=True)
class Relative(Gate):
    """|value - reference| <= tol x |reference| (`scale` "reference"), or |a - b| <= tol x the
    larger of the two (`scale` "larger": two values that should be equal), or <= `floor` (in the
    gate's unit) where that is larger: a figure near zero (a setup time, a leakage of pW) is
    compared to a stated absolute resolution. Inclusive."""
    tol: float
    scale: str = "reference"
    example: float = 100.0
    floor: float = 0.0
    kind: ClassVar[str] = "relative"

    def passes(self, value, reference) -> bool:
        if value is None or reference is None:
            return False
        if self.scale == "larger":
            return abs(value - reference) <= max(self.tol * max(abs(value), abs(reference)), self.floor)
        return abs(value - reference) <= max(self.tol * abs(reference), self.floor)

    def cases(self) -> list[Case]:
        r, out = self.example, []
        for f, ok, word in ((1 + REL_PAST, False, "past"), (1 - REL_PAST, True, "inside")):
            d = self.tol * f
            pct = f"{d:.2%}"
            if self.scale == "larger":
                out += [Case((r, r * (1 - d)), ok, f"second {pct} below the first ({word} {self.tol:.0%})"),
                        Case((r * (1 - d), r), ok, f"first {pct} below the second ({word} {self.tol:.0%})")]
            else:
                out += [Case((r * (1 + d), r), ok, f"{pct} high ({word} {self.tol:.0%})"),
                        Case((r * (1 - d), r), ok, f"{pct} low ({word} {self.tol:.0%})")]
            if self.floor:         # at a zero reference only the floor holds
                a = self.floor * f
                out += [Case((a, 0.0), ok, f"{_num(a)} {self.unit} above a zero reference ({word} the floor)"),
                        Case((-a, 0.0), ok, f"{_num(a)} {self.unit} below a zero reference ({word} the floor)")]
        return out

    def limits(self) -> str:
        return (f"within {self.tol * 100:g} % of " + ("the larger" if self.scale == "larger" else "the reference")
                + (f" or {_num(self.floor)} {self.unit}" if self.floor else ""))

    def sides(self) -> str:
        return "both"


@dataclass(frozen=True, kw_only=True)
class Ordering(Gate):
    """A sequence of `points` values, strictly decreasing or increasing."""
    direction: str              # "decreasing" | "increasing"
    points: int = 2
    kind: ClassVar[str] = "ordering"

    def __post_init__(self):
        if self.direction not in ("decreasing", "increasing") or self.points < 2:
            raise ValueError(f"{self.name}: direction {self.direction}, {self.points} points")

    def passes(self, values) -> bool:
        v = list(values)
        if len(v) != self.points or any(x is None for x in v):
            return False
        pairs = list(zip(v, v[1:]))
        return all(a > b for a, b in pairs) if self.direction == "decreasing" else all(a < b for a, b in pairs)

    def cases(self) -> list[Case]:
        base = [100.0 * (1 + PAST) ** k for k in range(self.points)]
        if self.direction == "decreasing":
            base.reverse()
        out = [Case((tuple(base),), True, f"neighbours {PAST:.1%} apart, {self.direction}")]
        for i in range(self.points - 1):
            eq = list(base)
            eq[i + 1] = eq[i]
            sw = list(base)
            sw[i], sw[i + 1] = sw[i + 1], sw[i]
            out += [Case((tuple(eq),), False, f"points {i + 1} and {i + 2} equal"),
                    Case((tuple(sw),), False, f"points {i + 1} and {i + 2} swapped")]
        return out

    def limits(self) -> str:
        return f"strictly {self.direction} over {self.points} points"

    def sides(self) -> str:
        return "each neighbour pair"


@dataclass(frozen=True, kw_only=True)
class Confirmation(Gate):
    """A figure (a setup or hold time) confirmed by fresh trials `margin` inside it (must fail) and
    `margin` outside it (must pass); the inside trial may be left out where it would leave the
    search interval. Given (figure, [(trial time, passed)])."""
    margin: float
    kind: ClassVar[str] = "confirmation"

    def trial_times(self, value: float) -> tuple[float, float]:
        return value - self.margin, value + self.margin

    def passes(self, value, trials) -> bool:
        trials = list(trials)
        if value is None or math.isnan(float(value)) or any(x is None or math.isnan(float(x)) for x, _ in trials):
            return False
        return any(x > value for x, _ in trials) and all(bool(ok) == (x > value) for x, ok in trials)

    def cases(self) -> list[Case]:
        v = 0.1
        inside, outside = self.trial_times(v)
        return [Case((v, ((inside, False), (outside, True))), True, "inside fails, outside passes"),
                Case((v, ((outside, True),)), True, "outside passes (inside beyond the search interval)"),
                Case((v, ((inside, True), (outside, True))), False, "inside passes: the figure is not the boundary"),
                Case((v, ((inside, False), (outside, False))), False, "outside fails: the figure is optimistic"),
                Case((v, ((inside, False),)), False, "no trial outside")]

    def limits(self) -> str:
        return f"{_num(self.margin)} inside fails, {_num(self.margin)} outside passes"

    def sides(self) -> str:
        return "both"


@dataclass(frozen=True, kw_only=True)
class Bracket(Gate):
    """A highest rate (a toggle or data rate) confirmed by two fresh runs of its criterion: it holds
    at the figure / (1 + tol) and fails at the figure x (1 + tol). Given (holds below, holds above);
    `trial_rates(figure)` gives the two rates."""
    tol: float
    kind: ClassVar[str] = "bracket"

    def trial_rates(self, figure: float) -> tuple[float, float]:
        return figure / (1 + self.tol), figure * (1 + self.tol)

    def passes(self, holds_below, holds_above) -> bool:
        return holds_below is True and holds_above is False

    def cases(self) -> list[Case]:
        return [Case((True, False), True, f"holds {self.tol:.0%} below, fails {self.tol:.0%} above"),
                Case((False, False), False, "fails below too: the figure is optimistic"),
                Case((True, True), False, "holds above too: the figure is pessimistic"),
                Case((False, True), False, "fails below, holds above: not a boundary")]

    def limits(self) -> str:
        return f"holds at 1/(1 + {self.tol:g}), fails at (1 + {self.tol:g}) x the figure"

    def sides(self) -> str:
        return "both"


@dataclass(frozen=True, kw_only=True)
class Equal(Gate):
    """A value equal to a reference (a drawn parameter to a sweep's choice). Given (value, reference)."""
    resolution: float
    example: float
    kind: ClassVar[str] = "equal"

    def passes(self, value, reference) -> bool:
        return value is not None and reference is not None and value == reference

    def cases(self) -> list[Case]:
        x, s = self.example, self.resolution
        return [Case((x, x), True, "equal"), Case((x + s, x), False, f"{_num(s)} {self.unit} above"),
                Case((x - s, x), False, f"{_num(s)} {self.unit} below"), Case((None, x), False, "no value")]

    def limits(self) -> str:
        return "equal"

    def sides(self) -> str:
        return "both"


@dataclass(frozen=True, kw_only=True)
class Verdict(Gate):
    """A yes/no that a tool decides (the kit LVS log), or a run that raised an error (False)."""
    kind: ClassVar[str] = "verdict"

    def passes(self, flag) -> bool:
        return flag is True

    def cases(self) -> list[Case]:
        return [Case((True,), True, "yes"), Case((False,), False, "no")]

    def limits(self) -> str:
        return "yes"

    def sides(self) -> str:
        return "-"
