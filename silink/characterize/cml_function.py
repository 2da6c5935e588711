"""Function benches for CML logic cells, checked sample by sample against a Verilog model.

A cell names its differential ports (`Port`) and gives a stimulus: for each logical input the
times at which it takes each value. The same events drive
  - ngspice: ideal differential PWL sources at the port's CML level into the extracted cell,
    every output loaded by one extracted cml_buf plus the stated wire capacitance, the cell
    on its own supply so its current is measured, one extracted cml_bias for VBN;
  - Icarus Verilog: the cell's behavioural model `<cell>.v` (module named as the cell, ports
    named as the logical ports).
Outputs are compared at the end of every stable interval, i.e. just before each input event
(and at the end of the run), skipping samples where the model still says x; every output must be
compared at least once in every run (function_check).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from silink.characterize import sim, stimuli
from silink.characterize.bench import RATE_CORNERS, Measured, max_rate_ghz, over_corners
from silink.characterize.cml_bench import swing_check
from silink.characterize.stimuli import PS, Stimulus, compared_text, model_samples, pwl, sample_times
from silink.cml import levels
from silink.kit import tech
from silink.limits import gate, gates
from silink.limits.gate import Check


@dataclass(frozen=True)
class Port:
    name: str           # logical name, as in the Verilog model
    p: str              # pin carrying the true signal
    n: str              # pin carrying its complement; "" for a single-ended CMOS output
    level: int = 1


CMOS_FANOUT = 4         # a CMOS output drives this many of the kit's sg13g2_inv_1 (read-only reference)


@dataclass
class Run:
    sample_t: np.ndarray
    expected: dict[str, list[str]]                  # output -> '0'/'1'/'x' per sample
    vdiff: dict[str, np.ndarray]                    # output -> differential voltage at each sample
    supply_ua: float
    # input -> {"rise": ps, "fall": ps}: mean delay to an output rising / falling (differential zero crossing)
    edges_ps: dict[str, dict[str, float]] = field(default_factory=dict)
    waves: dict[str, np.ndarray] = field(default_factory=dict)
    model: str = ""                                 # the Verilog file compared with (its name)
    period: float = 0.0                             # the stimulus's unit interval (s)

    @property
    def delays_ps(self) -> dict[str, float]:
        """input -> the worse (larger) of its rise and fall delay."""
        return {k: max(v.values()) for k, v in self.edges_ps.items()}

    def errors(self) -> list[str]:
        """Every compared sample whose differential output is not on the model's side of zero
        (gates.CML_LEVEL)."""
        out = []
        for o, exp in self.expected.items():
            for t, e, v in zip(self.sample_t, exp, self.vdiff[o]):
                if e in "01" and not gates.CML_LEVEL.passes((v if e == "1" else -v) * 1000):
                    out.append(f"{o} at {t / PS:.1f} ps: model {e}, circuit {v * 1000:+.0f} mV")
        return out

    def worst_eye_mv(self) -> float:
        vals = [abs(v) for o, exp in self.expected.items()
                for e, v in zip(exp, self.vdiff[o]) if e in "01"]
        return float(min(vals)) * 1000 if vals else 0.0

    def compared_per_output(self) -> dict[str, int]:
        """output -> samples compared (those the model gives as 0 or 1)."""
        return {o: sum(e in "01" for e in exp) for o, exp in self.expected.items()}

    def compared(self) -> int:
        return sum(self.compared_per_output().values())


def verilog_expect(cell, stim: Stimulus, samples: np.ndarray, workdir: Path,
                   model: Path | None = None) -> dict[str, list[str]]:
    """Run the Verilog model `model` (default: the cell's own, `cell.verilog_path()`) on the same
    events; the model's outputs 1 ps before each sample."""
    return model_samples(model or cell.verilog_path(), cell.model_name, [p.name for p in cell.inputs],
                         [p.name for p in cell.outputs], stim.events, samples, workdir)


def kit_stdcell_spice() -> str:
    return str(tech.kit_path("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice"))


def standard_load(k: int, port: Port, ctx) -> tuple[set[str], list[str]]:
    """The library's output load: a differential output drives one extracted cml_buf, a CMOS output
    CMOS_FANOUT of the kit's sg13g2_inv_1; both plus the stated wire capacitance per line.
    Returns the files to include and the netlist lines (output nets o_<pin>)."""
    if not port.n:
        return ({kit_stdcell_spice()},
                [f"Xinv{k}_{i} l{k}_{i} o_{port.p} vdd 0 sg13g2_inv_1" for i in range(CMOS_FANOUT)]
                + [f"Cw{k}p o_{port.p} 0 {levels.WIRE_CAP_FF}f"])
    buf = ctx.netlist("cml_buf")
    return ({str(buf)},
            [sim.instance(f"load{k}", buf, "cml_buf", {"INP": f"o_{port.p}", "INN": f"o_{port.n}",
                                                       "OUTP": f"l{k}p", "OUTN": f"l{k}n", "VBN": "vbn",
                                                       "VDD": "vdd", "VSS": "0"}),
             f"Cw{k}p o_{port.p} 0 {levels.WIRE_CAP_FF}f", f"Cw{k}n o_{port.n} 0 {levels.WIRE_CAP_FF}f"])


def deck(ctx, cell, corner: str, stim: Stimulus, edge: float, fed: dict[str, str] | None = None) -> tuple[str, dict]:
    """The function deck; `fed` (pin -> net) connects pins to nets of the deck instead of sources
    (the divide-by-two bench: D to QN); an input port whose pins are fed has no source."""
    pex = ctx.netlist(cell.name)
    ports = sim.subckt_ports(pex, cell.name)
    conns = {k: v for k, v in {"VBN": "vbn", "VDD": "vdut", "VSS": "0"}.items() if k in ports}
    conns.update(cell.bench_pins)
    fed = fed or {}
    conns.update(fed)
    includes = {str(pex), str(ctx.netlist("cml_bias"))}
    vdd = sim.vdd(corner)
    lines = [f"Vdd vdd 0 {vdd}", f"Vdut vdut 0 {vdd}",
             sim.instance("bias", ctx.netlist("cml_bias"), "cml_bias", {"VBN": "vbn", "VDD": "vdd", "VSS": "0"})]
    signals = []
    for port in cell.inputs:
        if port.p in fed:
            continue
        ev = stim.events[port.name]
        hi, lo = levels.levels(port.level, vdd) if port.n else (vdd, 0.0)      # CML or CMOS levels
        lines.append(f"V{port.p} i_{port.p} 0 {pwl(ev, hi, lo, edge, False)}")
        conns[port.p] = f"i_{port.p}"
        signals.append(f"v(i_{port.p})")
        if port.n:
            lines.append(f"V{port.n} i_{port.n} 0 {pwl(ev, hi, lo, edge, True)}")
            conns[port.n] = f"i_{port.n}"
            signals.append(f"v(i_{port.n})")
    outs = []
    for k, port in enumerate(cell.outputs):
        inc, load = cell.output_load(k, port, ctx)
        includes |= inc
        lines += load
        conns[port.p] = f"o_{port.p}"
        outs.append(f"v(o_{port.p})")
        if port.n:
            conns[port.n] = f"o_{port.n}"
            outs.append(f"v(o_{port.n})")
    lines.append(sim.instance("dut", pex, cell.name, conns))
    step = stim.period / 100           # the largest step; ngspice refines at every edge
    lines.append(f".tran {step:.4g} {stim.stop:.6g}")
    head = [sim.header(corner).rstrip()] + [f".include {f}" for f in sorted(includes)]
    return "\n".join(head + lines) + "\n", {"signals": outs + signals + ["i(vdut)"]}


def run(ctx, cell, corner: str, stim: Stimulus, tag: str, extra: tuple[str, ...] = (),
        model: Path | None = None) -> Run:
    """Simulate and compare with `model` (default: the cell's Verilog model). `extra` names more
    vectors to keep (e.g. v(xdut.net), @n.xdut...[ids]); they come back in Run.waves."""
    model = model or cell.verilog_path()
    edge = levels.EDGE_PS * PS
    text, meta = deck(ctx, cell, corner, stim, edge)
    wd = ctx.workdir / corner
    o = sim.run(text, wd, tag, meta["signals"] + list(extra))
    t = o["time"]
    samples = sample_times(stim)
    # one model run gives the compared samples and the model's outputs just before every input event
    # (the grid on which _delays finds the event that changed each output)
    movers = input_changes(stim)
    grid = event_grid(stim, movers)
    times = np.array(sorted(set(samples.tolist()) | set(grid.tolist())))
    said = verilog_expect(cell, stim, times, wd / f"{tag}_v", model)
    at_sample, at_grid = np.isin(times, samples), np.isin(times, grid)
    expected = {o_: [v for v, k in zip(vals, at_sample) if k] for o_, vals in said.items()}
    changes = model_changes(movers, grid, {o_: [v for v, k in zip(vals, at_grid) if k] for o_, vals in said.items()})
    # differential outputs: v(p) - v(n); CMOS outputs: 2 (v - VDD/2), so a full-rail output reads
    # +-VDD like a differential one of VDD swing
    vd = {p.name: o[f"v(o_{p.p})"] - o[f"v(o_{p.n})"] if p.n else 2 * (o[f"v(o_{p.p})"] - sim.vdd(corner) / 2)
          for p in cell.outputs}
    at = {n: np.interp(samples, t, v) for n, v in vd.items()}
    res = Run(samples, expected, at, -sim.time_average(t, o["i(vdut)"]) * 1e6,
              waves={"time": t, **{f"out_{n}": v for n, v in vd.items()}, **{x: o[x] for x in extra}},
              model=model.name, period=stim.period)
    res.edges_ps = _delays(t, vd, changes, stim, edge)
    return res


def input_changes(stim: Stimulus) -> dict[float, list[str]]:
    """time -> the inputs that change value then (after t = 0; an event repeating a value is none)."""
    movers: dict[float, list[str]] = {}
    for name, ev in stim.events.items():
        for (_, v0), (te, v) in zip(ev, ev[1:]):
            if v != v0:
                movers.setdefault(te, []).append(name)
    return movers


def event_grid(stim: Stimulus, movers: dict[float, list[str]]) -> np.ndarray:
    """Every time at which an input changes (input_changes), and the end of the run: the model read
    just before each (stimuli.model_samples reads 1 ps before a sample time)."""
    return np.array(sorted(set(movers) | {stim.stop}))


def model_changes(movers: dict[float, list[str]], grid: np.ndarray, before: dict[str, list[str]]) -> dict[str, list[tuple]]:
    """output -> [(time of the input event that changed it, that input, new value '0'/'1')]: the
    model's output just before grid[j + 1] differs from the one just before grid[j], so the input
    that changed at grid[j] (movers) changed it (left out when several inputs change at once, or an
    unknown value is involved)."""
    out: dict[str, list[tuple]] = {}
    for o, vals in before.items():
        for j in range(len(grid) - 1):
            a, b = vals[j], vals[j + 1]
            if a != b and a in "01" and b in "01" and len(movers.get(grid[j], [])) == 1:
                out.setdefault(o, []).append((float(grid[j]), movers[grid[j]][0], b))
    return out


def _delays(t, vd, changes: dict[str, list[tuple]], stim: Stimulus, edge: float) -> dict[str, dict[str, float]]:
    """For each output zero crossing after the skip time, its cause is the input event that last
    changed the model's output before it, in the crossing's direction (model_changes: an input event
    that leaves the output as it is causes nothing, however close before the crossing it lies);
    delay = crossing - (event + edge / 2), within one unit interval. Mean per input and output
    direction (an upward crossing of the differential output: rise)."""
    per: dict[str, dict[str, list[float]]] = {}
    for o, v in vd.items():
        moves = [(te + edge / 2, name, b) for te, name, b in changes.get(o, [])]
        for direction, cross in zip(("rise", "fall"), sim.crossings(t, v)):
            for tc in cross:
                if tc < stim.skip:
                    continue
                before = [m for m in moves if m[0] < tc]
                if not before:
                    continue
                t50, name, b = before[-1]
                if b == ("1" if direction == "rise" else "0") and tc - t50 < stim.period:
                    per.setdefault(name, {}).setdefault(direction, []).append(tc - t50)
    return {k: {d: float(np.mean(x)) / PS for d, x in v.items()} for k, v in per.items()}


# --------------------------------------------------------------------------- the standard measurement
SLOW_PERIOD = 1e-9       # function and swing are checked at this unit interval
HOLD_PERIOD = 8e-9       # and again at this period, every clock phase 4 ns: a static cell must hold its state,
HOLD_CYCLES = 6          # and the swing is read where it has settled (a held CML state decays at the slow corner)
RESIM_PERIOD = 1.25e-9   # the table's delay re-simulated at this unit interval (CmlCell.resim_delay_ps);
                         # compared within gates.CML_RESIM
CYCLES = 12              # periods of a function run
RATE_CYCLES = 8          # periods of each run of the data-rate search (after a skip of 2)
DIVIDE_PERIODS = 16      # clock periods of each run of the divide-by-two search
DIVIDE_SKIP = 6          # of which the first are not judged (the flip-flop starts from its operating point)


def function_check(cell, corner: str, runs: list[Run]) -> Check:
    """The function at one corner: no sample against the model wrong (gates.MISMATCHES, each sample
    by gates.CML_LEVEL), and every output compared at least once in every run (gates.SAMPLES, the
    least over the runs and outputs). The detail names the model and counts per output."""
    errs = [e for r in runs for e in r.errors()]
    each = [r.compared_per_output() for r in runs]
    outs = list(dict.fromkeys(o for c in each for o in c))
    total = {o: sum(c.get(o, 0) for c in each) for o in outs}
    model = runs[0].model if runs and runs[0].model else cell.verilog_path().name
    at = " and ".join(f"{r.period / PS:.0f}" for r in runs)
    return gate.check_all(f"function {corner}", compared_text(total, model, f"at {at} ps", errs),
                          (gates.MISMATCHES, (len(errs),)),
                          (gates.SAMPLES, (min((n for c in each for n in c.values()), default=0),)),
                          also=(gates.CML_LEVEL,))


def function_runs(ctx, cell, corner: str, model: Path | None = None) -> tuple[Run, Run]:
    """The two function runs against `model` (default: the cell's own): at SLOW_PERIOD and, every
    state held, at HOLD_PERIOD."""
    return (run(ctx, cell, corner, cell.function_stimulus(SLOW_PERIOD), "slow", model=model),
            run(ctx, cell, corner, cell.function_stimulus(HOLD_PERIOD, HOLD_CYCLES), "hold", model=model))


def measure(ctx, cell):
    """Function (Verilog model), swing, supply current and delays at a slow rate; then the
    highest rate at which the outputs are still right with an eye of 90 % of the stated swing."""
    def one(corner: str) -> Measured:
        m = Measured()
        slow, hold = function_runs(ctx, cell, corner)
        m.checks.append(function_check(cell, corner, [slow, hold]))
        # the stated swing is a settled swing: read it where the outputs have settled, in the run at
        # the long period, every state held 4 ns (the short one checks the function; the toggle-rate
        # search the eye)
        eye = hold.worst_eye_mv()
        peak = max(float(np.max(np.abs(v))) for r in (slow, hold) for v in r.vdiff.values()) * 1000
        m.checks.append(swing_check(cell, corner, eye, peak,
                                    f"{eye:.1f} mV single-ended at the samples (worst) at {HOLD_PERIOD / PS:.0f} ps, "
                                    f"{peak:.1f} mV at most"))

        fmax = toggle_rate_ghz(ctx, cell, corner) if corner in RATE_CORNERS else None
        m.rows.append({"corner": corner, "swing_mv": eye, "stated_swing_mv": cell.stated_swing(corner), "tail_ua": slow.supply_ua,
                       "delay_ps": slow.delays_ps.get(cell.delay_from), "fmax_ghz": fmax})
        m.dc += delay_rows(corner, slow)
        extra = cell.corner_extras(ctx, corner)
        m.dc += extra.dc
        m.checks += extra.checks
        return m
    return over_corners(ctx, one)


def delay_rows(corner: str, r: Run) -> list[dict]:
    """cml_dc.csv rows: every input's delay to an output rising and to an output falling."""
    return [{"corner": corner, "quantity": f"delay_{name}_{d}_ps", "value": v, "low": None, "high": None, "pass": None}
            for name, rf in sorted(r.edges_ps.items()) for d, v in sorted(rf.items(), key=lambda kv: kv[0] != "rise")]


def toggle_rate_ghz(ctx, cell, corner: str) -> float:
    """fmax_ghz: a flip-flop's divide-by-two toggle rate (`divide_ok_at`) when the cell has
    `divide_fed`; else the highest rate of its rate stimulus at which every sample matches the model
    with an eye of SETTLE_FRACTION of the stated swing. Bisection by count (bench.max_rate_ghz)."""
    if cell.divide_fed:
        return max_rate_ghz(lambda f: divide_ok_at(ctx, cell, corner, f))

    def ok_at(f: float) -> bool:
        r = run(ctx, cell, corner, cell.stimulus(cell.rate_to_period(f), RATE_CYCLES), "rate")
        return not r.errors() and r.worst_eye_mv() >= levels.SETTLE_FRACTION * cell.stated_swing(corner)
    return max_rate_ghz(ok_at)


def divide_samples(ctx, cell, corner: str, f: float, tag: str = "divide") -> np.ndarray:
    """Divide-by-two: the flip-flop's D fed from its inverted output (`cell.divide_fed`: pin -> net),
    Q loaded as in every bench, a square clock at f (the library's edges) for DIVIDE_PERIODS periods.
    Q's differential (CMOS: 2 (v - VDD/2)) at every rising clock edge's 50 % point from the
    (DIVIDE_SKIP + 1)-th on, in V."""
    per, edge = 1 / f, levels.EDGE_PS * PS
    clock = next(p for p in cell.inputs if p.p not in cell.divide_fed)
    q = next(iter(cell.outputs))
    stim = Stimulus({clock.name: stimuli.clock(per, DIVIDE_PERIODS)}, stop=(DIVIDE_PERIODS + 0.5) * per, period=per)
    text, meta = deck(ctx, cell, corner, stim, edge, fed=cell.divide_fed)
    o = sim.run(text, ctx.workdir / corner, tag, meta["signals"])
    v = o[f"v(o_{q.p})"] - o[f"v(o_{q.n})"] if q.n else 2 * (o[f"v(o_{q.p})"] - sim.vdd(corner) / 2)
    at = [(k * per) + edge / 2 for k in range(DIVIDE_SKIP + 1, DIVIDE_PERIODS + 1)]
    return np.interp(at, o["time"], v)


def divides(samples: np.ndarray, stated_mv: float) -> bool:
    """Q divides: consecutive samples alternate in sign, every one at least SETTLE_FRACTION of the
    stated swing."""
    s = np.asarray(samples) * 1000
    return bool(len(s) > 1 and np.all(np.abs(s) >= levels.SETTLE_FRACTION * stated_mv)
                and np.all(np.sign(s[1:]) == -np.sign(s[:-1])))


def divide_ok_at(ctx, cell, corner: str, f: float) -> bool:
    return divides(divide_samples(ctx, cell, corner, f), cell.stated_swing(corner))
