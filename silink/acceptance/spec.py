"""The spec (`silink/limits/spec.csv`) against the code that applies it.

The spec writes down, once and with its source, every value a check applies: each gate's limit(s)
(as the gate states them, `Gate.limits()`, and its unit; a cell's swing at every CML corner), the
corners' models, supply and temperature, the conditions the benches measure under (stimulus
levels and edges, loads, windows, search ranges, tolerances inside a measurement), and the TDC
block's SDC and timing set-up. Where the README states a value, the row quotes the README's words
as a template filled from the code's value (`readme`); the README must say exactly that.

`stated()` collects what the code applies now (every registered gate is collected, so a new gate
without a row fails), `block_stated()` what a build handed the block flow, and `problems()` compares
them with the spec and the README: a value, unit or row that differs, a row no code applies, a
value the spec lacks, a README that does not say what its row quotes. tests/test_spec.py runs it.
"""
from __future__ import annotations

import csv
import dataclasses
import io
import math
import re
from dataclasses import dataclass
from pathlib import Path

from silink import libraries
from silink.acceptance.gate_table import registry
from silink.blocks.tdc import TOP
from silink.characterize import bench, cml_function, nldm_method, tall_function, tall_timing
from silink.cml import kit_reference, levels
from silink.cml.cells.cml_c2c import CmlC2c
from silink.cml.cells.cml_dco4 import CmlDco4
from silink.crosscheck import cml_common, cml_decks, liberty_decks, liberty_timing, tall_decks
from silink.errors import SilinkError
from silink.kit import corners
from silink.limits import gate, gates
from silink.tall.cells.tall_dco_cs import TallDcoCs

SPEC = Path(__file__).resolve().parents[1] / "limits" / "spec.csv"
COLUMNS = ["kind", "name", "value", "unit", "source", "readme"]
KINDS = ("gate", "corner", "condition", "block")
# a gate's fields that are words about it, or inputs of its boundary cases only (not of its decision)
NOT_DECIDING = {"key", "judges", "unit", "where", "subject", "boundary", "example"}
CASES_ONLY = {"Limit": {"resolution", "floor"}, "Equal": {"resolution"}}
WILDCARD = "{...}"


@dataclass(frozen=True)
class Row:
    kind: str
    name: str
    value: str
    unit: str
    source: str
    readme: str
    line: int


@dataclass(frozen=True)
class Stated:
    """A value as the code applies it: its text (the spec's `value`), unit, the numbers a README
    template may quote (`fields`; None when the code's sites disagree), and the code that applies it."""
    value: str
    unit: str
    fields: dict | None
    where: str


def render(x) -> str:
    if isinstance(x, bool):
        return "yes" if x else "no"
    if isinstance(x, (int, float)):
        return f"{float(x):.6g}"
    if isinstance(x, (tuple, list)):
        return ", ".join(render(v) for v in x)
    return str(x)


# =========================================================================== the spec file
def read(path: Path = SPEC) -> dict[tuple[str, str], Row]:
    """The spec's rows by (kind, name). A missing file, a header that is not COLUMNS, a row of the
    wrong width, an unknown kind, an empty name, value, unit or source, or a row given twice is an
    error naming each."""
    if not path.is_file():
        raise SilinkError(f"the spec {path} is missing")
    rd = csv.reader(io.StringIO(path.read_text()))
    header = next(rd, None)
    if header != COLUMNS:
        raise SilinkError(f"{path.name}: the header is {header}, not {COLUMNS}")
    rows: dict[tuple[str, str], Row] = {}
    errors = []
    for n, cols in enumerate(rd, start=2):
        if len(cols) != len(COLUMNS):
            errors.append(f"line {n}: {len(cols)} columns, not {len(COLUMNS)}")
            continue
        r = Row(*[c.strip() for c in cols], line=n)
        if r.kind not in KINDS:
            errors.append(f"line {n}: kind '{r.kind}' is none of {', '.join(KINDS)}")
        elif not all((r.name, r.value, r.unit, r.source)):
            errors.append(f"line {n}: {r.kind} '{r.name}' lacks a name, value, unit or source")
        elif (r.kind, r.name) in rows:
            errors.append(f"line {n}: {r.kind} '{r.name}' is given twice (also line {rows[r.kind, r.name].line})")
        else:
            rows[(r.kind, r.name)] = r
    if errors:
        raise SilinkError(f"{path.name}: " + "; ".join(errors))
    if not rows:
        raise SilinkError(f"{path.name}: no rows")
    return rows


