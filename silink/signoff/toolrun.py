"""The one place that decides whether a tool run completed: kit DRC and LVS (signoff.kitdrc,
signoff.kitlvs), Magic extraction (signoff.extraction), ngspice, iverilog/vvp, OpenROAD and
OpenROAD-flow-scripts' GDS merge (signoff.placement).

A tool run counts only when it finished: its exit code, its logs and its outputs all say so. A run
that crashed, stopped early or wrote an error line raises `ToolError` (naming the run folder and
what was missing); it never yields a count of violations, an LVS outcome or waveforms. Exit codes
of the kit scripts do not tell pass/fail: DRC violations are counted from the report database, LVS
is read from the log, and both only after the run was judged complete. A kit DRC or LVS run (both
run KLayout, which sometimes dies) that did not complete is retried once in a fresh run folder
(`with_retry`); the retry is reported (`DrcResult.retried`, `LvsResult.retried`), a second failure
raises.
"""
from __future__ import annotations

import os
import re
import shutil
import signal
import subprocess
import threading
from pathlib import Path
from typing import Callable, TypeVar

from silink.errors import SilinkError
from silink.kit import tech


TIMEOUT_S = 1800        # a kit DRC / LVS run still going after this is stopped (and is a tool error)


class ToolError(SilinkError):
    """A tool run that did not complete: a crash, an error line in a log, a missing or cut output.
    Never a result: no violation count, outcome or waveform comes out of such a run."""


def kit_script(*parts: str) -> Path:
    return tech.kit_path("libs.tech", "klayout", "tech", *parts)


def raise_problems(what: str, run_dir: Path, problems: list[str]) -> None:
    if problems:
        shown = problems[:8] + ([f"... and {len(problems) - 8} more"] if len(problems) > 8 else [])
        raise ToolError(f"{what} did not complete (run folder {run_dir}): " + "; ".join(shown))


def exit_problems(tool: str, returncode: int) -> list[str]:
    """What a run's exit status says is wrong: '<tool> died of signal N' (a crash, a kill), 'exit
    code N', nothing for 0."""
    if returncode < 0:
        return [f"{tool} died of signal {-returncode}"]
    return [f"exit code {returncode}"] if returncode != 0 else []


def fatal_lines(pattern: re.Pattern, texts: dict[str, str], said: str = "") -> list[str]:
    """'<where> says <line>' for the first line of each text that matches `pattern`; a line said
    already (in `said`, or by an earlier text) is not repeated."""
    out, seen = [], set()
    for where, text in texts.items():
        for line in text.splitlines():
            if pattern.search(line):
                key = line.strip()[:160]
                if key not in seen and key not in said:
                    out.append(f"{where} says '{key}'")
                seen.add(key)
                break
    return out


