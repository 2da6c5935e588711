"""Stimuli of the function benches and the behavioural model's expected outputs.

A `Stimulus` gives, for each logical input, the times at which it takes each value (PRBS data,
clocks, the selector's serializer pattern); `model_samples` runs a Verilog model on the same
events in Icarus Verilog and returns its outputs 1 ps before each sample. Both the CML function
benches (characterize.cml_function) and the tall ones (characterize.tall_function) use them.
"""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from silink.kit import tech
from silink.signoff import toolrun

PS = 1e-12


@dataclass
class Stimulus:
    events: dict[str, list[tuple[float, int]]]     # logical input -> [(time, value)], one at t = 0
    stop: float
    period: float                                   # the pattern's unit interval (for reporting)
    skip: float = 0.0                               # no comparison before this time
    samples: list[float] | None = None              # when to compare; default: before every event


# --------------------------------------------------------------------------- stimulus helpers
def prbs7(n: int, seed: int = 0x5A) -> list[int]:
    """The first n bits of x^7 + x^6 + 1 from `seed`: a fixed, reproducible data pattern."""
    s, out = seed & 0x7F or 1, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out.append(b)
    return out


def clock(period: float, cycles: int, start_high: bool = False) -> list[tuple[float, int]]:
    """A clock of `cycles` periods: rising edges at k * period (k >= 1), falling half a period later."""
    ev = [(0.0, 1 if start_high else 0)]
    for k in range(1, cycles + 1):
        ev += [(k * period, 1), (k * period + period / 2, 0)]
    return ev


def bits(period: float, phase: float, seq: list[int]) -> list[tuple[float, int]]:
    """Bit k of seq applied from (k + phase) * period; bit 0 from t = 0."""
    return [(0.0 if k == 0 else (k + phase) * period, b) for k, b in enumerate(seq)]


# --------------------------------------------------------------------------- the two simulators
def pwl(events: list[tuple[float, int]], hi: float, lo: float, edge: float, invert: bool) -> str:
    pts = []
    for i, (t, v) in enumerate(events):
        level = (lo if v else hi) if invert else (hi if v else lo)
        if i == 0:
            pts.append((0.0, level))
            continue
        prev = (lo if events[i - 1][1] else hi) if invert else (hi if events[i - 1][1] else lo)
        pts += [(t, prev), (t + edge, level)]
    return "PWL(" + " ".join(f"{t:.6g} {v:.4f}" for t, v in pts) + ")"


def sample_times(stim: Stimulus) -> np.ndarray:
    if stim.samples is not None:
        return np.array(sorted(t for t in stim.samples if t > stim.skip))
    ts = sorted({t for ev in stim.events.values() for t, _ in ev if t > stim.skip} | {stim.stop})
    return np.array(ts)