# =========================================================================== what the code applies
def _gate_stated(g, extra: dict | None = None) -> Stated:
    fields = {f.name: getattr(g, f.name) for f in dataclasses.fields(g) if f.name not in NOT_DECIDING}
    return Stated(g.limits(), g.unit, {**fields, **(extra or {})}, g.where)


def gates_applied() -> dict[str, tuple[gate.Gate, dict]]:
    """Every gate the checks apply, by its spec name, with the numbers a README template may quote
    beyond the gate's own fields: the registered gates (acceptance.gate_table.registry), each swing
    gate at every CML corner instead of at tt alone (a CMOS output's at each corner's VDD), and a
    per-cell gate's stated figure and tolerance."""
    out = {name: (g, {}) for name, g in registry().items() if g.key != "swing"}
    for cell in (c() for c in libraries.CELLS.values()):
        stated = []
        if hasattr(cell, "stated_iref_ua"):
            stated.append((gates.iref(cell), {"stated": cell.stated_iref_ua, "tol": cell.iref_tol}))
        stated += [(gates.ohms(cell, q), {"stated": s, "tol": cell.ohm_tol})
                   for q, s in getattr(cell, "stated_ohm", {}).items()]
        if hasattr(cell, "duty_tol"):
            stated.append((gates.duty(cell), {"tol": cell.duty_tol}))
        out.update({g.name: (g, extra) for g, extra in stated})
        if hasattr(cell, "swing_max_mv"):
            out.update({f"swing[{cell.name}] at {c}": (gates.swing(cell, c), {}) for c in corners.CML})
    return out


def gate_stated() -> dict[tuple[str, str], Stated]:
    return {("gate", name): _gate_stated(g, extra) for name, (g, extra) in gates_applied().items()}


def corner_stated() -> dict[tuple[str, str], Stated]:
    """The Liberty corners (kit.corners.CORNERS) and the CML benches' (kit.corners.CML)."""
    out = {}
    for name, c in [(k, corners.CORNERS[k]) for k in ("typical", "slow")] + \
                   [(f"CML {k}", c) for k, c in corners.CML.items()]:
        mos, res, cap = corners.SECTIONS[c.models]
        out[("corner", name)] = Stated(f"{mos}/{res}/{cap}, {render(c.vdd)} V, {render(c.temp)} C", "-",
                                       {"mos": mos, "res": res, "cap": cap, "vdd": c.vdd, "temp": c.temp},
                                       "kit.corners")
    return out