def run_tool(cmd: list[str], run_dir: Path, timeout: int = TIMEOUT_S, fatal: re.Pattern | None = None,
             log_name: str = "run.log", cwd: Path | None = None, unset: tuple[str, ...] = ()) -> tuple[int, str]:
    """Run a tool (a kit script, OpenROAD, KLayout) in its own process group, in `cwd` (default:
    this process's), without the environment variables `unset`; its stdout and stderr go to
    run_dir/log_name. The group is stopped (SIGKILL) when the run exceeds `timeout` or, with `fatal`,
    at the first output line matching it: such a run is a tool error whatever else it does
    (run_drc.py with --mp > 1 would go on through every other table after one crashed). Returns
    (exit code, output); a stopped run gets a 'silink: stopped ...' line at the end of its output."""
    env = tech.tool_env(run_dir / "tmp")
    env["KLAYOUT_HOME"] = str(run_dir / "klayout_home")     # KLayout's own files and crash logs, not $HOME
    for name in unset:
        env.pop(name, None)
    (run_dir / "klayout_home").mkdir(parents=True, exist_ok=True)
    proc = subprocess.Popen(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, env=env, text=True,
                            errors="replace", start_new_session=True, cwd=cwd)
    why: list[str] = []

    def stop(reason: str) -> None:
        if not why:
            why.append(reason)
        try:
            os.killpg(proc.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
    timer = threading.Timer(timeout, stop, [f"did not finish in {timeout} s"])
    timer.start()
    lines = []
    try:
        for line in proc.stdout:
            lines.append(line)
            if fatal is not None and not why and fatal.search(line):
                stop(f"at the first fatal line: {line.strip()[:160]}")
        proc.wait()
    finally:
        timer.cancel()
        proc.stdout.close()
    text = "".join(lines)
    if why:
        text += f"\nsilink: stopped {Path(cmd[1] if len(cmd) > 1 else cmd[0]).name} {why[0]}\n"
    elif proc.returncode < 0:
        text += f"\nsilink: {Path(cmd[0]).name} died of signal {-proc.returncode}\n"
    (run_dir / log_name).write_text(text)
    return proc.returncode, text


T = TypeVar("T")


def fresh_dir(run_dir: Path) -> Path:
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    return run_dir


def retry_dir(run_dir: Path) -> Path:
    """Where the one retry of a run in `run_dir` runs."""
    return run_dir.with_name(run_dir.name + ".retry")


def with_retry(what: str, run_dir: Path, attempt: Callable[[Path], T]) -> tuple[T, str]:
    """attempt(run_dir); on a ToolError once more in a fresh folder (retry_dir). Returns the result
    and a note saying that it took a retry ("" when it did not); a second ToolError names both."""
    again = retry_dir(run_dir)
    if again.exists():
        shutil.rmtree(again)
    try:
        return attempt(fresh_dir(run_dir)), ""
    except ToolError as first:
        try:
            out = attempt(fresh_dir(again))
        except ToolError as second:
            raise ToolError(f"{what} failed twice. First run: {first} Retry: {second}") from None
        return out, f"{what}: the first run did not complete, the retry in {again} did. First run: {first}"


# =========================================================================== ngspice
# What ngspice-45 prints when an analysis did not finish (seen on decks made to fail: a transient
# whose tolerances no step can meet, an operating point that does not converge):
#   doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.58507e-32: trouble with node "b"
#   doAnalyses: OP:  Timestep too small; trouble with node "b"
#   Error: Transient op failed, timestep too small
#   Error: The operating point could not be simulated successfully.
#   Transient solution failed - / DC solution failed -
#   run simulation(s) aborted
#   Error: no such vector v(a)          (wrdata asked for a vector the run did not make)
# and it then exits 1. wrdata still writes what the run reached.
NGSPICE_FATAL = re.compile(r"[Tt]imestep too small|^doAnalyses:|simulation\(s\) aborted|solution failed|"
                           r"could not be simulated|[Nn]o convergence|op failed|no such vector|"
                           r"^Error|[Ss]egmentation|[Ss]ignal \d", re.M)
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


def spice_number(tok: str) -> float:
    """A SPICE number: '8n', '1.2e-08', '10ps', '2meg'."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", tok.strip().lower())
    if not m:
        raise SilinkError(f"not a SPICE number: '{tok}'")
    return float(m.group(1)) * _SCALE.get(m.group(2) or "", 1.0)


def deck_analysis(deck: str) -> tuple[str, tuple[float, ...]]:
    """The deck's one analysis: ('tran', (stop time s,)), ('dc', (start, stop, step)) of a sweep of
    one source, or ('op', ())."""
    found = []
    for line in deck.splitlines():
        tok = line.split()
        kind = tok[0].lower() if tok else ""
        if kind == ".tran":
            if len(tok) < 3:
                raise SilinkError(f"a .tran line without a stop time: '{line}'")
            found.append(("tran", (spice_number(tok[2]),)))
        elif kind == ".op":
            found.append(("op", ()))
        elif kind == ".dc":
            if len(tok) != 5:
                raise SilinkError(f"sim.run judges a .dc sweep of one source only, not '{line}'")
            found.append(("dc", tuple(spice_number(t) for t in tok[2:5])))
        elif kind in (".ac", ".noise", ".tf", ".pz", ".sens", ".disto", ".pss", ".sp"):
            raise SilinkError(f"sim.run judges .tran, .dc and .op decks only, not '{tok[0]}'")
    if len(found) != 1:
        raise SilinkError(f"a deck for sim.run holds one .tran, .dc or .op line, this one {len(found)}")
    return found[0]


def check_ngspice_run(workdir: Path, tag: str, deck: str, returncode: int, log_text: str, data: Path,
                      signals: list[str]) -> dict[str, "np.ndarray"]:
    """Did ngspice finish the deck's analysis? Exit code 0; its log holds no failure line
    (NGSPICE_FATAL); the wrdata file exists, its header names every requested vector, it ends with
    a whole line, every row holds one finite number per column, and the data covers the whole
    analysis: a transient reaches its stop time (to 1 ppm), a .dc sweep runs from its start to its
    stop value (to half a step), an operating point is one row. Returns vector -> array (with the
    scale column); raises ToolError."""
    import numpy as np
    problems = exit_problems("ngspice", returncode)
    problems += fatal_lines(NGSPICE_FATAL, {f"{tag}.log": log_text})
    kind, args = deck_analysis(deck)
    out: dict = {}
    if not data.exists():
        problems.append(f"no data file {data.name}")
    else:
        raw = data.read_text(errors="replace")
        lines = raw.splitlines()
        names = lines[0].split() if lines else []
        if raw and not raw.endswith("\n"):
            problems.append(f"{data.name} ends inside a line (cut)")
        missing = [s for s in signals if s not in names]
        if not names:
            problems.append(f"{data.name} is empty")
        elif missing:
            problems.append(f"{data.name} lacks the vectors {missing}")
        bad = [(i, l) for i, l in enumerate(lines[1:], 2) if len(l.split()) != len(names)]
        if names and bad:
            problems.append(f"{data.name} line {bad[0][0]} holds {len(bad[0][1].split())} fields, "
                            f"not {len(names)}: '{bad[0][1][:80]}'")
        if names and not problems:
            try:
                arr = np.loadtxt(lines[1:], ndmin=2) if len(lines) > 1 else np.zeros((0, len(names)))
            except ValueError as e:
                problems.append(f"{data.name} does not read as numbers: {e}")
            else:
                problems += _coverage(data.name, arr, kind, args)
                if not problems:
                    out = {n: arr[:, i] for i, n in enumerate(names)}
    raise_problems(f"ngspice deck {tag}", workdir, problems)
    return out


def _coverage(name: str, arr, kind: str, args: tuple[float, ...]) -> list[str]:
    """What a wrdata table (rows x columns, scale first) lacks to cover the analysis `kind`."""
    import numpy as np
    if len(arr) == 0:
        return [f"{name} holds no data row"]
    if not np.all(np.isfinite(arr)):
        return [f"{name} holds values that are not finite (nan/inf)"]
    if kind == "op" and len(arr) != 1:
        return [f"{name} holds {len(arr)} rows for an operating point, not 1"]
    if kind == "tran" and arr[-1, 0] < args[0] * (1 - 1e-6):
        return [f"{name} ends at {arr[-1, 0]:.6g} s, before the stop time {args[0]:.6g} s"]
    if kind == "dc" and (abs(arr[0, 0] - args[0]) > abs(args[2]) / 2 or abs(arr[-1, 0] - args[1]) > abs(args[2]) / 2):
        return [f"{name} sweeps {arr[0, 0]:.6g} .. {arr[-1, 0]:.6g}, not {args[0]:.6g} .. {args[1]:.6g}"]
    return []


# =========================================================================== Icarus Verilog
VVP_FATAL = re.compile(r"^(FATAL|ERROR|Error|VVP error|internal error)|[Ss]egmentation", re.M)
VVP_DONE = re.compile(r"\$finish called at", re.M)


def check_iverilog(workdir: Path, model: str, returncode: int, log_text: str, exe: Path) -> None:
    """iverilog compiled the bench: exit code 0 (it writes no file on an error) and the compiled
    bench `exe` whole: a vvp script ('#!' first line) ending with the table Icarus Verilog 13 writes
    last (':file_names <n>;' and n lines of one quoted name each, the last ending the file)."""
    problems = exit_problems("iverilog", returncode)
    if problems and log_text.strip():
        problems[0] += f": {log_text.strip()[:300]}"
    if not exe.is_file():
        problems.append(f"no compiled bench {exe.name}")
    else:
        text = exe.read_text(errors="replace")
        table = list(re.finditer(r"^:file_names (\d+);\n", text, re.M))
        names = text[table[-1].end():].split("\n") if table else []
        if not text.startswith("#!"):
            problems.append(f"{exe.name} is not a vvp script (no '#!' first line)")
        elif not table:
            problems.append(f"{exe.name} lacks its closing ':file_names' table (cut)")
        elif names[-1] != "" or len(names) - 1 != int(table[-1].group(1)) or \
                not all(re.fullmatch(r'\s*".*";', n) for n in names[:-1]):
            problems.append(f"{exe.name}'s ':file_names {table[-1].group(1)};' table is not "
                            f"{table[-1].group(1)} whole name lines ending the file (cut)")
    raise_problems(f"iverilog on {model}", workdir, problems)


def check_vvp(workdir: Path, model: str, returncode: int, log_text: str, rows: list[list[str]], expected: int,
              width: int) -> None:
    """vvp ran the bench to its end: exit code 0, its '$finish called at' line (the bench ends with
    $finish after the last sample), no FATAL/ERROR line, and one sample row per requested sample,
    each of `width` fields: the time and one value (0, 1, x or z) per output."""
    problems = exit_problems("vvp", returncode)
    if not VVP_DONE.search(log_text):
        problems.append("no '$finish called at' line: the bench did not reach its end")
    problems += fatal_lines(VVP_FATAL, {"vvp.log": log_text})
    if len(rows) != expected:
        problems.append(f"{len(rows)} samples, expected {expected}")
    bad = [r for r in rows if len(r) != width or not all(re.fullmatch(r"[01xzXZ]+", v) for v in r[1:])]
    if bad:
        problems.append(f"{len(bad)} sample rows are not a time and {width - 1} values, the first "
                        f"'{' '.join(bad[0])[:80]}'")
    raise_problems(f"vvp on the bench of {model}", workdir, problems)


# =========================================================================== OpenROAD
OPENROAD_FATAL = re.compile(r"\[ERROR|^Error: ", re.M)


def check_openroad(run_dir: Path, returncode: int, log_text: str, done: re.Pattern,
                   outputs: tuple[Path, ...] | list[Path] = ()) -> None:
    """OpenROAD ran its script to the end: exit code 0, no '[ERROR ...]' and no Tcl 'Error: ' line
    (OpenROAD 26Q2 prints e.g. '[ERROR ORD-0001] x.lef does not exist.' then
    'Error: flow.tcl, 2 ORD-0001' and exits 1), the script's own last line (`done`), and every
    file of `outputs` written, a DEF ending with 'END DESIGN', a Verilog netlist with 'endmodule'."""
    problems = exit_problems("openroad", returncode)
    problems += [f"openroad.log says '{l.strip()[:160]}'" for l in log_text.splitlines()
                 if OPENROAD_FATAL.search(l)][:5]
    if not done.search(log_text):
        problems.append(f"openroad.log lacks the script's last line (/{done.pattern}/)")
    for out in outputs:
        end = {".def": "END DESIGN", ".v": "endmodule"}.get(out.suffix)
        if not out.is_file():
            problems.append(f"no {out.name} written")
        elif end and _last_line(out) != end:
            problems.append(f"{out.name} does not end with '{end}' (cut)")
    raise_problems("OpenROAD", run_dir, problems)


def _last_line(path: Path) -> str:
    """The last line of a text file that is not blank, stripped ('' for none)."""
    with path.open("rb") as f:
        f.seek(max(0, f.seek(0, os.SEEK_END) - 4096))
        lines = [l.strip() for l in f.read().decode(errors="replace").splitlines() if l.strip()]
    return lines[-1] if lines else ""


# =========================================================================== OpenROAD-flow-scripts' GDS merge
MERGE_FATAL = re.compile(r"Traceback|ERROR:|Error:|Signal number")
MERGE_START = "[INFO] Reporting cells prior to loading DEF"
MERGE_FAULT = re.compile(r"^\[ERROR\] .*$", re.M)


def check_gds_merge(run_dir: Path, returncode: int, log_text: str, out: Path) -> list[str]:
    """ORFS's util/def2stream.py ran to the end: not killed, its first line, no Python or KLayout
    error line, the merged GDS written, and an exit code equal to its count of '[ERROR] ' lines (it
    exits with that count). Returns those lines (a LEF macro without a GDS cell, an orphan cell):
    faults of the merged library, judged by the caller, not of the run."""
    faults = MERGE_FAULT.findall(log_text)
    problems = [f"klayout died of signal {-returncode}"] if returncode < 0 else []
    if returncode >= 0 and returncode != len(faults):
        problems.append(f"exit code {returncode} for {len(faults)} '[ERROR]' lines")
    problems += [f"merge.log says '{l.strip()[:160]}'" for l in log_text.splitlines() if MERGE_FATAL.search(l)][:5]
    if MERGE_START not in log_text:
        problems.append(f"merge.log lacks def2stream's first line ('{MERGE_START}')")
    if not out.is_file():
        problems.append(f"no merged GDS {out.name} written")
    raise_problems("OpenROAD-flow-scripts' GDS merge (def2stream.py)", run_dir, problems)
    return faults
