"""Every pass/fail decision of the project, made in one place: the gates.

A gate is a limit with a side, a unit and a subject. Each check site (a bench, the build, the block
report) asks its gate and records which gate decided (`Check.gates`), so that a test over a full
build can show that every check was made by a registered gate. Kinds:

- `Limit`: one value against a minimum, a maximum or both, each side inclusive or strict;
- `Between`: one value inside limits that are themselves measured (the kit's spread of a resistor);
- `Relative`: a value against a reference within a tolerance (re-simulation, schematic vs layout);
- `Ordering`: a sequence strictly decreasing or increasing (a DCO's tuning, branch currents);
- `Confirmation`: a figure confirmed by fresh trials on both sides of it (setup/hold);
- `Equal`: a drawn value equal to the one a sweep chose;
- `Verdict`: a tool's own yes/no (the kit LVS), or a run that raised an error.

Per-cell limits come from the cell (its stated swing, reference current, resistances, duty cycle,
branch-current tolerance, ...): `swing(cell)` and the like make the cell's gate; `cell_gates(cell)`
says which of them a cell has; `registry()` holds the static gates and every per-cell gate of every
registered cell. Each gate gives its own boundary cases (`cases()`): for each finite side a value
just past the limit that must fail and one just inside that must pass (`PAST` of the limit; for a
zero or a discrete limit one unit of `resolution`, the limit itself then also tried), relative
tolerances 1 % of the tolerance past and inside on both sides (10.1 % and 9.9 % for 10 %),
orderings an equal and a swapped neighbour pair (fail) and a sequence `PAST` apart (pass).
`tests/test_gates.py` runs every case through the check function the benches call.

`python -m silink gates` prints the table (`table_md`).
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
    larger of the two (`scale` "larger": two values that should be equal). Inclusive."""
    tol: float
    scale: str = "reference"
    example: float = 100.0
    kind: ClassVar[str] = "relative"

    def passes(self, value, reference) -> bool:
        if value is None or reference is None:
            return False
        if self.scale == "larger":
            return abs(value - reference) <= self.tol * max(abs(value), abs(reference))
        return abs(value - reference) <= self.tol * abs(reference)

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
        return out

    def limits(self) -> str:
        return f"within {self.tol:.0%} of " + ("the larger" if self.scale == "larger" else "the reference")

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


# =========================================================================== static gates
# ---- physical, every cell and array
DRC = none_allowed("kit DRC", "violations of the kit DRC (run_drc.py --no_density, both decks)",
                   "build.physical_checks, build.drc_check (both abutment arrays), output.block_checks",
                   boundary="a Metal1 spacing cut to 0.175 um fails (M1.b), 0.180 um passes, in one batched "
                            "run beside the intact cell (tests/test_library.py)")
LVS = Verdict(key="kit LVS", judges="the kit LVS (run_lvs.py) says the layout matches its schematic",
              unit="-", where="build.physical_checks (cells, device-less cells' wrapper), output.block_checks, the lvs "
                    "column of reports/cml.csv and tall.csv")
RING = none_allowed("guard-ring breaks", "breaks of a tall cell's ptap/ntap rings (ringqa.ring_breaks)",
                    "build.physical_checks, the ringqa column of reports/tall.csv",
                    boundary="a ring gap of one grid step (0.005 um) is reported (tests/test_ringqa.py)")
LEF_PINS = none_allowed("LEF pins", "LEF pin rectangles that are not a labelled pin shape of the layout "
                        "(views.lef_pin_errors)", "views.lef_pin_check (output.build_and_write)",
                        boundary="a LEF pin moved by one grid step (0.005 um) fails (tests/test_library.py)")
INDEPENDENT = Limit(key="independence", judges="XOR area of Activ/GatPoly/Metal1 against the closest kit cell, "
                    "as a fraction of the union (0: a copy)", unit="fraction", low=1e-6, low_strict=True,
                    where="independence.check (output.build_and_write)")
