"""Layout of the tall CMOS cells: devices in an nmos and a pmos row, one routing channel between.

A recipe names its devices column by column, left to right: `(nmos, pmos)` pairs, either may be
None. Everything else follows from the schematic's nets and the row template (`row`):

- nmos Activ bottoms sit on `row.NMOS_ACT_Y1` with the gate contact on top; pmos Activ tops on
  `row.PMOS_ACT_Y2` with the gate contact below, so every gate faces the channel;
- a one-finger device's two columns are given its source and drain in the order that joins
  the most facing columns of neighbours: such columns are strapped on Metal1 ("bars");
  two-finger devices have their source outside (it must be a rail);
- a column on the row's rail (VSS for nmos, VDD for pmos) is strapped on Metal1 into the rail;
  every other node that also connects elsewhere rises on Metal2 into the channel, where it
  takes a Metal3 track (left-edge packing with vertical constraints, as in `stack`);
- a gate contact sits above (nmos) / below (pmos) a column that has no riser; a device whose
  both columns rise gets its gate contact beside it, and a wider gap on that side;
- nets on the row's reserved tracks (VBN, VDDQ) run straight to them;
- signal ports are Metal2 pins on the 0.48 um grid, from their track across the Metal3 tracks
  left to the router over the nmos (or the pmos);
- the nmos region is closed by a ptap ring, the pmos region by an ntap ring (`row`).

Anything the scheme cannot route is refused with an error that names the devices or nets.
"""
from __future__ import annotations

import random
from dataclasses import dataclass

from silink.errors import SilinkError
from silink.kit.netlist import Subckt
from silink.kit.tech import rule
from silink.layout import stack
from silink.layout.builder import Box, CellBuilder, GRID, M2_W, PAD, V1, V2, extent, snap
from silink.layout.stack import Channel, Term, Unordered
from silink.tall import row
from silink.tall.columns import (CH_MARGIN, CH_PITCH, COL_VIA, Dev, EDGE_GAP_P, GAP, MAX_N_ACT_TOP, PIN_HIGH,
                                 PIN_LOW, SEARCH, SIDE_GATE_GAP, Unroutable, draw_bank, orient, plan_bank,
                                 plan_row, rail_of, row_devices)
from silink.tall.frame import frame
from silink.tall.route import (bar, choose_gates, choose_pins, col_box, draw_gate, net_segments,
                               pack_segments, route_term)


@dataclass
class Solution:
    gates: dict[str, Term]
    pins: dict[str, tuple[float, bool]]
    segs: list
    risers: list
    vias: list              # (x, y) of every Via2


@dataclass
class Plan:
    """One set of layout choices: device orientations and x, bars, risers, and the routing."""
    nrow: list[Dev]
    prow: list[Dev]
    plan_n: tuple
    plan_p: tuple
    width: float
    placed: dict
    col_terms: list
    sol: "Solution"


def draw(b: CellBuilder, sch: Subckt, dev, columns, ports: dict[str, str], min_sites: int = 1,
         caps=()) -> None:
    """Search the choices (first the preferred ones, then random variations of orientations,
    gate contacts and pins) on a scratch layout; draw the first that routes."""
    bank = plan_bank(sch, dev, caps)
    if bank:
        min_sites = max(min_sites, int((bank.x2 + row.SIDE_W + 0.3) / row.SITE_W - 1e-9) + 1)
    rng = random.Random(1)
    why, plan = "", None
    scratch: dict[tuple, dict] = {}
    for attempt in range(SEARCH):
        try:
            plan = _attempt(sch, dev, columns, ports, min_sites, rng if attempt else None, scratch, bank)
            break
        except Unordered as e:
            why = why or str(e)
        except Unroutable as e:
            why = why or str(e)
    if plan is None:
        raise SilinkError(f"{sch.name}: no routing found in {SEARCH} tries; the first said: {why}")
    _render(b, dev, plan, ports, bank)


