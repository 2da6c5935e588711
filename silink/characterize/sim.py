"""ngspice: decks on the kit's models, run in batch, waveforms read back with numpy."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from silink.errors import SilinkError
from silink.kit import corners, tech
from silink.signoff import toolrun

# the kit's model sections (kit.corners.SECTIONS); the CML benches' PVT points: kit.corners.CML
CORNERS = corners.SECTIONS


def vdd(corner: str) -> float:
    """The supply of a CML bench corner (kit.corners.CML: 1.08 V at ss)."""
    return corners.cml(corner).vdd


def header(corner: str, temp: float | None = None) -> str:
    """Model sections and temperature. Without `temp`, `corner` is a CML bench corner (kit.corners.CML:
    its models at its temperature); with it, `corner` names the model sections (kit.corners.SECTIONS)."""
    if temp is None:
        pvt = corners.cml(corner)
        corner, temp = pvt.models, pvt.temp
    if corner not in CORNERS:
        raise SilinkError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    mos, res, cap = CORNERS[corner]
    # rshunt: 1e15 ohm from every node to ground (1 fA at 1 V) lets the initial operating point of
    # the larger extracted netlists converge (without it some start in NaN); it changes no result
    return (f".lib cornerMOSlv.lib {mos}\n.lib cornerRES.lib {res}\n.lib cornerCAP.lib {cap}\n"
            f".temp {temp:g}\n.option rshunt=1e15\n")


def crossings(t: np.ndarray, v: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Times of the rising and of the falling zero crossings of v(t), linearly interpolated."""
    s = np.sign(v)
    idx = np.where(s[:-1] * s[1:] < 0)[0]
    tc = t[idx] - v[idx] * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])
    rising = v[idx + 1] > v[idx]
    return tc[rising], tc[~rising]


def time_average(t: np.ndarray, y: np.ndarray) -> float:
    """The mean of y over the span of t, weighted by time (ngspice's time points bunch at the edges:
    a plain mean of the samples over-weights them)."""
    if len(t) < 2 or t[-1] <= t[0]:
        raise SilinkError("a time average needs a run of more than one time point")
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


def subckt_ports(netlist: Path, name: str) -> list[str]:
    """Port names of `.subckt name` in a netlist (extracted port order differs by tool)."""
    text = netlist.read_text()
    m = re.search(r"^\.subckt\s+%s\s+([^\n]*(?:\n\+[^\n]*)*)" % re.escape(name), text, re.M | re.I)
    if not m:
        raise SilinkError(f"{netlist}: no .subckt {name}")
    return m.group(1).replace("\n+", " ").split()


def instance(inst: str, netlist: Path, name: str, conns: dict[str, str]) -> str:
    """An X line binding ports by name."""
    ports = subckt_ports(netlist, name)
    missing = [p for p in ports if p not in conns]
    extra = [c for c in conns if c not in ports]
    if missing or extra:
        raise SilinkError(f"{name} in {netlist.name}: ports {ports}; unbound {missing}, unknown {extra}")
    return f"X{inst} {' '.join(conns[p] for p in ports)} {name}"


def run(deck: str, workdir: Path, tag: str, signals: list[str]) -> dict[str, np.ndarray]:
    """Run one deck; `signals` are written with wrdata at the simulator's own time points.

    The deck's control section is generated here: `deck` holds the circuit and the analysis
    line (one .tran, .dc or .op). Returns signal -> array, plus the scale column ('time' for a
    transient), only from a run that finished (toolrun.check_ngspice_run; else toolrun.ToolError).
    """
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copy(tech.ngspice_dir() / ".spiceinit", workdir / ".spiceinit")
    data = workdir / f"{tag}.dat"
    if data.exists():
        data.unlink()
    # one thread: ngspice's OpenMP default (2 threads) gains nothing on cells this small and, with
    # many decks running at once, its threads spin-wait: 24 parallel decks took 14 times the CPU
    # time of single-threaded ones (README, "Run time")
    ctrl = ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    params = [x for x in signals if x.startswith("@")]     # device quantities are kept only on request
    if params:
        ctrl.append("save all " + " ".join(params))
    ctrl.append("run")
    ctrl += [f"wrdata {data.name} {' '.join(signals)}", ".endc", ".end", ""]
    (workdir / f"{tag}.sp").write_text(f"* {tag}\n" + deck + "\n".join(ctrl))
    try:
        res = subprocess.run([tech.tool("ngspice"), "-b", f"{tag}.sp"], cwd=workdir, env=tech.tool_env(),
                             capture_output=True, text=True, timeout=900, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as e:
        out = e.stdout.decode(errors="replace") if isinstance(e.stdout, bytes) else (e.stdout or "")
        (workdir / f"{tag}.log").write_text(out)
        raise toolrun.ToolError(f"ngspice deck {tag} did not finish in 900 s (run folder {workdir})") from None
    (workdir / f"{tag}.log").write_text(res.stdout + res.stderr)
    # judged complete (exit code, failure lines, every vector, the whole analysis) before any use
    return toolrun.check_ngspice_run(workdir, tag, deck, res.returncode, res.stdout + res.stderr, data, signals)