# ---- logic function
CML_LEVEL = Limit(key="CML logic level", judges="a compared sample's differential output (CMOS: 2 (v - VDD/2)) "
                  "in the direction of the model's bit", unit="mV", low=0, low_strict=True, resolution=0.1,
                  where="logic.Run.errors (logic.measure, reference.measure, cml_bbpd sign)")
TALL_LEVEL = Limit(key="tall logic level", judges="a compared sample's distance from the model's rail "
                   "(tall cells, ties)", unit="x VDD", high=0.10,
                   where="cmos_bench.level_ok (function_check, constant_check, the divider's power-up state)")
MISMATCHES = none_allowed("function mismatches", "samples where the circuit disagrees with its Verilog model",
                          "logic.function_check, reference.measure, cml_bbpd sign_check, "
                          "cmos_bench.function_verdict, cmos_bench.constant_verdict")
SAMPLES = Limit(key="function samples", judges="samples compared with the Verilog model", unit="count", low=1,
                resolution=1, floor=0, where="logic.function_check, cmos_bench.function_verdict")
POLARITY = Limit(key="buffer polarity", judges="cml_buf's differential output in the direction of its input "
                 "(the smaller of the two DC states)", unit="mV", low=0, low_strict=True, resolution=0.1,
                 where="bench.polarity_check (bench.cml_buffer)")
BBPD_WANTED = Limit(key="bbpd wanted pulses", judges="samples at which the expected phase-detector output "
                    "(LATE for early data, EARLY for late data) is high", unit="count", low=1, resolution=1,
                    floor=0, where="cml_bbpd.sign_check")
BBPD_OTHER = none_allowed("bbpd other pulses", "samples at which the other phase-detector output is high",
                          "cml_bbpd.sign_check")
# ---- re-simulation
RESIM_TOL = 0.10
CML_RESIM = Relative(key="CML delay re-simulated", judges="a CML cell's delay_ps (reports/cml.csv, the reference) "
                     "against a fresh simulation off its measuring point", unit="ps", tol=RESIM_TOL,
                     where="bench.resim_verdict (bench.resim_check, tests/test_library.py)")
LIBERTY_RESIM = Relative(key="Liberty arc re-simulated", judges="a written Liberty table value against a fresh "
                         "simulation (the reference) at 0.05 ns / 0.02 pF", unit="ns", tol=RESIM_TOL,
                         where="liberty.arc_within (liberty.check_arc, cmos_bench.resim_verdict)")
SETUP_HOLD = Confirmation(key="setup/hold confirmed", judges="a Liberty setup or hold figure against fresh decks "
                          "(liberty.confirm_constraint)", unit="ns", margin=0.05,
                          where="liberty.confirmation_check (tests/test_tall.py)")
# ---- cell measurements with a project-wide limit
TERM_SCHEMATIC = Relative(key="termination to schematic", judges="a termination's extracted resistance against "
                          "its schematic's at the same corner", unit="ohm", tol=0.01,
                          where="bench.termination_check")
TERM_SPREAD = Between(key="termination kit spread", judges="a termination's extracted resistance at tt inside the "
                      "kit's spread (its schematic at res_bcs .. res_wcs)", unit="ohm", example=(97.0, 103.0),
                      where="bench.termination_check")
OSCILLATES = Limit(key="oscillates", judges="a DCO's frequency at each setting (cml_dco4: each control current; "
                   "tall_dco_cs: each code and VBN)", unit="MHz", low=0, low_strict=True, resolution=0.001, floor=0,
                   where="cml_dco4.oscillation_check, tall_dco_cs.tuning_checks and its dc rows, output.tall_block (the "
                         "block's clock)")
HYSTERESIS = Limit(key="select-path hysteresis", judges="largest up/down difference of a selector's DC transfer "
                   "(R_F sweep)", unit="mV", high=5.0, high_strict=True,
                   where="cml_mux2fb.best_rf, cml_mux2fb dc rows")
RF_OPTIMUM = Equal(key="R_F at the sweep optimum", judges="cml_mux2fb's drawn R_F length against the sweep's "
                   "highest-gain length free of hysteresis", unit="um", resolution=0.1, example=0.5,
                   where="cml_mux2fb.rf_check")