def _conditions() -> list[tuple[str, str, list[tuple[object, str, object]]]]:
    """(name, unit, [(object, attribute, transform to the unit)]): every site that applies the
    condition; the independent bench's own constants are sites too, and all sites must agree."""
    ns, ps, ff, inv = (lambda v: v * 1e9), (lambda v: v * 1e12), (lambda v: v * 1e15), (lambda v: 1 / v)
    mv, pf_ff = (lambda v: v * 1e3), (lambda v: tuple(x * 1e3 for x in v) if isinstance(v, tuple) else v * 1e3)
    return [
        ("CML level-1 swing", "mV", [(levels, "STATED_SWING_MV", None), (cml_decks, "SWING", mv),
                                     (cml_common, "SWING", mv)]),
        ("CML level-2 shift", "V", [(levels, "LEVEL2_SHIFT", None), (cml_decks, "SHIFT", None),
                                    (cml_common, "SHIFT", None)]),
        ("CML ideal source edge, 0-100 %", "ps", [(levels, "EDGE_PS", None), (cml_decks, "EDGE", ps),
                                                  (cml_common, "EDGE", ps)]),
        ("CML wire capacitance per output", "fF", [(levels, "WIRE_CAP_FF", None), (cml_common, "WIRE_F", ff)]),
        ("CMOS output stated swing", "x VDD", [(levels, "CMOS_SWING", None), (cml_decks, "CMOS_STATED", None)]),
        ("CMOS output load", "sg13g2_inv_1", [(cml_function, "CMOS_FANOUT", None), (cml_common, "CMOS_LOADS", None)]),
        ("rate criterion eye", "x stated swing", [(levels, "SETTLE_FRACTION", None), (cml_decks, "SETTLE", None)]),
        ("rate search range", "GHz", [(bench, "RATE_RANGE_HZ", lambda v: tuple(x / 1e9 for x in v))]),
        ("rate search steps", "count", [(bench, "RATE_STEPS", None)]),
        ("rate search corners", "-", [(bench, "RATE_CORNERS", None)]),
        ("CML function unit interval", "ns", [(cml_function, "SLOW_PERIOD", ns)]),
        ("CML swing and hold period", "ns", [(cml_function, "HOLD_PERIOD", ns)]),
        ("CML swing run", "periods", [(cml_function, "HOLD_CYCLES", None)]),
        ("CML delay re-simulation unit interval", "ns", [(cml_function, "RESIM_PERIOD", ns)]),
        ("CML divide-by-two run", "clock periods", [(cml_function, "DIVIDE_PERIODS", None)]),
        ("CML divide-by-two periods not judged", "clock periods", [(cml_function, "DIVIDE_SKIP", None)]),
        ("kit references' supply-current rate", "GHz", [(kit_reference, "SUPPLY_RATE_GHZ", None)]),
        ("cml_c2c duty-cycle clock", "GHz", [(CmlC2c, "duty_ghz", None)]),
        ("cml_dco4 control currents", "uA", [(CmlDco4, "control_ua", None)]),
        ("tall_dco_cs nominal VBN", "V", [(TallDcoCs, "vbn_nom", None)]),
        ("tall_dco_cs VBN sweep", "V", [(TallDcoCs, "vbn_sweep", None)]),
        ("tall_dco_cs codes", "count", [(TallDcoCs, "codes", None)]),
        ("tall DCO run", "ns", [(tall_timing, "RUN_NS", None)]),
        ("tall DCO run: crossings counted after", "ns", [(tall_timing, "SETTLE_NS", None)]),
        ("tall DCO run: EN low", "ns", [(tall_timing, "EN_LOW_NS", None)]),
        ("tall DCO and TDC load", "fF", [(tall_timing, "DCO_LOAD_FF", None)]),
        ("tall input edge, rail to rail", "ps", [(tall_function, "EDGE_PS", None), (tall_timing, "EDGE_PS", None)]),
        ("tall function output load", "fF", [(tall_function, "LOAD_PF", pf_ff)]),
        ("tall function unit intervals", "ns", [(tall_function, "PERIODS_NS", None)]),
        ("Liberty input transitions", "ns", [(nldm_method, "SLEWS_NS", None)]),
        ("Liberty loads", "fF", [(nldm_method, "LOADS_PF", pf_ff)]),
        ("Liberty transition, lower threshold", "x VDD", [(nldm_method, "SLEW_LO", None)]),
        ("Liberty transition, upper threshold", "x VDD", [(nldm_method, "SLEW_HI", None)]),
        ("Liberty delay threshold", "x VDD", [(nldm_method, "DELAY_TH", None)]),
        ("Liberty ramp: its 20-80 % transition over its rail-to-rail time", "fraction",
         [(nldm_method, "RAMP_FULL", inv), (tall_decks, "RAMP", inv), (liberty_decks, "RAMP", inv)]),
        ("Liberty re-simulation point", "ns, pF", [(tall_function, "RESIM_POINT", None)]),
        ("setup/hold clock-to-Q push-out", "x clock-to-Q", [(nldm_method, "PUSHOUT", lambda v: v - 1),
                                                            (liberty_timing, "PUSH_OUT", lambda v: v - 1)]),
        ("setup/hold search interval", "ns", [(nldm_method, "CONSTRAINT_RANGE_NS", None)]),
        ("setup/hold bisection rounds", "count", [(nldm_method, "CONSTRAINT_ROUNDS", None)]),
        ("setup/hold trials per round", "count", [(nldm_method, "CONSTRAINT_POINTS", None)]),
        ("setup/hold clock low before the tested edge", "ns", [(nldm_method, "CLOCK_LOW_NS", None)]),
        ("leakage run", "us", [(nldm_method, "LEAK_RUN_NS", lambda v: v / 1e3)]),
        ("leakage run doublings at most", "count", [(nldm_method, "LEAK_DOUBLINGS", None)]),
        ("Liberty output right within", "x VDD", [(nldm_method, "CORRECT_TOL", None)]),
        ("leakage settled within", "fraction", [(nldm_method, "LEAK_SETTLED", None)]),
        ("leakage settled within, or", "nW", [(nldm_method, "LEAK_SETTLED_FLOOR_NW", None)]),
        ("boundary cases: past a limit", "x limit", [(gate, "PAST", None)]),
        ("boundary cases: past a tolerance", "x tolerance", [(gate, "REL_PAST", None)]),
    ]


