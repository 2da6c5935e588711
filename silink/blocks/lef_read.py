"""The library's LEF as the block flow reads it (through views.lef_text, the one LEF reader): the
pin *roles* of the library's cells (`PIN_ROLES`, the one table of accepted pin names) and the
block's supply nets (`SUPPLY_PINS`).
"""
from __future__ import annotations

from silink.errors import SilinkError
from silink.views.lef_text import LefMacro, LefPin, read_lef  # noqa: F401 (read_lef: the block flow's reader)


SUPPLY_PINS = {"VDD": "power", "VSS": "ground", "VBN": "power", "VDDQ": "power"}   # pin name = block net


def signal_pins(mac: LefMacro) -> dict[str, LefPin]:
    """A macro's signal pins: neither USE POWER / GROUND nor one of the block's supply nets."""
    return {n: p for n, p in mac.pins.items() if p.use not in ("POWER", "GROUND") and n not in SUPPLY_PINS}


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
        sig = signal_pins(mac)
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
