"""Liberty files: the writer (`liberty_text`, the thresholds and method of
characterize.nldm_method in its header) and a reader (`parse_liberty`, `read_liberty_delay`)
that the independent checks use to read back what was written.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

import numpy as np

from silink.characterize.nldm_method import (CORRECT_TOL, CharSpec, DELAY_TH, LEAK_RUN_NS, LEAK_SETTLED,
                                             LOADS_PF, PUSHOUT, PUSHOUT_REF_NS, SLEWS_NS, SLEW_HI, SLEW_LO,
                                             SLEW_MID_NS)
from silink.characterize.waves import is_ground
from silink.errors import SilinkError
from silink.kit.corners import Corner, corner_of


# ---------------------------------------------------------------- writer

def _fmt(x: float) -> str:
    return f"{x:.5g}"


def _values(rows) -> str:
    return "values (" + ", \\\n            ".join('"' + ", ".join(_fmt(x) for x in row) + '"' for row in rows) + ");"


def _table(name: str, template: str, rows, ind: str) -> list:
    return [f"{ind}{name} ({template}) {{",
            f'{ind}  index_1 ("{", ".join(_fmt(x) for x in SLEWS_NS)}");',
            f'{ind}  index_2 ("{", ".join(_fmt(x) for x in LOADS_PF)}");',
            f"{ind}  {_values(rows)}", f"{ind}}}"]


def _when(state: dict) -> str:
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def liberty_text(library: str, corner_name: str, corner: str, cells: list) -> str:
    """The .lib of `cells` = [(spec, characterize(...) result)] at `corner`."""
    c = corner_of(corner)
    for spec, res in cells:
        if res["corner"] != c.key:
            raise SilinkError(f"{spec.cell} was measured at {res['corner']}, not {c.key}")
    vmap = {"VDD": c.vdd, "VSS": 0.0}
    for spec, _ in cells:
        for p in spec.power_pins:
            vmap.setdefault(p, 0.0 if is_ground(p) else c.vdd)
        for p, v in spec.bias.items():
            if p in vmap and abs(vmap[p] - v) > 1e-9:
                raise SilinkError(f"supply {p} is {vmap[p]} V in one cell and {v} V in {spec.cell}")
            vmap[p] = v
    L = [f"/* {library}: characterized with ngspice on the IHP SG13G2 models ({c.models}), "
         f"{c.vdd:g} V, {c.temp:g} C.",
         f"   Delay 50 % in to 50 % out; transition 20 %-80 %; ramps are PWL rail to rail over slew / 0.6.",
         f"   internal_power: supply energy of the transition window minus static power and minus",
         f"   C_load * VDD^2 on output rise. setup/hold: scalar at {SLEW_MID_NS:g} ns clock and data",
         f"   transition, the data-to-clock time at a {PUSHOUT - 1:.0%} clock-to-Q push-out (clock-to-Q at most",
         f"   {PUSHOUT:g} x its value with the data {PUSHOUT_REF_NS:g} ns away, output right within {CORRECT_TOL:.0%} of VDD).",
         f"   leakage: the static power settled (a run of {LEAK_RUN_NS:g} ns, its last fifth within {LEAK_SETTLED:.0%}",
         f"   of the fifth before) per state; cell_leakage_power their mean. */",
         f"library ({library}) {{",
         "  delay_model : table_lookup;",
         "  in_place_swap_mode : match_footprint;",
         '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
         '  pulling_resistance_unit : "1kohm";', "  capacitive_load_unit (1, pf);",
         '  leakage_power_unit : "1nW";',
         *[f"  {name}_pct_{edge} : {pct * 100:g};"
           for name, pct in (("slew_lower_threshold", SLEW_LO), ("slew_upper_threshold", SLEW_HI),
                             ("input_threshold", DELAY_TH), ("output_threshold", DELAY_TH))
           for edge in ("rise", "fall")],
         "  slew_derate_from_library : 1;",
         "  nom_process : 1;", f"  nom_voltage : {c.vdd:g};", f"  nom_temperature : {c.temp:g};",
         f"  operating_conditions ({corner_name}) {{", "    process : 1;", f"    voltage : {c.vdd:g};",
         f"    temperature : {c.temp:g};", "    tree_type : balanced_tree;", "  }",
         f"  default_operating_conditions : {corner_name};",
         f"  default_max_transition : {_fmt(SLEWS_NS[-1])};",
         "  default_inout_pin_cap : 0;", "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;",
         "  default_fanout_load : 1;", "  default_leakage_power_density : 0;", "  default_cell_leakage_power : 0;"]
    L += [f"  voltage_map ({p}, {v:g});" for p, v in vmap.items()]
    idx = [f'    index_1 ("{", ".join(_fmt(x) for x in SLEWS_NS)}");',
           f'    index_2 ("{", ".join(_fmt(x) for x in LOADS_PF)}");']
    L += ["  lu_table_template (delay_3x3) {", "    variable_1 : input_net_transition;",
          "    variable_2 : total_output_net_capacitance;", *idx, "  }",
          "  power_lut_template (energy_3x3) {", "    variable_1 : input_transition_time;",
          "    variable_2 : total_output_net_capacitance;", *idx, "  }"]
    for spec, res in cells:
        L += _cell_text(spec, res, c)
    L.append("}")
    return "\n".join(L) + "\n"


def _pg_type(pin: str) -> str:
    return "primary_ground" if is_ground(pin) else "primary_power"


def _cell_text(spec: CharSpec, res: dict, c: Corner) -> list:
    pwr = next((p for p in spec.power_pins if not is_ground(p)), spec.power_pins[0])
    gnd = next((p for p in spec.power_pins if is_ground(p)), spec.power_pins[-1])
    L = [f"  cell ({spec.cell}) {{", f"    area : {_fmt(spec.area)};",
         f"    cell_leakage_power : {_fmt(res['leakage_avg'])};"]
    for st, nw in res["leakage"]:      # a flip-flop's states name its state output's level
        L += ["    leakage_power () {", f'      when : "{_when(st)}";', f"      value : {_fmt(nw)};", "    }"]
    for p in list(spec.power_pins) + [b for b in spec.bias if b not in spec.power_pins]:
        L += [f"    pg_pin ({p}) {{", f"      voltage_name : {p};", f"      pg_type : {_pg_type(p)};", "    }"]
    if spec.ff:
        L += ["    ff (IQ, IQN) {", f'      clocked_on : "{spec.ff["clocked_on"]}";',
              f'      next_state : "{spec.ff["next_state"]}";']
        L += [f'      {k} : "{v}";' for k, v in spec.ff.items() if k not in ("clocked_on", "next_state")]
        L += ["    }"]
    common = [f"      related_power_pin : {pwr};", f"      related_ground_pin : {gnd};"]
    for pin in spec.inputs:
        cap = res["caps"][pin]
        L += [f"    pin ({pin}) {{", "      direction : input;", *common,
              f"      capacitance : {_fmt((cap['rise'] + cap['fall']) / 2)};",
              f"      rise_capacitance : {_fmt(cap['rise'])};", f"      fall_capacitance : {_fmt(cap['fall'])};"]
        if pin == spec.clock:
            L.append("      clock : true;")
            falls = [a["clock_fall_energy"] for a in res["arcs"] if a["clock_fall_energy"] is not None]
            if falls:
                # the clock's fall with no output change (its rise is in the clock-to-Q arcs)
                L += ["      internal_power () {",
                      f'        fall_power (scalar) {{ values ("{_fmt(float(np.mean(falls)))}"); }}', "      }"]
        for (d, clk), vals in res["constraints"].items():
            if d != pin:
                continue
            for kind in ("setup", "hold"):
                L += ["      timing () {", f'        related_pin : "{clk}";', f"        timing_type : {kind}_rising;",
                      f'        rise_constraint (scalar) {{ values ("{_fmt(vals[(kind, "rise")])}"); }}',
                      f'        fall_constraint (scalar) {{ values ("{_fmt(vals[(kind, "fall")])}"); }}',
                      "      }"]
        L.append("    }")
    for pin in spec.outputs:
        L += [f"    pin ({pin}) {{", "      direction : output;", *common,
              f'      function : "{spec.functions[pin]}";', f"      max_capacitance : {_fmt(LOADS_PF[-1])};"]
        for a in res["arcs"]:
            arc = a["arc"]
            if arc.pin != pin:
                continue
            L += ["      timing () {", f'        related_pin : "{arc.related}";',
                  f"        timing_sense : {arc.sense};",
                  f"        timing_type : {arc.kind};"]
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                L += _table(name, "delay_3x3", a[name], "        ")
            L += ["      }", "      internal_power () {", f'        related_pin : "{arc.related}";']
            for name in ("rise_power", "fall_power"):
                L += _table(name, "energy_3x3", a[name], "        ")
            L += ["      }"]
        L.append("    }")
    L.append("  }")
    return L


# ---------------------------------------------------------------- reader

_LEX = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)       # simple name : value, and complex name (args)
    groups: list = field(default_factory=list)

    def find(self, kind: str, arg: str | None = None) -> list:
        return [g for g in self.groups if g.kind == kind and (arg is None or (g.args and g.args[0] == arg))]


def parse_liberty(text: str) -> Group:
    """A minimal Liberty reader: groups, simple and complex attributes. Raises on bad structure."""
    toks = []
    pos = 0
    while pos < len(text):
        m = _LEX.match(text, pos)
        if not m:
            if text[pos:].strip():
                raise SilinkError(f"liberty: cannot read at offset {pos}")
            break
        pos = m.end()
        if m.group(1) or m.group(3):
            continue
        tok = m.group(2) or m.group(4) or m.group(5)
        if tok is None:
            break
        toks.append(tok)
    i = 0

    def stmt():
        nonlocal i
        name = toks[i]
        i += 1
        if toks[i] == ":":
            i += 1
            val = []
            while toks[i] != ";":
                val.append(toks[i])
                i += 1
            i += 1
            return "attr", name, " ".join(v.strip('"') for v in val)
        if toks[i] != "(":
            raise SilinkError(f"liberty: expected ( or : after {name}")
        i += 1
        args = []
        while toks[i] != ")":
            if toks[i] != ",":
                args.append(toks[i].strip('"'))
            i += 1
        i += 1
        if toks[i] == ";":
            i += 1
            return "complex", name, args
        if toks[i] != "{":
            raise SilinkError(f"liberty: expected {{ or ; after {name} (...)")
        i += 1
        g = Group(name, args)
        while toks[i] != "}":
            k, n, v = stmt()
            if k == "group":
                g.groups.append(v)
            else:
                g.attrs[n] = v
        i += 1
        return "group", name, g

    kind, _, top = stmt()
    if kind != "group" or top.kind != "library":
        raise SilinkError("liberty: the text is not one library group")
    if i != len(toks):
        raise SilinkError("liberty: text after the library group")
    return top


def _floats(s) -> list:
    if isinstance(s, list):
        return [_floats(x) for x in s]
    return [float(x) for x in s.replace(",", " ").split()]


def _interp1(xs, x):
    """Index and weight for linear inter-/extrapolation on a sorted axis."""
    j = int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2))
    return j, (x - xs[j]) / (xs[j + 1] - xs[j])


def read_liberty_delay(text: str, cell: str, pin: str, related: str, table: str, slew_ns: float,
                       load_pf: float) -> float:
    """Bilinear inter-/extrapolation of one table (index_1 transition, index_2 load) of a .lib."""
    lib = parse_liberty(text)
    cg = lib.find("cell", cell)
    if not cg:
        raise SilinkError(f"liberty: no cell {cell}")
    pg = cg[0].find("pin", pin)
    if not pg:
        raise SilinkError(f"liberty: {cell} has no pin {pin}")
    tg = [g for g in pg[0].find("timing") if g.attrs.get("related_pin") == related]
    if not tg:
        raise SilinkError(f"liberty: {cell}/{pin} has no timing related to {related}")
    tb = tg[0].find(table)
    if not tb:
        raise SilinkError(f"liberty: {cell}/{pin} <- {related} has no {table}")
    t = tb[0]
    if "index_1" in t.attrs:
        i1, i2 = _floats(t.attrs["index_1"][0]), _floats(t.attrs["index_2"][0])
    else:
        tmpl = lib.find("lu_table_template", t.args[0])[0]
        i1, i2 = _floats(tmpl.attrs["index_1"][0]), _floats(tmpl.attrs["index_2"][0])
    vals = np.array(_floats(t.attrs["values"]))
    if vals.shape != (len(i1), len(i2)):
        raise SilinkError(f"liberty: {table} is {vals.shape}, indices {len(i1)} x {len(i2)}")
    j, u = _interp1(i1, slew_ns)
    k, w = _interp1(i2, load_pf)
    return float((1 - u) * (1 - w) * vals[j, k] + u * (1 - w) * vals[j + 1, k]
                 + (1 - u) * w * vals[j, k + 1] + u * w * vals[j + 1, k + 1])
