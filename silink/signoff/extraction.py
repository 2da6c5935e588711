"""Magic extraction of a cell's layout into the netlist every bench simulates (its run judged
complete: no Magic error line, the netlist written and holding the cell).
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

from silink.kit import tech
from silink.signoff.toolrun import ToolError, exit_problems, fatal_lines, raise_problems


# =========================================================================== Magic extraction
MAGIC_ERRORS = re.compile(r"[Ee]rror|Cannot open|couldn't be read|No such file|Creating new cell|"
                          r"nothing here to extract|[Uu]nknown command|invalid command|[Ss]egmentation|"
                          r"[Ss]ignal \d")


def check_extraction(run_dir: Path, top: str, returncode: int, log_text: str, netlist: Path) -> None:
    """Did Magic extract `top`? Exit code 0 (Magic exits 0 even when it could not read the GDS);
    its log says 'Extracting <top> into <top>.ext:' and 'exttospice finished.' and holds no error
    line (MAGIC_ERRORS: 'Cannot open ...', 'Cell ... couldn't be read', 'Creating new cell',
    'There is nothing here to extract', any 'error'); the netlist holds `.subckt <top>` and its
    `.ends`. Raises ToolError listing every problem."""
    problems = exit_problems("magic", returncode)
    for need in (f"Extracting {top} into {top}.ext:", "exttospice finished."):
        if need not in log_text:
            problems.append(f"extract.log lacks '{need}'")
    problems += fatal_lines(MAGIC_ERRORS, {"extract.log": log_text})
    text = netlist.read_text(errors="replace") if netlist.exists() else ""
    m = re.search(r"^\.subckt %s\b" % re.escape(top), text, re.M)
    if not netlist.exists():
        problems.append(f"no {netlist.name}")
    elif not text.strip():
        problems.append(f"{netlist.name} is empty")
    elif not m:
        problems.append(f"{netlist.name} holds no '.subckt {top}'")
    elif not re.search(r"^\.ends\b", text[m.end():], re.M):
        problems.append(f"{netlist.name}: '.subckt {top}' has no '.ends'")
    raise_problems(f"Magic extraction of {top}", run_dir, problems)


def extract(gds: Path, top: str, run_dir: Path, canonical: bool = False) -> Path:
    """Magic extraction with parasitic capacitance (cthresh 0) into an ngspice subcircuit, judged
    complete by check_extraction.

    `canonical`: Magic writes the parasitic capacitors in an order that changes from run to run
    (same values); the simulator then sums in another order and results move in the 10th digit.
    With canonical=True the capacitor lines are sorted (by their nodes and value) and renumbered,
    so that one layout always gives one netlist text (the tall library's Liberty files are
    compared byte for byte)."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    out = run_dir / f"{top}_pex.spice"
    script = run_dir / "extract.tcl"
    script.write_text("\n".join([
        "drc off", "crashbackups stop", f"gds read {gds}", f"load {top}", "select top cell",
        "extract path .", "extract all", "ext2spice lvs", "ext2spice cthresh 0",
        "ext2spice subcircuit top on", f"ext2spice -o {out.name}", "quit -noprompt", ""]))
    try:
        res = subprocess.run([tech.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(tech.magicrc()),
                              str(script)], cwd=run_dir, env=tech.tool_env(), capture_output=True, text=True,
                             timeout=600, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise ToolError(f"Magic extraction of {top} did not finish in 600 s (run folder {run_dir})") from None
    log = res.stdout + res.stderr
    (run_dir / "extract.log").write_text(log)
    check_extraction(run_dir, top, res.returncode, log, out)
    if canonical:
        out.write_text(_sort_caps(out.read_text()))
    return out


def _sort_caps(text: str) -> str:
    """Capacitor lines `C<n> a b value [...]` of every subcircuit sorted and renumbered C0, C1, ..."""
    lines = text.splitlines()
    out, caps = [], []

    def flush():
        keyed = sorted((sorted(c.split()[1:3]), c.split()[3:]) for c in caps)
        out.extend(" ".join([f"C{i}", *nodes, *rest]) for i, (nodes, rest) in enumerate(keyed))
        caps.clear()
    for line in lines:
        if re.match(r"^C\d+\s", line):
            caps.append(line)
            continue
        flush()
        out.append(line)
    flush()
    return "\n".join(out) + "\n"
