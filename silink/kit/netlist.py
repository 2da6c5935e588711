"""Hand-written schematics: one SPICE subcircuit per cell in device-letter (CDL) form.

The same text is the LVS reference (the kit's KLayout deck reads M/R/C/Q letters) and,
converted by `to_ngspice`, the pre-layout simulation netlist (the kit's ngspice models
are subcircuits and want X). Device sizes are read from it for the layout generators,
so a size is written once: in the schematic.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

from silink.errors import SilinkError

# device letter -> (terminal count, allowed models)
KINDS = {
    "M": (4, {"sg13_lv_nmos", "sg13_lv_pmos"}),
    "R": (3, {"rppd", "rsil", "rhigh"}),
    "C": (2, {"cap_cmim"}),
    "Q": (4, {"npn13G2"}),
}

_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def value(text: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip(), re.I)
    if not m:
        raise SilinkError(f"not a SPICE number: '{text}'")
    return float(m.group(1)) * _SI.get((m.group(2) or "").lower(), 1.0)


@dataclass(frozen=True)
class Device:
    name: str          # as written, with its letter: M1, RL1
    nets: tuple[str, ...]
    model: str
    params: dict = field(hash=False)   # name -> float (SI units)

    @property
    def letter(self) -> str:
        return self.name[0].upper()

    def um(self, key: str) -> float:
        """A length parameter in um."""
        return self.params[key] * 1e6


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device]
    text: str           # the hand-written source, unchanged

    def device(self, name: str) -> Device:
        for d in self.devices:
            if d.name == name:
                return d
        raise SilinkError(f"{self.name}: schematic has no device '{name}'")

    def nets(self) -> set[str]:
        return {n for d in self.devices for n in d.nets}


def _join_continuations(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subckt_headers(text: str) -> list[tuple[str, list[str]]]:
    """(name, ports) of every .SUBCKT line of a SPICE or CDL text, in order (continuation lines
    joined, comments and `$` tails dropped, as `parse` reads them)."""
    return [(t[1], t[2:]) for t in (line.split() for line in _join_continuations(text))
            if t[0].lower() == ".subckt" and len(t) > 1]


def parse(text: str) -> Subckt:
    """Parse one .SUBCKT of device-letter SPICE."""
    sub: Subckt | None = None
    for line in _join_continuations(text):
        toks = line.split()
        head = toks[0].lower()
        if head == ".subckt":
            sub = Subckt(toks[1], toks[2:], [], text)
            continue
        if head == ".ends":
            break
        if sub is None:
            raise SilinkError(f"schematic line outside .SUBCKT: '{line}'")
        letter = toks[0][0].upper()
        if letter not in KINDS:
            raise SilinkError(f"{sub.name}: device '{toks[0]}' has no LVS letter (M, R, C, Q)")
        nterm, models = KINDS[letter]
        pos = [t for t in toks[1:] if "=" not in t]
        kv = [t for t in toks[1:] if "=" in t]
        if len(pos) != nterm + 1 or pos[nterm] not in models:
            raise SilinkError(f"{sub.name}: cannot read device line '{line}'")
        params = {k.lower(): value(v) for k, v in (t.split("=", 1) for t in kv)}
        sub.devices.append(Device(toks[0], tuple(pos[:nterm]), pos[nterm], params))
    if sub is None:
        raise SilinkError("schematic holds no .SUBCKT")
    return sub


def _fmt(v: float) -> str:
    return f"{v:.6g}"


def to_ngspice(sub: Subckt) -> str:
    """The same circuit with X instances of the kit's model subcircuits."""
    out = [f".subckt {sub.name} {' '.join(sub.ports)}"]
    for d in sub.devices:
        ps = " ".join(f"{k}={_fmt(v)}" for k, v in d.params.items())
        out.append(f"X{d.name} {' '.join(d.nets)} {d.model} {ps}")
    out.append(f".ends {sub.name}")
    return "\n".join(out) + "\n"