def _attempt(sch, dev, columns, ports, min_sites, rng, scratch, bank=None) -> Plan:
    nrow, prow, cols = row_devices(sch, dev, columns)
    for r in (nrow, prow):
        orient(r, rng)
    users: dict[str, list] = {}
    for d in nrow + prow:
        for i, n in enumerate(d.cols):
            users.setdefault(n, []).append((d, i))
        users.setdefault(d.nets["g"], []).append((d, "g"))

    def used_elsewhere(net, members) -> bool:
        mine = {(id(c.dev), c.i) for c in members}
        return (net in ports or net in bank_nets
                or any((id(u[0]), u[1]) not in mine for u in users.get(net, [])))
    bank_nets = {net for net, _, _ in bank.stacks} if bank else set()
    plan_n = plan_row(nrow, used_elsewhere)
    plan_p = plan_row(prow, used_elsewhere)
    # x: columns left to right, the n and p device of a column centred on one x
    x = row.SIDE_W + EDGE_GAP_P
    for k, pair in enumerate(cols):
        devs = [d for d in pair if d]
        w = max(d.act.w for d in devs)
        x += (GAP if k else 0.0) + (SIDE_GATE_GAP if any(d.side_gate for d in devs) else 0.0)
        for d in devs:
            d.x = snap(x + w / 2)
        x += w
    n_sites = max(min_sites, int((x + EDGE_GAP_P + row.SIDE_W) / row.SITE_W - 1e-9) + 1)
    width = snap(n_sites * row.SITE_W)
    key = tuple(d.x for d in nrow + prow)
    if key not in scratch:
        sb = CellBuilder("_scratch")
        scratch[key] = {d.name: _place(sb, sch, dev, d) for d in nrow + prow}
    placed = scratch[key]
    col_terms = []
    for cl, _ in (plan_n, plan_p):
        for c in cl:
            if c.riser and c.net != rail_of(c.dev):
                box = col_box(placed[c.dev.name], c.i)
                if c.dev.kind == "n":
                    t = Term(c.net, box.cx, snap(box.y2 - COL_VIA - V1 / 2), True, "col", box)
                else:
                    t = Term(c.net, box.cx, snap(box.y1 + COL_VIA + V1 / 2), False, "col", box)
                col_terms.append((c.dev.kind, t))
    signal_ports = [n for n, k in ports.items() if k not in ("power", "ground") and n not in row.RESERVED]
    sol = _solve(sch, plan_n[0], plan_p[0], placed, col_terms, signal_ports, width, rng,
                 bank.stacks if bank else [])
    return Plan(nrow, prow, plan_n, plan_p, width, placed, col_terms, sol)


def _place(b: CellBuilder, sch, dev, d: Dev):
    if d.kind == "n":
        y = snap(row.NMOS_ACT_Y1 - d.act.y1)
        if y + d.act.y2 > MAX_N_ACT_TOP + 1e-9:
            raise SilinkError(f"{sch.name}: nmos {d.name} is too wide for the tall row "
                              f"(Activ top {y + d.act.y2:.2f} > {MAX_N_ACT_TOP:.2f})")
    else:
        y = snap(row.PMOS_ACT_Y2 - d.act.y2)
    return b.place(d.name, dev[d.name], snap(d.x - d.act.cx), y)


def _render(b: CellBuilder, dev, plan: Plan, ports, bank=None) -> None:
    placed = {d.name: _place(b, None, dev, d) for d in plan.nrow + plan.prow}
    if bank:
        draw_bank(b, dev, bank, plan.sol.segs)
    # one pSD over the pmos row: the devices' own pSD would leave notches between unequal widths
    psd = [extent(dev[d.name], "pSD").moved(placed[d.name].bbox.cx, placed[d.name].bbox.cy) for d in plan.prow]
    if psd:
        b.rect("pSD", Box(min(u.x1 for u in psd), min(u.y1 for u in psd),
                          max(u.x2 for u in psd), max(u.y2 for u in psd)))
    for cl, bars in (plan.plan_n, plan.plan_p):
        for ca, cb in bars:
            bar(b, placed[ca.dev.name], ca, placed[cb.dev.name], cb)
        for c in cl:
            if c.net == rail_of(c.dev):
                box = col_box(placed[c.dev.name], c.i)
                if c.dev.kind == "n":
                    b.rect("Metal1", Box(box.x1, 0.0, box.x2, box.y1 + 0.01))
                else:
                    b.rect("Metal1", Box(box.x1, box.y2 - 0.01, box.x2, row.HEIGHT))
    sol = plan.sol
    for kind, t in plan.col_terms:
        b.via1(t.x, t.y, m1=(t.box.w, PAD), m2=(M2_W, PAD))
    for d in plan.nrow + plan.prow:
        draw_gate(b, placed[d.name], d, sol.gates[d.name])
    tops = {}
    for c, net, x, y1, y2 in sol.risers:
        need = snap(rule("Mn_d") / M2_W + GRID)    # the riser's extent, pads included
        if y2 - y1 + PAD < need:    # below the Metal2 area rule: reach past the track (away from
            if c == 1 or not any(abs(x - vx) < 1e-6 and abs(vy - y1) < 1e-6 for vx, vy in sol.vias):
                y2 = snap(y1 - PAD / 2 + need)      # the terminal; other nets in line are two
            else:                                   # tracks away)
                y1 = snap(y2 + PAD / 2 - need)
        b.rect("Metal2", Box(x - M2_W / 2, y1, x + M2_W / 2, y2))
    done: list[tuple[float, float]] = []
    reserved_y = {row.track_y(k) for k in row.RESERVED.values()}
    for x, y in sol.vias:           # one via where two risers of a net meet a track side by side
        if not any(abs(y - v) < 1e-6 and abs(x - u) < V2 + rule("Vn_b") for u, v in done):
            if y in reserved_y:     # a row track near the edge: the Metal2 pad lies along it, clear
                b.via2(x, y, m2=(PAD, M2_W))    # of the flipped neighbour row's pad
            elif min(x, plan.width - x) < PAD:  # by a side edge (a pin on the first or last site):
                b.via2(x, y, m3=(M2_W, PAD))    # the Metal3 pad across the track keeps to the cell
            else:
                b.via2(x, y)
            done.append((x, y))
    stack._fill_close_risers(b, sol.risers)
    for sg in sol.segs:
        a, z = sg.span
        b.rect("Metal3", Box(a, sg.y - stack.TRACK_W / 2, z, sg.y + stack.TRACK_W / 2))
    for net, (x, down) in sol.pins.items():
        ys = [sg.y for sg in sol.segs if sg.net == net and x in (sg.x1, sg.x2)]
        y1, y2 = (PIN_LOW - PAD / 2, max(ys)) if down else (min(ys), PIN_HIGH + PAD / 2)
        b.pin(net, "Metal2", b.rect("Metal2", Box(x - M2_W / 2, y1, x + M2_W / 2, y2)))
    frame(b, plan.width, used={n for n in ports if n in row.RESERVED})
    b.boundary(Box(0.0, 0.0, plan.width, row.HEIGHT))


