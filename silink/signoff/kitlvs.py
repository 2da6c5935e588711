"""The kit's LVS (`run_lvs.py`), run and judged complete: the outcome is read from the log, and
only after the run was judged complete. A run that did not complete is retried once in a fresh
run folder (`LvsResult.retried`).

The deck pairs a cell's ports with the layout's pins by name, so it cannot see a schematic whose
.SUBCKT line lists the ports in another order than every positional instance of the cell uses
(a bench, a block netlist, a user's SPICE or CDL). The project's LVS of a cell therefore also
checks that order against the cell's declared pins (`port_order_problem`).
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

from silink.kit import netlist, tech
from silink.signoff.kitdrc import KLAYOUT_FATAL
from silink.signoff.toolrun import (TIMEOUT_S, exit_problems, fatal_lines, kit_script, raise_problems, run_tool,
                                    with_retry)


@dataclass
class LvsResult:
    passed: bool
    outcome: str            # the kit's outcome line, e.g. "Comparison mode: PASS (netlists match)."
    retried: str = ""       # set when the first run did not complete and a fresh run did (a build note)

    def __iter__(self):     # unpacks as (passed, outcome), as kitlvs.lvs returned before
        return iter((self.passed, self.outcome))


# =========================================================================== kit LVS
LVS_OUTCOMES = {"Comparison mode: PASS (netlists match).": True,     # run_lvs.py's evaluate_run_outcome
                "Comparison mode: FAIL (netlists do not match).": False}
LVS_DONE = "LVS Total Run time"                                      # sg13g2.lvs's last log line
LVS_VERDICT = {True: "Congratulations! Netlists match.", False: "ERROR : Netlists don't match"}


def check_lvs_run(run_dir: Path, gds: Path, returncode: int, output: str) -> LvsResult:
    """Did run_lvs.py on `gds` complete in `run_dir`? Exit code 0 (it exits 0 on a mismatch too);
    its own log (lvs_run_*.log) holds its summary's outcome line, and the outcome is PASS or FAIL;
    the deck's log (<layout>.log) holds the deck's last line (LVS_DONE) and the verdict the outcome
    was read from; the .lvsdb and the extracted netlist exist; no log and not its output holds a
    fatal line (KLAYOUT_FATAL). Returns the outcome; raises ToolError listing every problem."""
    problems = re.findall(r"^silink: stopped .*$", output, re.M)      # run_tool stopped it: say so first
    problems += exit_problems("run_lvs.py", returncode)
    stem = os.path.basename(str(gds)).split(".")[0]         # as run_lvs.py names its files
    texts = {"run_lvs.py's output": output}
    own = sorted(run_dir.glob("lvs_run_*.log"))
    outcome = None
    if len(own) != 1:
        problems.append(f"{len(own)} run_lvs.py logs (lvs_run_*.log), not 1")
    for log in own:
        texts[log.name] = log.read_text(errors="replace")
        found = re.findall(r"\|\s*Outcome\s*\|\s*(.*?)\s*\|\s*$", texts[log.name], re.M)
        if not found:
            problems.append(f"{log.name} holds no outcome line ('| Outcome | ... |')")
        elif found[-1] not in LVS_OUTCOMES:
            problems.append(f"{log.name}: the outcome is '{found[-1]}', neither PASS nor FAIL")
        else:
            outcome = found[-1]
    deck_log = run_dir / f"{stem}.log"
    if not deck_log.exists():
        problems.append(f"no log of the LVS deck ({deck_log.name})")
    else:
        texts[deck_log.name] = deck_log.read_text(errors="replace")
        if LVS_DONE not in texts[deck_log.name]:
            problems.append(f"{deck_log.name} lacks the deck's last line '{LVS_DONE} ...'")
        if outcome is not None and LVS_VERDICT[LVS_OUTCOMES[outcome]] not in texts[deck_log.name]:
            problems.append(f"{deck_log.name} lacks '{LVS_VERDICT[LVS_OUTCOMES[outcome]]}'")
    for f in (run_dir / f"{stem}.lvsdb", run_dir / f"{stem}_extracted.cir"):
        if not f.exists() or f.stat().st_size == 0:
            problems.append(f"no {f.name}")
    problems += fatal_lines(KLAYOUT_FATAL, texts, "\n".join(problems))
    raise_problems(f"kit LVS of {stem}", run_dir, problems)
    return LvsResult(LVS_OUTCOMES[outcome], outcome)


def lvs(gds: Path, cdl: Path, top: str, run_dir: Path, run_mode: str | None = None,
        timeout: int = TIMEOUT_S) -> LvsResult:
    """Kit run_lvs.py, judged complete (check_lvs_run; retried once in a fresh folder, see
    LvsResult.retried); PASS only when the log says so. The result unpacks as (passed, outcome).
    `run_mode` ('flat' or 'deep') is passed as --run_mode when given (blocks: 'deep')."""
    def once(d: Path) -> LvsResult:
        rc, out = run_tool([tech.python_exe(), str(kit_script("lvs", "run_lvs.py")), f"--layout={gds}",
                            f"--netlist={cdl}", f"--topcell={top}", f"--run_dir={d}"]
                           + ([f"--run_mode={run_mode}"] if run_mode else []), d, timeout=timeout,
                           fatal=KLAYOUT_FATAL)
        return check_lvs_run(d, gds, rc, out)
    res, note = with_retry(f"kit LVS of {top}", run_dir, once)
    res.retried = note
    return res


# =========================================================================== port order
def port_order_problem(schematic: str, top: str, pins: list[str]) -> str:
    """What is wrong with the .SUBCKT line of `top` in the schematic text, against the cell's
    declared pins in their order (the order a positional instance connects by); '' when it is
    defined once with exactly those ports in that order. Names compare as SPICE does, in any case."""
    found = [ports for name, ports in netlist.subckt_headers(schematic) if name.upper() == top.upper()]
    if len(found) != 1:
        return f"the schematic defines .SUBCKT {top} {len(found)} times, not once"
    got, want = [p.upper() for p in found[0]], [p.upper() for p in pins]
    if got == want:
        return ""
    if sorted(got) != sorted(want):
        missing, extra = sorted(set(want) - set(got)), sorted(set(got) - set(want))
        dup = sorted({p for p in got if got.count(p) > 1})
        parts = ([f"lacks {' '.join(missing)}"] if missing else []) + ([f"has {' '.join(extra)} too"] if extra else [])
        parts += [f"lists {' '.join(dup)} twice"] if dup else []
        return f"the schematic's .SUBCKT {top} ({' '.join(found[0])}) {', '.join(parts)}, against the cell's pins"
    moved = [f"{g} where the cell has {w}" for g, w in zip(found[0], pins) if g.upper() != w.upper()]
    return (f"the schematic's .SUBCKT {top} lists its ports out of the cell's pin order "
            f"({' '.join(found[0])} against {' '.join(pins)}: {', '.join(moved)}); a positional instance "
            f"would connect them crossed, which the kit deck cannot see (it pairs ports by name)")
