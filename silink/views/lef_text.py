"""Reading LEF text: sites and macros (class, ORIGIN, FOREIGN, SIZE, site, pins and their shapes).

The one LEF reader of the project: the LEF pin check (views.abstract) and the block flow
(blocks.lef_read) both read through it.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

NUM = r"-?\d+(?:\.\d*)?"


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
    size_given: bool = False                       # a SIZE statement was read
    origin: tuple[float, float] | None = None      # ORIGIN x y (None: no statement)
    foreign: tuple[str, float, float] | None = None   # FOREIGN cell x y (None: no statement)
    pins: dict[str, LefPin] = field(default_factory=dict)


def read_lef_text(text: str) -> tuple[dict[str, LefMacro], dict[str, tuple[float, float]]]:
    """Macros and sites of one LEF text."""
    text = re.sub(r"#.*", "", text)
    macros: dict[str, LefMacro] = {}
    sites: dict[str, tuple[float, float]] = {}
    for name, body in re.findall(r"^\s*SITE\s+(\S+)\s*\n(.*?)^\s*END\s+\1(?=\s)", text, re.S | re.M):
        m = re.search(rf"SIZE\s+({NUM})\s+BY\s+({NUM})", body)
        if m:
            sites[name] = (float(m.group(1)), float(m.group(2)))
    for name, body in re.findall(r"^\s*MACRO\s+(\S+)\s*\n(.*?)^\s*END\s+\1(?=\s)", text, re.S | re.M):
        mac = LefMacro(name)
        head = re.split(r"^\s*(?:PIN|OBS)\b", body, maxsplit=1, flags=re.M)[0]
        if m := re.search(r"CLASS\s+([^;]+);", head):
            mac.cls = " ".join(m.group(1).split())
        if m := re.search(rf"SIZE\s+({NUM})\s+BY\s+({NUM})", head):
            mac.width, mac.height, mac.size_given = float(m.group(1)), float(m.group(2)), True
        if m := re.search(r"^\s*SITE\s+(\S+)", head, re.M):
            mac.site = m.group(1)
        if m := re.search(rf"^\s*ORIGIN\s+({NUM})\s+({NUM})\s*;", head, re.M):
            mac.origin = (float(m.group(1)), float(m.group(2)))
        if m := re.search(rf"^\s*FOREIGN\s+(\S+)(?:\s+({NUM})\s+({NUM}))?[^;]*;", head, re.M):
            mac.foreign = (m.group(1), float(m.group(2) or 0), float(m.group(3) or 0))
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


def read_lef(paths: list[Path]) -> tuple[dict[str, LefMacro], dict[str, tuple[float, float]]]:
    """Macros and sites of LEF files (a later file's macro of the same name replaces an earlier one)."""
    macros: dict[str, LefMacro] = {}
    sites: dict[str, tuple[float, float]] = {}
    for path in paths:
        m, s = read_lef_text(Path(path).read_text())
        macros.update(m)
        sites.update(s)
    return macros, sites