def condition_stated() -> dict[tuple[str, str], Stated]:
    out = {}
    for name, unit, sites in _conditions():
        vals = [(f"{getattr(o, '__name__', o)}.{a}", (t or (lambda v: v))(getattr(o, a))) for o, a, t in sites]
        texts = {render(v) for _, v in vals}
        where = ", ".join(w.replace("silink.", "") for w, _ in vals)
        if len(texts) == 1:
            out[("condition", name)] = Stated(texts.pop(), unit, {"value": vals[0][1]}, where)
        else:       # no value to quote: the README is compared once they agree
            out[("condition", name)] = Stated("the sites disagree: " + "; ".join(f"{w} {render(v)}" for w, v in vals),
                                              unit, None, where)
    return out


def stated() -> dict[tuple[str, str], Stated]:
    """Everything the code applies that does not need a build."""
    return {**gate_stated(), **corner_stated(), **condition_stated()}


# =========================================================================== the block a build ran
PERIOD_RULE = "1000 / f_code0_mhz of tall_dco_cs at tt (reports/tall_dc.csv), to 1 ps"
_SDC = [("create_clock", re.compile(r"create_clock -name (\S+) -period (\S+) \[get_pins \{(\S+)\}\]$")),
        ("create_generated_clock", re.compile(r"create_generated_clock -name (\S+) -source \[get_pins \{(\S+)\}\] "
                                              r"-divide_by (\S+) \[get_pins \{(\S+)\}\]$")),
        ("set_input_delay", re.compile(r"set_input_delay (\S+) -clock (\S+) \[get_ports \{([^}]+)\}\]$")),
        ("set_output_delay", re.compile(r"set_output_delay (\S+) -clock (\S+) \[get_ports \{([^}]+)\}\]$")),
        ("set_load", re.compile(r"set_load (\S+) \[(all_outputs)\]$")),
        ("set_timing_derate", re.compile(r"set_timing_derate (.+)$"))]
# a flow-script line that sets up timing (OpenSTA's SDC, parasitics and library commands, or a sourced
# script that could): each must be one that _FLOW reads, so a derate or a clock set in the flow fails
_TIMING = re.compile(r"(?<![\w$-])(?:read_(?:liberty|sdc|spef|sdf|db)|source|set_(?:wire|layer)_rc|"
                     r"set_propagated_clock|estimate_parasitics|define_corners|set_timing_derate|set_clock_\w+|"
                     r"create_(?:generated_)?clock|set_(?:input|output)_\w+|set_load|set_driving_cell|set_max_\w+|set_min_\w+|set_false_path|"
                     r"set_multicycle_path|set_disable_timing|set_case_analysis|set_operating_conditions|"
                     r"set_wire_load\w*|set_resistance|set_annotated_\w+|group_path|set_sense|set_data_check|set_pvt|"
                     r"set_ideal_\w+|set_logic_\w+|set_fanout_load|set_port_fanout_number|unset_\w+|remove_\w+)\b")
_FLOW = [("read_liberty", re.compile(r"read_liberty \{(\S+)\}$")), ("read_sdc", re.compile(r"read_sdc \{(\S+)\}$")),
         ("set_wire_rc", re.compile(r"set_wire_rc -(signal|clock) -layer (\S+)$")),
         ("set_propagated_clock", re.compile(r"set_propagated_clock \[(all_clocks)\]$")),
         ("estimate_parasitics", re.compile(r"estimate_parasitics -(\S+)$")),
         ("set_timing_derate", re.compile(r"set_timing_derate (.+)$"))]


def _number(text: str, what: str) -> float:
    try:
        v = float(text)
    except ValueError:
        raise SilinkError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(v):
        raise SilinkError(f"{what}: '{text}' is not a finite number")
    return v