def _solve(sch, cols_n, cols_p, placed, col_terms, signal_ports, width, rng, stacks=()) -> Solution:
    """Gate contacts, pins, channel tracks for one set of choices (rng None: the preferred ones)."""
    gates = choose_gates(cols_n, cols_p, placed, rng)
    below, above, reserved = [], [], []
    for kind, t in col_terms + [(d.kind, g) for d, g in gates.values()]:
        route_term(sch, t, kind, below, above, reserved)
    ch = Channel(0)
    for t in below:
        ch.from_below.setdefault(t.net, []).append(t)
    for t in above:
        ch.from_above.setdefault(t.net, []).append(t)
    lo = max([t.y + PAD / 2 for t in below], default=row.PTAP_MID) + CH_MARGIN
    hi = min([t.y - PAD / 2 for t in above], default=row.NTAP_MID + row.TAP_W) - CH_MARGIN
    pins = choose_pins(sch, signal_ports, ch, reserved, width, rng)
    for net, (x, down) in pins.items():
        t = Term(net, x, PIN_LOW if down else PIN_HIGH, not down, "pin", Box(x, x, x, x))
        (ch.from_below if down else ch.from_above).setdefault(net, []).append(t)
    for net, x, _ in stacks:        # via stacks from the cap bank land on their net's track at x
        ch.__dict__.setdefault("neutral", {}).setdefault(net, []).append(x)
    segs, straight = net_segments(ch)
    for sg in segs:
        sg.width = width
    nrows = pack_segments(sch, ch, segs, straight)
    have = int((hi - lo - stack.TRACK_W) / CH_PITCH + 1e-9) + 1
    if nrows > have:
        raise Unroutable(f"{sch.name}: the channel needs {nrows} tracks, the row leaves room for {have} "
                         f"({lo:.2f}..{hi:.2f} um): reorder the columns or narrow the devices")
    ytop = snap(hi - stack.TRACK_W / 2)
    for sg in segs:
        sg.y = snap(ytop - sg.row * CH_PITCH)
    risers, vias = [], []
    for net, ts in list(ch.from_below.items()) + list(ch.from_above.items()):
        for t in ts:
            if net in straight:
                other = [u for u in ch.from_below.get(net, []) + ch.from_above.get(net, []) if u.up != t.up]
                if t.up:
                    risers.append((0, net, t.x, t.y, max(u.y for u in other)))
                continue
            ys = [sg.y for sg in segs if sg.net == net and t.x in (sg.x1, sg.x2)]
            end = max(ys) if t.up else min(ys)
            y1, y2 = sorted((t.y, end))
            risers.append((0, net, t.x, y1, y2))
            vias += [(t.x, y) for y in ys]
    risers += [(1, net, x, y1, y2) for net, x, y1, y2 in reserved]
    vias += [(x, row.track_y(row.RESERVED[net])) for net, x, _, _ in reserved]
    try:
        stack._check_risers(sch, risers)
    except SilinkError as e:
        raise Unroutable(str(e)) from None
    return Solution({d.name: g for d, g in gates.values()}, pins, segs, risers, sorted(set(vias)))
