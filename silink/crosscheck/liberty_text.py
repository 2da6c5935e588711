"""A Liberty file read as text, apart from the writer and reader of silink.views: groups
(`name (args) { ... }`), simple attributes (`key : value ;`) and complex ones (`key ("...") ;`).

`parse(text)` gives the root `Group`; `Group.find(name, arg)` a subgroup; `table(group)` a timing
or power table as (index_1, index_2, values), with the index taken from the library's template
where the table does not repeat it; `lookup(...)` bilinear interpolation inside the grid.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

from silink.errors import SilinkError

_TOKEN = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


@dataclass
class Group:
    name: str
    args: list[str]
    attrs: dict[str, str] = field(default_factory=dict)         # simple attributes, quotes removed
    complex: dict[str, list[str]] = field(default_factory=dict)  # complex attributes: their arguments
    groups: list["Group"] = field(default_factory=list)

    def all(self, name: str) -> list["Group"]:
        return [g for g in self.groups if g.name == name]

    def find(self, name: str, arg: str | None = None) -> "Group | None":
        for g in self.groups:
            if g.name == name and (arg is None or (g.args and g.args[0] == arg)):
                return g
        return None

    def need(self, name: str, arg: str | None = None) -> "Group":
        g = self.find(name, arg)
        if g is None:
            raise SilinkError(f"Liberty: {self.name}({', '.join(self.args)}) has no {name}({arg or ''})")
        return g


def _unquote(s: str) -> str:
    return s[1:-1] if len(s) >= 2 and s[0] == s[-1] == '"' else s


def parse(text: str) -> Group:
    toks = [t for t in _TOKEN.findall(text) if not t.startswith("/*") and t != "\\"]   # "\\": a line continued
    root = Group("", [])
    stack, i = [root], 0
    while i < len(toks):
        t = toks[i]
        if t == "}":
            stack.pop()
            if not stack:
                raise SilinkError("Liberty: unbalanced '}'")
            i += 1
            continue
        if i + 1 < len(toks) and toks[i + 1] == ":":          # simple attribute
            j = i + 2
            val = []
            while j < len(toks) and toks[j] not in (";", "}"):
                val.append(toks[j])
                j += 1
            stack[-1].attrs[t] = _unquote(" ".join(val))
            i = j + 1 if j < len(toks) and toks[j] == ";" else j
            continue
        if i + 1 < len(toks) and toks[i + 1] == "(":          # group or complex attribute
            j, args = i + 2, []
            while toks[j] != ")":
                if toks[j] != ",":
                    args.append(_unquote(toks[j]))
                j += 1
            j += 1
            if j < len(toks) and toks[j] == "{":
                g = Group(t, args)
                stack[-1].groups.append(g)
                stack.append(g)
                i = j + 1
            else:
                stack[-1].complex[t] = args
                i = j + 1 if j < len(toks) and toks[j] == ";" else j
            continue
        raise SilinkError(f"Liberty: cannot read at token {i} '{t}'")
    if len(stack) != 1:
        raise SilinkError("Liberty: a group is not closed")
    return root


def library(text: str) -> Group:
    root = parse(text)
    lib = root.find("library")
    if lib is None:
        raise SilinkError("Liberty: no library group")
    return lib


def _floats(args: list[str]) -> list[float]:
    return [float(x) for a in args for x in a.replace(",", " ").split()]


def table(lib: Group, t: Group) -> tuple[list[float], list[float], list[list[float]]]:
    """(index_1, index_2, values[i1][i2]) of a table group (cell_rise, rise_power, ...)."""
    tmpl = None
    if t.args:
        tmpl = lib.find("lu_table_template", t.args[0]) or lib.find("power_lut_template", t.args[0])
    i1 = _floats(t.complex.get("index_1") or (tmpl.complex.get("index_1") if tmpl else []) or [])
    i2 = _floats(t.complex.get("index_2") or (tmpl.complex.get("index_2") if tmpl else []) or [])
    flat = _floats(t.complex.get("values", []))
    if not i1:                      # a scalar (template "scalar")
        i1 = [0.0]
    if not i2:                      # a one-dimensional table
        i2 = [0.0]
    if len(flat) != len(i1) * len(i2):
        raise SilinkError(f"Liberty: table {t.name} holds {len(flat)} values for a {len(i1)} x {len(i2)} grid")
    return i1, i2, [flat[k * len(i2):(k + 1) * len(i2)] for k in range(len(i1))]


def lookup(lib: Group, t: Group, x1: float, x2: float) -> float:
    """Bilinear interpolation of a table at (x1, x2) inside its grid (no extrapolation)."""
    i1, i2, v = table(lib, t)
    if len(i1) == 1 and len(i2) == 1:
        return v[0][0]

    def bracket(axis: list[float], x: float) -> tuple[int, float]:
        if not axis[0] <= x <= axis[-1]:
            raise SilinkError(f"Liberty: {x} lies outside the table index {axis}")
        k = max(0, min(len(axis) - 2, next(k for k in range(len(axis) - 1) if x <= axis[k + 1])))
        return k, (x - axis[k]) / (axis[k + 1] - axis[k])
    a, fa = bracket(i1, x1)
    if len(i2) == 1:
        return v[a][0] * (1 - fa) + v[a + 1][0] * fa
    b, fb = bracket(i2, x2)
    return ((1 - fa) * (1 - fb) * v[a][b] + fa * (1 - fb) * v[a + 1][b] + (1 - fa) * fb * v[a][b + 1]
            + fa * fb * v[a + 1][b + 1])
