"""The one technology module: kit paths, layers and rules, all read from the kit itself.

Nothing here is a copy of a kit number: layers come from the kit's KLayout layer
properties (sg13g2.lyp), rules from the DRC deck's rule table
(sg13g2_tech_default.json), device limits from the Magic generators' defaults.
"""
from __future__ import annotations

import functools
import importlib.util
import json
import os
import re
import shutil
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

from silink.errors import SilinkError

PDK_NAME = "ihp-sg13g2"
DBU = 0.001  # um per database unit; the kit's grid (0.005 um) is a multiple


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SilinkError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
    kit = Path(root) / PDK_NAME
    if not (kit / "libs.tech").is_dir():
        raise SilinkError(f"the IHP SG13G2 kit is missing: no {kit}/libs.tech (PDK_ROOT={root})")
    return kit


def kit_path(*parts: str) -> Path:
    p = pdk_root().joinpath(*parts)
    if not p.exists():
        raise SilinkError(f"kit file missing: {p}")
    return p


def tool_env(tmpdir: Path | None = None) -> dict:
    """Environment for every tool call: the shell may say PDK=sky130A.

    `tmpdir` gives the call a temporary folder of its own: the kit's PCell library writes
    preprocessed modules to fixed names in the temporary folder, so parallel KLayout runs
    sharing one would remove each other's files.
    """
    env = dict(os.environ)
    if tmpdir is not None:
        tmpdir.mkdir(parents=True, exist_ok=True)
        env["TMPDIR"] = str(tmpdir)
    env["PDK"] = PDK_NAME
    env["PDK_ROOT"] = str(pdk_root().parent)
    env["KLAYOUT_PATH"] = str(kit_path("libs.tech", "klayout"))
    return env


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise SilinkError(f"required tool '{name}' is not on PATH")
    return path


def cores() -> int:
    """Cores this process may run on (its affinity: under `taskset -c 0,1` that is 2, where
    os.cpu_count() still says every core of the machine)."""
    return len(os.sched_getaffinity(0)) or 1


def python_exe() -> str:
    """The Python that runs the kit's run_drc.py / run_lvs.py: the project's own (the one running
    this code), which has klayout by construction on both of the Makefile's paths (a system python3
    with klayout and numpy, or the project's venv). $PYTHON_EXE is not used: the venv path would
    otherwise run the kit scripts on another Python than the one checked by `make env`."""
    return sys.executable


@functools.lru_cache(maxsize=None)
def layers() -> dict[str, tuple[int, int]]:
    """Kit layer names ('Metal1.drawing', 'Metal1.pin', ...) -> (layer, datatype)."""
    tree = ET.parse(kit_path("libs.tech", "klayout", "tech", "sg13g2.lyp"))
    out: dict[str, tuple[int, int]] = {}
    for props in tree.iter("properties"):
        name, src = props.findtext("name"), props.findtext("source")
        if not name or not src:
            continue
        m = re.match(r"\s*(\d+)/(\d+)", src)
        if m:
            out.setdefault(name.strip(), (int(m.group(1)), int(m.group(2))))
    return out


def layer(name: str) -> tuple[int, int]:
    """'Metal1' means 'Metal1.drawing'."""
    key = name if "." in name else name + ".drawing"
    try:
        return layers()[key]
    except KeyError:
        raise SilinkError(f"unknown kit layer '{name}'") from None


@functools.lru_cache(maxsize=None)
def rules() -> dict[str, float]:
    path = kit_path("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
    return json.loads(path.read_text())["drc_rules"]


def rule(name: str) -> float:
    try:
        return float(rules()[name])
    except KeyError:
        raise SilinkError(f"unknown kit rule '{name}'") from None


@functools.lru_cache(maxsize=None)
def magic_defaults(device: str) -> dict[str, str]:
    """The defaults dict of sg13g2::<device>_defaults, read from the kit's Tcl source."""
    for tcl in sorted(kit_path("libs.tech", "magic").glob("ihp-sg13g2-*.tcl")):
        m = re.search(r"proc sg13g2::%s_defaults \{\} \{\s*return \{(.*?)\}\s*\}" % re.escape(device),
                      tcl.read_text(), re.S)
        if m:
            toks = m.group(1).replace("\\\n", " ").split()
            # values may be braced lists ({sg13_lv_nmos sg13_hv_nmos}); keep scalars only
            out, i = {}, 0
            while i + 1 < len(toks):
                k, v = toks[i], toks[i + 1]
                if v.startswith("{"):
                    while not toks[i + 1].endswith("}"):
                        i += 1
                    out[k] = None
                else:
                    out[k] = v
                i += 2
            return out
    raise SilinkError(f"the kit has no Magic generator for device '{device}'")


def magicrc() -> Path:
    return kit_path("libs.tech", "magic", "ihp-sg13g2.magicrc")


def ngspice_dir() -> Path:
    return kit_path("libs.tech", "ngspice")


def um(x: float) -> int:
    """um -> database units, on the kit grid."""
    return int(round(x / DBU))


REQUIRED_TOOLS = ("magic", "klayout", "ngspice", "iverilog", "vvp")

# OpenROAD-flow-scripts, as a user of the library runs it: its ihp-sg13g2 platform (technology LEF,
# KLayout technology and layer map) and its GDS merge (util/def2stream.py)
ORFS_PLATFORM = "ihp-sg13g2"
ORFS_FILES = {"tech_lef": ("platforms", ORFS_PLATFORM, "lef", "sg13g2_tech.lef"),
              "lyt": ("platforms", ORFS_PLATFORM, "sg13g2.lyt"),
              "map": ("platforms", ORFS_PLATFORM, "sg13g2.map"),
              "def2stream": ("util", "def2stream.py"),
              "generate_lyt": ("util", "generate_klayout_tech.py")}


def orfs_file(key: str) -> Path:
    """A file of OpenROAD-flow-scripts' flow folder ($FLOW_HOME), by its key in ORFS_FILES."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise SilinkError("FLOW_HOME is not set: point it at OpenROAD-flow-scripts' flow folder (the LEF views "
                          "are checked in its ihp-sg13g2 platform and GDS merge)")
    p = Path(home).joinpath(*ORFS_FILES[key])
    if not p.is_file():
        raise SilinkError(f"OpenROAD-flow-scripts file missing: {p} (FLOW_HOME={home})")
    return p


def check_environment() -> list[str]:
    """Fail with one clear message if the kit or a tool is missing; else describe what was found."""
    kit = pdk_root()
    for part in (("libs.tech", "klayout", "tech", "drc", "run_drc.py"),
                 ("libs.tech", "klayout", "tech", "lvs", "run_lvs.py"),
                 ("libs.tech", "magic", "ihp-sg13g2.magicrc"),
                 ("libs.tech", "ngspice", ".spiceinit")):
        kit_path(*part)
    lines = [f"kit: {kit}"]
    for t in REQUIRED_TOOLS:
        lines.append(f"{t}: {tool(t)}")
    missing = [m for m in ("klayout.db", "numpy") if importlib.util.find_spec(m.split(".")[0]) is None]
    if missing:
        raise SilinkError(f"the project's Python {python_exe()} lacks {', '.join(missing)}: "
                          "run `make` (it makes .venv with the pinned packages of requirements.txt)")
    lines.append(f"python (the project's and the kit scripts'): {python_exe()}")
    lines.append(f"openroad: {tool('openroad')}")
    lines.append(f"OpenROAD-flow-scripts: {orfs_file('def2stream').parent.parent} (platform {ORFS_PLATFORM}: "
                 + ", ".join(orfs_file(k).name for k in ORFS_FILES) + ")")
    return lines