def dco_mhz(tall_dc: Path) -> float:
    """tall_dco_cs's f_code0_mhz at tt in a build's tall_dc.csv: one row with a number, else an error."""
    if not tall_dc.is_file():
        raise SilinkError(f"{tall_dc} is missing: no DCO frequency for the block's clock")
    f = [r["value"] for r in csv.DictReader(io.StringIO(tall_dc.read_text()))
         if (r.get("cell"), r.get("corner"), r.get("quantity")) == ("tall_dco_cs", "tt", "f_code0_mhz")]
    if len(f) != 1:
        raise SilinkError(f"{tall_dc.name}: {len(f)} rows of tall_dco_cs f_code0_mhz at tt, not one")
    return _number(f[0], f"{tall_dc.name}: tall_dco_cs f_code0_mhz at tt")


def dco_period_ns(tall_dc: Path) -> float:
    """The period the block's clock must carry: PERIOD_RULE applied to a build's tall_dc.csv. The
    build judges OpenSTA's clock against it, the tests the SDC. It is the check's own, written apart
    from the expression that makes the SDC's period (flow.block.tall_block)."""
    mhz = dco_mhz(tall_dc)
    if mhz <= 0:
        raise SilinkError(f"{tall_dc.name}: tall_dco_cs f_code0_mhz at tt is {mhz:g}, no period")
    return round(1e3 / mhz, 3)