LSB = Limit(key="TDC LSB", judges="a TDC stage's LSB (delay-line stage delay; vernier slow minus fast)", unit="ps",
            low=0, low_strict=True, resolution=0.01, where="tall_bench.lsb_check")
DEVICELESS = none_allowed("device-less: devices", "devices in the extraction of a tap or fill cell",
                          "cmos_bench.deviceless_verdict")
SUPPLIES_APART = none_allowed("device-less: supplies", "of VDD and VSS, ports missing from a device-less "
                              "cell's extraction (a short merges them)", "cmos_bench.deviceless_verdict")
RAN = Verdict(key="ran", judges="a bench or flow ran to its end (an error in it fails the check)", unit="-",
              where="cmos_bench.measure, output.tall_block")
# ---- the TDC block
ROUTE = none_allowed("route violations", "the detailed router's violations (OpenROAD)", "output.block_checks")
UNPLACED = none_allowed("unplaced instances", "block instances not placed", "output.block_checks")
CONNECTIVITY = none_allowed("block connectivity", "metal-only net errors of the merged block GDS",
                            "output.block_checks")

# a target, not a check: a miss is a row of reports/unmet.csv (make release refuses), not a failed build
SLACK = Limit(key="block slack", judges="the TDC block's worst setup and hold slack at its stated clock (a target: "
              "a miss is a row of reports/unmet.csv)", unit="ns", low=0, resolution=0.001,
              where="targets.Target.met (the block's slack targets)")

STATIC = (DRC, LVS, RING, LEF_PINS, INDEPENDENT, CML_LEVEL, TALL_LEVEL, MISMATCHES, SAMPLES, POLARITY,
          BBPD_WANTED, BBPD_OTHER, CML_RESIM, LIBERTY_RESIM, SETUP_HOLD, TERM_SCHEMATIC, TERM_SPREAD, OSCILLATES,
          HYSTERESIS, RF_OPTIMUM, LSB, DEVICELESS, SUPPLIES_APART, RAN, ROUTE, UNPLACED, CONNECTIVITY, SLACK)


# =========================================================================== per-cell gates
def swing(cell) -> Limit:
    """The cell's stated single-ended swing: at least stated_swing_mv, at most swing_max_mv."""
    return Limit(key="swing", subject=cell.name, judges="single-ended output swing (settled minimum, peak maximum)",
                 unit="mV", low=cell.stated_swing_mv, high=cell.swing_max_mv,
                 where="bench.swing_check (cml_buf: DC states, and its diff_swing_pp_mv row; logic cells: "
                       "logic.measure; cml_dco4: each control current)")


def iref(cell) -> Limit:
    lo, hi = (1 - cell.iref_tol) * cell.stated_iref_ua, (1 + cell.iref_tol) * cell.stated_iref_ua
    return Limit(key="I_ref", subject=cell.name, judges=f"reference current, stated {cell.stated_iref_ua:g} uA "
                 f"+/-{cell.iref_tol:.0%}", unit="uA", low=lo, high=hi, where="bench.iref_check (bench.cml_bias)")


def ohms(cell, quantity: str) -> Limit:
    s, tol = cell.stated_ohm[quantity], cell.ohm_tol
    return Limit(key="termination stated", subject=f"{cell.name}.{quantity}", judges=f"extracted resistance at tt, "
                 f"stated {s:g} ohm +/-{tol:.0%}", unit="ohm", low=s * (1 - tol), high=s * (1 + tol),
                 where="bench.termination_check")


def duty(cell) -> Limit:
    return Limit(key="duty cycle", subject=cell.name, judges=f"high time / period of OUT for a 50 % clock at "
                 f"{cell.duty_ghz:g} GHz", unit="fraction", low=0.5 - cell.duty_tol, high=0.5 + cell.duty_tol,
                 where="cml_c2c.duty_check")