def model_samples(model: Path, module: str, ins: list[str], outs: list[str], events: dict, samples,
                  workdir: Path, params: str = "") -> dict[str, list[str]]:
    """Icarus Verilog: `module` of file `model` (instance parameters `params`, e.g. "#(.INIT(1'b0))"),
    inputs driven by `events` (input -> [(time s, value)]); its outputs 1 ps before each sample."""
    workdir.mkdir(parents=True, exist_ok=True)
    acts: list[tuple[int, int, str]] = []           # time ps, order, statement
    for name, ev in events.items():
        for t, v in ev:
            acts.append((round(t / PS), 1, f"{name} = 1'b{v};"))
    fmt = " ".join(["%0t"] + ["%b"] * len(outs))
    for t in samples:
        acts.append((max(0, round(t / PS) - 1), 0, f'$display("{fmt}", $time, {", ".join(outs)});'))
    acts.sort()
    body, now = [], 0
    for t, _, stmt in acts:
        if t > now:
            body.append(f"    #{t - now};")
            now = t
        body.append("    " + stmt)
    tb = ["`timescale 1ps/1fs", "module tb;"]
    if ins:
        tb.append(f"  reg {', '.join(ins)};")
    tb += [f"  wire {', '.join(outs)};",
           f"  {module}{params} dut ({', '.join(f'.{n}({n})' for n in ins + outs)});",
           "  initial begin", *body, "    $finish;", "  end", "endmodule", ""]
    (workdir / "tb.v").write_text("\n".join(tb))
    exe = workdir / "tb.vvp"
    exe.unlink(missing_ok=True)         # an earlier run's bench is not this one's
    r = subprocess.run([tech.tool("iverilog"), "-g2012", "-o", str(exe), str(model), str(workdir / "tb.v")],
                       env=tech.tool_env(), capture_output=True, text=True, timeout=300,
                       stdin=subprocess.DEVNULL)
    (workdir / "iverilog.log").write_text(r.stdout + r.stderr)
    toolrun.check_iverilog(workdir, model.name, r.returncode, r.stdout + r.stderr, exe)
    r = subprocess.run([tech.tool("vvp"), "-n", str(exe)], env=tech.tool_env(), capture_output=True,
                       text=True, timeout=300, stdin=subprocess.DEVNULL)
    (workdir / "vvp.log").write_text(r.stdout + r.stderr)
    rows = [l.split() for l in r.stdout.splitlines() if re.match(r"^\d+ ", l)]
    # judged complete: exit code, the bench's $finish reached, no FATAL/ERROR line, every sample whole
    toolrun.check_vvp(workdir, model.name, r.returncode, r.stdout + r.stderr, rows, len(samples), 1 + len(outs))
    return {o: [row[1 + i].lower() for row in rows] for i, o in enumerate(outs)}


def clocked(period: float, n: int, phase: float, skip: int = 2) -> Stimulus:
    """A clock CK (rising at k T) and PRBS data D changing at (k + phase) T."""
    return Stimulus({"CK": clock(period, n), "D": bits(period, phase, prbs7(n + 1))},
                    stop=(n + 0.95) * period, period=period, skip=skip * period)


def alternating(period: float, names: list[str], n: int = 12) -> Stimulus:
    """Combinational stimulus: input i takes a new PRBS bit every period, at phase i / len(names),
    so each output change has one cause (and a delay per input); compared before every event."""
    events = {name: bits(period, i / len(names), prbs7(n + 1, seed=0x5A + 17 * i))
              for i, name in enumerate(names)}
    return Stimulus(events, stop=(n + 0.95) * period, period=period, skip=period)


def serializer(period: float, sel: str, first: str, second: str, n: int = 12) -> Stimulus:
    """A 2:1 selector as it serves in a multiplexer: `sel` is a clock of `period`; `first` (taken
    while sel is high) changes while sel is low and `second` while sel is high. Output bits last
    half a period; they are compared at their ends, i.e. just before each edge of sel."""
    events = {sel: clock(period, n),
              first: bits(period, 0.75, prbs7(n + 1, seed=0x5A)),
              second: bits(period, 0.25, prbs7(n + 1, seed=0x33))}
    edges = [t for t, _ in events[sel][1:]] + [(n + 1) * period]
    return Stimulus(events, stop=(n + 1) * period + 1e-12, period=period, skip=2 * period, samples=edges)


def compared_text(samples: dict[str, int], model: str, where: str, errs: list[str]) -> str:
    """A function check's detail: "96 samples against tall_arb.v (Q 48, QB 48) <where>", then, when a
    sample is wrong, "; 48 mismatches (Q 0, QB 48), first: <the first>" (each mismatch "<output> at ...")."""
    def each(counts: dict[str, int]) -> str:
        return ", ".join(f"{o} {k}" for o, k in counts.items())
    named = [e.split(" ", 1)[0] for e in errs]
    wrong = f"; {len(errs)} mismatches ({each({o: named.count(o) for o in samples})}), first: {errs[0]}" if errs else ""
    return f"{sum(samples.values())} samples against {model} ({each(samples)}) {where}{wrong}"
