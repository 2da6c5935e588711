"""ngspice for the independent bench: decks whose results are `.meas` lines, read from the log.

A deck is its circuit, one analysis line and its `.meas` lines; nothing else is added but the kit's
model sections (`header`). Each run has a folder of its own, one thread (a `.spiceinit` that
sources the kit's and sets num_threads=1), and counts only when it finished: exit code 0, no
failure line (toolrun.NGSPICE_FATAL), and a value for every `.meas` the deck names (a `.meas`
that found no crossing is an error, never a figure). A deck whose text was run before in this
process is not run again.
"""
from __future__ import annotations

import hashlib
import re
import subprocess
import threading
from pathlib import Path

from silink.errors import SilinkError
from silink.kit import corners, tech
from silink.signoff import toolrun

_MEAS = re.compile(r"^\s*\.meas(?:ure)?\s+(?:tran|dc|ac|op)\s+(\S+)", re.I | re.M)
_VALUE = re.compile(r"^(\S+)\s+=\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", re.M)
TIMEOUT_S = 900
# deck text -> results: a deck run once in a process is not run again (a comparison against a damaged
# copy of a table re-uses every deck whose text it does not change)
_DONE: dict[str, dict[str, float]] = {}
_LOCK = threading.Lock()


def header(model_corner: str, temp: float) -> str:
    """The kit's model sections of a model corner (kit.corners.SECTIONS) at `temp` degrees C."""
    if model_corner not in corners.SECTIONS:
        raise SilinkError(f"unknown model corner '{model_corner}' (known: {', '.join(corners.SECTIONS)})")
    mos, res, cap = corners.SECTIONS[model_corner]
    return (f".lib cornerMOSlv.lib {mos}\n.lib cornerRES.lib {res}\n.lib cornerCAP.lib {cap}\n.temp {temp:g}\n"
            f".option rshunt=1e15\n")


def subckt_ports(path: Path, name: str) -> list[str]:
    """The ports of `.subckt name` in a netlist (continuation lines joined, parameters left out)."""
    lines = Path(path).read_text().splitlines()
    for i, line in enumerate(lines):
        toks = line.split()
        if len(toks) >= 2 and toks[0].lower() == ".subckt" and toks[1] == name:
            ports = toks[2:]
            for nxt in lines[i + 1:]:
                if not nxt.startswith("+"):
                    break
                ports += nxt[1:].split()
            return [p for p in ports if "=" not in p]
    raise SilinkError(f"{path} holds no .subckt {name}")


def measure_names(deck: str) -> list[str]:
    return [m.group(1).lower() for m in _MEAS.finditer(deck)]


def run(deck: str, workdir: Path, tag: str) -> dict[str, float]:
    """Run one deck in `workdir`; returns every `.meas` result by (lower-case) name, or raises
    toolrun.ToolError naming the run folder and what failed."""
    names = measure_names(deck)
    if not names:
        raise SilinkError(f"deck {tag} holds no .meas line")
    key = hashlib.sha256(deck.encode()).hexdigest()
    with _LOCK:
        if key in _DONE:
            return dict(_DONE[key])
    workdir.mkdir(parents=True, exist_ok=True)
    kit_init = tech.ngspice_dir() / ".spiceinit"
    (workdir / ".spiceinit").write_text(kit_init.read_text() + "\nset num_threads=1\n")
    (workdir / f"{tag}.sp").write_text(f"* {tag}\n{deck.rstrip()}\n.end\n")
    try:
        res = subprocess.run([tech.tool("ngspice"), "-b", f"{tag}.sp"], cwd=workdir, env=tech.tool_env(),
                             capture_output=True, text=True, timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise toolrun.ToolError(f"ngspice deck {tag} did not finish in {TIMEOUT_S} s (run folder {workdir})") from None
    log = res.stdout + res.stderr
    (workdir / f"{tag}.log").write_text(log)
    problems = toolrun.exit_problems("ngspice", res.returncode)
    problems += toolrun.fatal_lines(toolrun.NGSPICE_FATAL, {f"{tag}.log": log})
    got = {m.group(1).lower(): float(m.group(2)) for m in _VALUE.finditer(log)}
    missing = [n for n in names if n not in got]
    if missing:
        problems.append(f".meas without a value: {', '.join(missing[:5])}" + (" ..." if len(missing) > 5 else ""))
    toolrun.raise_problems(f"ngspice deck {tag}", workdir, problems)
    out = {n: got[n] for n in names}
    with _LOCK:
        _DONE[key] = out
    return dict(out)
