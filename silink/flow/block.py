"""The TDC block of a build: `tall_block` runs the block flow (blocks.tdc_flow) on the tall library
as built, clocked at the DCO's measured period, then kit DRC and LVS of the merged block, and writes
`reports/tall_block.md`; `block_checks` are its checks (the subject `block` of reports/unmet.csv).
"""
from __future__ import annotations

import time
from pathlib import Path

from silink import libraries
from silink.acceptance import spec
from silink.blocks import merged, tdc, tdc_flow
from silink.errors import SilinkError
from silink.flow import build
from silink.limits import gate, gates
from silink.signoff.toolrun import ToolError
from silink.tall import row

# the gates that judge the block (its checks and its slack targets): every build compares their limits,
# with its SDC and flow, with the spec (check `constraints against the spec`)
LIMITS = (gates.ROUTE, gates.UNPLACED, gates.PERIOD, gates.CONSTRAINTS, gates.CONNECTIVITY, gates.DRC, gates.LVS,
          gates.SLACK)


def constraint_problems(block_dir: Path, tall_dc: Path) -> list[str]:
    """The block's SDC, flow and limits against the spec (spec.block_problems); input it cannot read
    is one problem, never none."""
    try:
        return spec.block_problems(block_dir, tall_dc, LIMITS)
    except SilinkError as e:
        return [f"cannot be compared: {e}"]


def block_checks(b) -> list[gate.Check]:
    """The TDC block's checks (a tdc.BlockResult): no routing violation, every instance placed, timed
    at the DCO's period, constraints as the spec states them, metal connectivity, kit DRC, kit LVS."""
    conn = b.connectivity_errors or []
    period, found = b.clocks.get(tdc.CLOCK), b.constraint_problems
    return [gates.ROUTE.check("detailed-route violations", str(b.route_violations), b.route_violations),
            gates.UNPLACED.check("unplaced instances", ", ".join(b.unplaced) or "none", len(b.unplaced)),
            gates.PERIOD.check("clock period", b.period_problem() or f"clock {tdc.CLOCK} timed at {period:g} ns, "
                               "the DCO's measured period", period, b.dco_period_ns),
            gates.CONSTRAINTS.check("constraints against the spec", b.constraints_problem() or
                                    "as the spec's block rows", None if found is None else len(found)),
            gates.CONNECTIVITY.check("metal connectivity of the merged GDS", "; ".join(conn[:3]) or "no error",
                                     len(conn)),
            gates.DRC.check("kit DRC", f"{b.drc.violations} violations"
                            + (f" {b.drc.by_rule}" if b.drc.violations else ""), b.drc.violations),
            gates.LVS.check("kit LVS", b.lvs_outcome, b.lvs_pass)]