def block_stated(block_dir: Path, tall_dc: Path) -> dict[tuple[str, str], Stated]:
    """What a build handed the block flow: every line of its SDC (a line this does not read is an
    error), the clock period against PERIOD_RULE on the same build's tall_dc.csv, and every timing
    line of the flow script (_TIMING; one _FLOW does not read is an error): its Liberty and SDC
    files, wire-RC layers (its one corner-RC pair), propagated clocks and parasitics; and the
    timing derates of either file."""
    sdc, tcl = block_dir / f"{TOP}.sdc", block_dir / "flow.tcl"
    for f in (sdc, tcl):
        if not f.is_file():
            raise SilinkError(f"the block's {f.name} is missing from {block_dir}")
    out: dict[tuple[str, str], Stated] = {}
    derates: list[str] = []

    def put(name, value, unit, where):
        if ("block", name) in out:
            raise SilinkError(f"{where}: '{name}' is set twice")
        out[("block", name)] = Stated(render(value), unit, {"value": value}, where)

    for n, line in enumerate(sdc.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        what = f"{sdc.name} line {n}"
        hit = [(cmd, m) for cmd, rx in _SDC if (m := rx.match(line.strip()))]
        if not hit:
            raise SilinkError(f"{what}: '{line.strip()}' is no command this check reads")
        cmd, m = hit[0]
        if cmd == "create_clock":
            period, want = _number(m[2], what), dco_period_ns(tall_dc)
            put(f"clock {m[1]}: source pin", m[3], "-", what)
            put(f"clock {m[1]}: period", PERIOD_RULE if period == want else
                f"{period:g}, where the rule gives {want:g}", "ns", what)
        elif cmd == "create_generated_clock":
            put(f"clock {m[1]}: master pin", m[2], "-", what)
            put(f"clock {m[1]}: divided by", _number(m[3], what), "count", what)
            put(f"clock {m[1]}: pin", m[4], "-", what)
        elif cmd == "set_timing_derate":
            derates.append(f"{m[1]} ({what})")
        elif cmd in ("set_input_delay", "set_output_delay"):
            put(f"{cmd} {{{m[3]}}}", _number(m[1], what), "ns", what)
            put(f"{cmd} {{{m[3]}}}: clock", m[2], "-", what)
        else:
            put(f"set_load [{m[2]}]", _number(m[1], what), "pF", what)
    libs, sdcs = [], []
    for n, line in enumerate(tcl.read_text().splitlines(), start=1):
        what, line = f"{tcl.name} line {n}", line.strip()
        if not _TIMING.search(line):
            continue
        hit = [(cmd, m) for cmd, rx in _FLOW if (m := rx.match(line))]
        if not hit:
            raise SilinkError(f"{what}: '{line}' is a timing command this check does not read")
        cmd, m = hit[0]
        if cmd in ("read_liberty", "read_sdc"):
            (libs if cmd == "read_liberty" else sdcs).append(Path(m[1]).name)
        elif cmd == "set_wire_rc":
            put(f"wire RC, {m[1]}", m[2], "-", what)
        elif cmd == "set_timing_derate":
            derates.append(f"{m[1]} ({what})")
        else:
            put(f"flow: {cmd}", m[1], "-", what)
    put("Liberty files", tuple(libs), "-", tcl.name)
    put("SDC files", tuple(sdcs), "-", tcl.name)
    put("timing derates", tuple(derates) or "none", "-", f"{sdc.name}, {tcl.name}")
    return out


def block_problems(block_dir: Path, tall_dc: Path, limits: tuple[gate.Gate, ...], readme: str | None = None
                   ) -> list[str]:
    """What the block flow used against the spec: its SDC and the timing lines of its flow script
    against the spec's block rows, and the gates that judge the block (`limits`) against their gate
    rows; every difference (problems(); the README's words too when `readme` is given, as the tests
    give it, not the build). An SDC, flow or tall_dc.csv that cannot be read is an error."""
    applied = {**block_stated(block_dir, tall_dc), **{("gate", g.name): _gate_stated(g) for g in limits}}
    rows = {k: r for k, r in read().items() if k[0] == "block" or k in applied}
    return problems(rows, applied, readme, ("block", "gate"))


# =========================================================================== the comparison
_FIELD = re.compile(r"\{(\w+)(?:\[(\d+)\])?(?:\*([0-9.e+-]+))?\}")


def quote(template: str, fields: dict) -> str:
    """A README template filled from `fields`: {name}, {name[i]} (an item of a tuple), {name*k}
    (times k, e.g. a fraction as %), numbers as render() writes them; {...} stays (any text on
    the same line of the README)."""
    def one(m):
        if m[1] not in fields:
            raise KeyError(m[1])
        v = fields[m[1]]
        if m[2] is not None:
            v = v[int(m[2])]
        if m[3] is not None:
            v = tuple(x * float(m[3]) for x in v) if isinstance(v, tuple) else v * float(m[3])
        return render(v)
    return _FIELD.sub(one, template.replace(WILDCARD, "\0")).replace("\0", WILDCARD)


def readme_text(text: str) -> str:
    """The README with the lines of a paragraph joined (one space for any run of blanks); a table
    row stays a line of its own."""
    text = re.sub(r"[ \t]*\n[ \t]*(?=[^|\n])", " ", text)
    return re.sub(r"[ \t]+", " ", text)


def says(readme: str, phrase: str) -> bool:
    parts = [re.escape(p) for p in phrase.split(WILDCARD)]
    return re.search("[^\n]*?".join(parts), readme) is not None


def _with_unit(x) -> str:
    """A row's or an applied value with its unit (none for '-')."""
    return x.value if x.unit == "-" else f"{x.value} {x.unit}"


def problems(rows: dict[tuple[str, str], Row], applied: dict[tuple[str, str], Stated], readme: str | None,
             kinds: tuple[str, ...] = KINDS) -> list[str]:
    """Every difference between the spec's rows of `kinds` and what the code applies, and every
    README template the README does not say (readme None: the README's words are not compared)."""
    out = []
    text = None if readme is None else readme_text(readme)
    for key in sorted(set(rows) | set(applied)):
        if key[0] not in kinds:
            continue
        kind, name = key
        r, a = rows.get(key), applied.get(key)
        if r is None:
            out.append(f"{kind} '{name}': the code applies {_with_unit(a)} ({a.where}); the spec has no row")
            continue
        if a is None:
            out.append(f"{kind} '{name}' (spec line {r.line}): no code applies it")
            continue
        if (r.value, r.unit) != (a.value, a.unit):
            out.append(f"{kind} '{name}': the spec (line {r.line}) says {_with_unit(r)}, the code applies "
                       f"{_with_unit(a)} ({a.where})")
        if r.readme and a.fields is not None and text is not None:
            try:
                phrase = quote(r.readme, a.fields)
            except (KeyError, IndexError, TypeError) as e:
                out.append(f"{kind} '{name}': the README template (spec line {r.line}) names {e}, which the "
                           f"code's value lacks")
                continue
            if not says(text, phrase):
                out.append(f"{kind} '{name}': the README does not say '{phrase}' (spec line {r.line})")
    return out
