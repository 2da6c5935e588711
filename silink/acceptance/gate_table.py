"""Every gate of the project by name: the static ones and each registered cell's own
(`registry()`), and their table (`python -m silink gates`, `table_md`).
"""
from __future__ import annotations

from silink import libraries
from silink.limits.gate import Gate
from silink.limits.gates import STATIC, cell_gates


def registry() -> dict[str, Gate]:
    """Every gate: the static ones and each registered cell's own (silink.libraries), by name."""
    out: dict[str, Gate] = {}
    for g in list(STATIC) + [g for c in libraries.CELLS.values() for g in cell_gates(c())]:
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