def tall_block(res: build.Result, build_dir: Path, lef: Path, lib: Path, tall_dc: Path) -> str | None:
    """The OpenROAD TDC block on the built library, clocked at the DCO's measured period (judged by
    spec.dco_period_ns on this build's `tall_dc` table), then its kit DRC and LVS. Returns the report
    text, or None when the block was not run (cells of it not built in this run)."""
    missing = [c for c in tdc.CELLS if c not in libraries.CELLS]
    if missing:
        res.block_checks = [gates.RAN.check("block", f"not built: the library lacks cells {missing}", False)]
        return (f"# {tdc.TOP}\n\nNot built: the library lacks cells the block needs: {', '.join(missing)}.\n")
    unbuilt = [c for c in tdc.CELLS if c not in res.phys]
    if unbuilt:
        res.notes.append(f"block: not run (cells not built in this run: {', '.join(unbuilt)})")
        return None
    t0 = time.monotonic()
    res.block_ran = True
    try:
        # the clock constraint: the DCO's own measured period at its fastest code, typical corner
        f = [r["value"] for r in res.measured["tall_dco_cs"].dc
             if r.get("quantity") == "f_code0_mhz" and r.get("corner") == "tt"]
        if not f or not gates.OSCILLATES.passes(f[0]):
            raise SilinkError("the DCO's frequency at code 0 (tt) was not measured: no clock for the block")
        b = tdc_flow.run(build_dir / "block", [lef], [lib], [res.phys[c].gds for c in tdc.CELLS],
                         [res.phys[c].cdl for c in tdc.CELLS], period_ns=round(1e3 / f[0], 3))
        # what OpenSTA timed with is judged against the spec's own rule on the table this build writes,
        # not against the value handed above
        b.dco_period_ns = spec.dco_period_ns(tall_dc)
        b.constraint_problems = constraint_problems(b.build_dir, tall_dc)
        merged.verify_block(b)
    except ToolError:
        raise                   # a tool run that did not complete stops the build: nothing is written
    except SilinkError as e:
        res.block_checks = [gates.RAN.check("block", str(e), False)]
        res.seconds["block"] = time.monotonic() - t0
        return f"# {tdc.TOP}\n\nFAILED: {e}\n"
    res.block = b
    res.notes += b.notes
    res.seconds["block"] = time.monotonic() - t0
    res.block_checks = checks = block_checks(b)
    counts: dict[str, int] = {}
    for master in b.components.values():
        counts[master] = counts.get(master, 0) + 1
    fp = b.floorplan
    die_w, die_h = fp.die[2] - fp.die[0], fp.die[3] - fp.die[1]
    cell_area = sum(res.phys[m].area_um2 * n for m, n in counts.items() if m in res.phys)
    ns = lambda v: "-" if v is None else f"{v:.3f} ns"
    lines = [f"# {tdc.TOP}: the TDC block on `{row.LIBRARY}`", "",
             "Placed and routed by `silink.blocks.tdc_flow` (plain OpenROAD Tcl) on the library as built "
             f"(`lib/{lef.name}`, `lib/{lib.name}`), the cells' own GDS merged by KLayout, then kit DRC and "
             "kit LVS of the merged GDS against the routed netlist expanded with the cells' schematics.", "",
             "## Instances", "", "| cell | count |", "|---|---|"]
    lines += [f"| {m} | {n} |" for m, n in sorted(counts.items())]
    lines += [f"| total | {sum(counts.values())} |", "", "## Area", "",
              f"- die {die_w:.2f} x {die_h:.2f} um = {die_w * die_h:.1f} um2; core {fp.core_w:.2f} x {fp.core_h:.2f} um, "
              f"{fp.rows} rows", f"- cell area {cell_area:.1f} um2 (fillers and taps included)",
              "", "## Timing (OpenSTA in OpenROAD after global routing, typical Liberty)", "",
              f"- worst setup slack {ns(b.slack_max)}", f"- worst hold slack {ns(b.slack_min)}"]
    lines += [f"- clock {c} timed at {p:g} ns" for c, p in b.clocks.items()]
    problem = b.slack_problem()
    lines += [f"- the DCO's measured period at code 0, tt: {b.dco_period_ns:g} ns (1000 / `f_code0_mhz` of "
              "`reports/tall_dc.csv`)",
              f"- **not the slack the targets state**: {problem}; the block's slack targets are not measured"
              if problem else "- the slack is at the DCO's period under the spec's constraints (checks `clock period`, "
                              "`constraints against the spec`; `silink/limits/spec.csv`, kind `block`)",
              "", "## Checks", "",
              "| check | result | detail |", "|---|---|---|"]
    lines += [f"| {c.name} | {'pass' if c.passed else 'FAIL'} | {c.detail} |" for c in checks]
    lines += ["", f"Run times of the steps (run-dependent, not committed): `build/block/timing.md` after `make`.", ""]
    (b.build_dir / "timing.md").write_text("\n".join(["| step | seconds |", "|---|---|"]
                                                     + [f"| {k} | {v:.0f} |" for k, v in b.seconds.items()]) + "\n")
    return "\n".join(lines)
