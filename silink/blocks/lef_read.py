"""LEF reading for the block flow: macros, their pins and sites, and the pin *roles* of the
library's cells (`PIN_ROLES`, the one table of accepted pin names; `SUPPLY_PINS`, the block's
supply nets).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from silink.errors import SilinkError


SUPPLY_PINS = {"VDD": "power", "VSS": "ground", "VBN": "power", "VDDQ": "power"}   # pin name = block net


# ---------------------------------------------------------------------------------------------
# LEF reading

@dataclass
class LefPin:
    name: str
    direction: str = "INPUT"
    use: str = "SIGNAL"
    shapes: list[tuple[str, float, float, float, float]] = field(default_factory=list)


@dataclass
class LefMacro:
    name: str
    cls: str = ""
    width: float = 0.0
    height: float = 0.0
    site: str = ""
    pins: dict[str, LefPin] = field(default_factory=dict)

    @property
    def signal_pins(self) -> dict[str, LefPin]:
        return {n: p for n, p in self.pins.items() if p.use not in ("POWER", "GROUND") and n not in SUPPLY_PINS}


def read_lef(paths: list[Path]) -> tuple[dict[str, LefMacro], dict[str, tuple[float, float]]]:
    """Macros and sites of LEF files (only what the flow needs: class, size, site, pins)."""
    macros: dict[str, LefMacro] = {}
    sites: dict[str, tuple[float, float]] = {}
    for path in paths:
        text = re.sub(r"#.*", "", Path(path).read_text())
        for name, body in re.findall(r"^\s*SITE\s+(\S+)\s*\n(.*?)^\s*END\s+\1(?=\s)", text, re.S | re.M):
            m = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body)
            if m:
                sites[name] = (float(m.group(1)), float(m.group(2)))
        for name, body in re.findall(r"^\s*MACRO\s+(\S+)\s*\n(.*?)^\s*END\s+\1(?=\s)", text, re.S | re.M):
            mac = LefMacro(name)
            head = re.split(r"^\s*(?:PIN|OBS)\b", body, maxsplit=1, flags=re.M)[0]
            if m := re.search(r"CLASS\s+([^;]+);", head):
                mac.cls = " ".join(m.group(1).split())
            if m := re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", head):
                mac.width, mac.height = float(m.group(1)), float(m.group(2))
            if m := re.search(r"^\s*SITE\s+(\S+)", head, re.M):
                mac.site = m.group(1)
            for pname, pbody in re.findall(r"^\s*PIN\s+(\S+)\s*\n(.*?)^\s*END\s+\1(?=\s)", body, re.S | re.M):
                pin = LefPin(pname)
                if m := re.search(r"DIRECTION\s+(\w+)", pbody):
                    pin.direction = m.group(1).upper()
                if m := re.search(r"USE\s+(\w+)", pbody):
                    pin.use = m.group(1).upper()
                layer = None
                for line in pbody.splitlines():
                    tok = line.replace(";", " ").split()
                    if tok and tok[0] == "LAYER":
                        layer = tok[1]
                    elif tok and tok[0] == "RECT" and layer:
                        pin.shapes.append((layer, *map(float, tok[1:5])))
                mac.pins[pname] = pin
            macros[name] = mac
    return macros, sites


# ---------------------------------------------------------------------------------------------
# pin roles: the block is described with roles; the LEF says which pin plays each role.
# Each role lists the accepted pin names, first match wins (case-sensitive): renaming a pin of a
# cell is one edit here. A role of a single-input (single-output) cell may also be left to the
# direction: "in" / "out" resolve to the only input / output signal pin when no name matches.

def _bits(base: str, n: int) -> dict[str, tuple[str, ...]]:
    return {f"{base.lower()}{i}": (f"{base}{i}", f"{base}[{i}]", f"{base}<{i}>") for i in range(n)}


PIN_ROLES: dict[str, dict[str, tuple[str, ...]]] = {
    "tall_inv_1": {"in": ("A",), "out": ("Y", "ZN", "OUT")},
    "tall_buf_1": {"in": ("A",), "out": ("X", "Y", "Z", "OUT")},
    "tall_tiehi": {"out": ("L_HI", "HI", "Y", "OUT")},
    "tall_tielo": {"out": ("L_LO", "LO", "Y", "OUT")},
    "tall_dco_cs": {"en": ("EN",), **_bits("C", 3), "out": ("OUT", "Y", "CK")},
    "tall_tdc_dl": {"in": ("IN", "A"), "out": ("OUT", "Y"), "clk": ("CLK", "CK"), "q": ("Q",)},
    "tall_tdc_vn": {"ins": ("INS",), "inf": ("INF",), "outs": ("OUTS",), "outf": ("OUTF",), "q": ("Q",)},
    "tall_arb": {"a": ("A",), "b": ("B",), "q": ("Q",), "qb": ("QB", "Q_N", "QN")},
    "tall_dff_samp": {"d": ("D",), "clk": ("CLK", "CK"), "q": ("Q",)},
    "tall_div2": {"clk": ("CLK", "CK"), "q": ("Q",)},
}


def resolve_pins(macros: dict[str, LefMacro], cells: list[str] | None = None) -> dict[str, dict[str, str]]:
    """cell -> role -> LEF pin name, for every cell the block uses (or `cells`); one error lists every miss."""
    out: dict[str, dict[str, str]] = {}
    errors = []
    for cell, roles in PIN_ROLES.items():
        if cells is not None and cell not in cells:
            continue
        mac = macros.get(cell)
        if mac is None:
            errors.append(f"{cell}: not in the library LEF")
            continue
        sig = mac.signal_pins
        out[cell] = {}
        for role, names in roles.items():
            pin = next((n for n in names if n in sig), None)
            if pin is None and role in ("in", "out"):
                want = "INPUT" if role == "in" else "OUTPUT"
                cand = [n for n, p in sig.items() if p.direction == want]
                pin = cand[0] if len(cand) == 1 else None
            if pin is None:
                errors.append(f"{cell}: no pin for role '{role}' (accepted {list(names)}; LEF pins {sorted(mac.pins)})")
            else:
                out[cell][role] = pin
    if errors:
        raise SilinkError("library LEF does not match the block's pin roles (edit lef_read.PIN_ROLES):\n  "
                          + "\n  ".join(errors))
    return out