def dffm_currents(cell) -> tuple[Ordering, Relative, Ordering]:
    """I1 > I3, I3 = I4 within current_tol (of the larger), min(I3, I4) > I2."""
    w = "cml_dffm.current_check"
    return (Ordering(key="I1 > I3", subject=cell.name, judges="master-read current I1 above master-latch I3",
                     unit="uA", direction="decreasing", where=w),
            Relative(key="I3 = I4", subject=cell.name, judges="master-latch I3 and slave-read I4 equal", unit="uA",
                     tol=cell.current_tol, scale="larger", where=w),
            Ordering(key="I3, I4 > I2", subject=cell.name, judges="the smaller of I3, I4 above slave-latch I2",
                     unit="uA", direction="decreasing", where=w))


def slave_ratio(cell) -> Limit:
    return Limit(key="slave/master swing", subject=cell.name, judges="slave hold swing over the master's swing",
                 unit="ratio", high=cell.slave_ratio_max, where="cml_dffm.ratio_check")


def control_tuning(cell) -> Ordering:
    return Ordering(key="tuning", subject=cell.name, judges="frequency at control currents "
                    + ", ".join(f"{i:g}" for i in cell.control_ua) + " uA", unit="GHz", direction="decreasing",
                    points=len(cell.control_ua), where="cml_dco4.tuning_check")


def code_tuning(cell) -> Ordering:
    return Ordering(key="frequency falls with the code", subject=cell.name, judges=f"frequency at codes 0.."
                    f"{cell.codes - 1}, VBN {cell.vbn_nom:g} V", unit="MHz", direction="decreasing",
                    points=cell.codes, where="tall_dco_cs.tuning_checks")


def vbn_tuning(cell) -> Ordering:
    return Ordering(key="frequency rises with VBN", subject=cell.name, judges="frequency at code 0, VBN "
                    + ", ".join(f"{v:g}" for v in cell.vbn_sweep) + " V", unit="MHz", direction="increasing",
                    points=len(cell.vbn_sweep), where="tall_dco_cs.tuning_checks")


def cell_gates(cell) -> list[Gate]:
    """The per-cell gates a cell has: one for every limit it states."""
    out: list[Gate] = []
    if hasattr(cell, "swing_max_mv"):
        out.append(swing(cell))
    if hasattr(cell, "stated_iref_ua"):
        out.append(iref(cell))
    out += [ohms(cell, q) for q in getattr(cell, "stated_ohm", {})]
    if hasattr(cell, "duty_tol"):
        out.append(duty(cell))
    if hasattr(cell, "current_tol"):
        out += dffm_currents(cell)
    if hasattr(cell, "slave_ratio_max"):
        out.append(slave_ratio(cell))
    if hasattr(cell, "control_ua"):
        out.append(control_tuning(cell))
    if hasattr(cell, "vbn_sweep"):
        out += [code_tuning(cell), vbn_tuning(cell)]
    return out


def registry() -> dict[str, Gate]:
    """Every gate: the static ones and each registered cell's own (silink.cells), by name."""
    from . import cells
    out: dict[str, Gate] = {}
    for g in list(STATIC) + [g for c in cells.CELLS.values() for g in cell_gates(c())]:
        if g.name in out and out[g.name] != g:
            raise ValueError(f"two gates are named {g.name}")
        out[g.name] = g
    return out


def table_md(gates: dict[str, Gate] | None = None) -> str:
    gates = registry() if gates is None else gates
    esc = lambda s: s.replace("|", "\\|")
    lines = [f"{len(gates)} gates (`python -m silink gates`; each has its boundary cases in tests/test_gates.py)", "",
             "| gate | kind | judges | limit(s) | side(s) | unit | where used |", "|---|---|---|---|---|---|---|"]
    for g in gates.values():
        where = g.where + (f"; on real geometry: {g.boundary}" if g.boundary else "")
        lines.append(f"| {esc(g.name)} | {g.kind} | {esc(g.judges)} | {esc(g.limits())} | {g.sides()} | {g.unit} "
                     f"| {esc(where)} |")
    return "\n".join(lines) + "\n"
