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
from dataclasses import dataclass, field
from typing import ClassVar

import klayout.db as db

from . import cmos, pdk, row, stack
from .cell import Cell
from .layout import GRID, M2_S, M2_W, PAD, V1, V2, Box, CellBuilder, extent, snap
from .pdk import SilinkError, rule
from .schematic import Subckt
from .stack import Channel, Term, Unordered

NMOS_OPTS = {"topc": 1, "botc": 0}
PMOS_OPTS = {"topc": 0, "botc": 1}
GAP = 0.36                  # between the Activ of neighbouring devices
EDGE_GAP_N = 0.36           # from a ring side's Activ to an nmos Activ
EDGE_GAP_P = 0.45           # to a pmos Activ (its pSD reaches 0.18 further)
SIDE_GATE = 0.51            # a gate contact beside its device: from the outer column
SIDE_GATE_GAP = 0.62        # extra gap the side gate contact needs
CLOSE = M2_W + M2_S - 1e-9  # closer than this, two Metal2 risers of different nets collide
CH_MARGIN = 0.0             # from the last via pad to a channel track's edge (other nets in line
#                             are kept two tracks apart by the packing's vertical constraints)
CH_PITCH = snap(rule("Mn_a") + rule("Mn_b"))    # channel track pitch: Metal3 width + spacing
PIN_LOW = row.track_y(min(row.ROUTER_TRACKS_N)) - 0.2           # a downward pin stub's bottom
PIN_HIGH = row.track_y(max(row.ROUTER_TRACKS_P)) + 0.2          # an upward pin stub's top
SLIM = snap(V1 + 2 * rule("V1_c"))
COL_VIA = 0.05              # a column's via pad: this far inside the column's end
MAX_N_ACT_TOP = row.PTAP_MID - 0.45


@dataclass(eq=False)
class Dev:
    name: str
    kind: str                       # "n" or "p"
    nets: dict                      # d, g, s, b
    fingers: int
    act: Box                        # Activ extent about the device centre
    cols: list[str] = field(default_factory=list)    # net of each column, left to right
    x: float = 0.0
    side_gate: int = 0              # -1 left, +1 right, 0 above/below a column
    gate_col: int = -1


def device_options(sch: Subckt, columns) -> dict[str, dict]:
    out = {}
    for n, p in columns:
        for name, opts in ((n, NMOS_OPTS), (p, PMOS_OPTS)):
            if name:
                out[name] = dict(opts)
    return out


class TallCell(Cell):
    """A cell of the tall CMOS library. Recipes give `columns`; pins are declared per cell."""
    library: ClassVar[str] = row.LIBRARY
    lef_class: ClassVar[str] = "CORE"
    lef_site: ClassVar[str | None] = row.SITE
    columns: ClassVar[list[tuple[str | None, str | None]]] = []
    # cap_cmim devices, left to right, in one bank over the cell (all top plates on one net)
    caps: ClassVar[list[str]] = []
    # pins pinned on a reserved row track rather than the pin grid
    min_sites: ClassVar[int] = 1

    def device_options(self) -> dict[str, dict]:
        return device_options(self.sch, self.columns)

    def draw(self, b: CellBuilder, dev) -> None:
        draw(b, self.sch, dev, self.columns, self.pins, self.min_sites, self.caps)


class TallBlockCell(TallCell):
    """A tall cell built from silink.cmos blocks: it writes `net()`, its device lines and their
    (nmos, pmos) columns, and `note`, its schematic's comment; the columns and the schematic
    (ports in pin order) follow from them."""
    note: ClassVar[str] = ""

    def net(self) -> tuple[list[str], list]:
        raise NotImplementedError

    @property
    def columns(self):
        return self.net()[1]

    def schematic(self) -> str:
        return cmos.subckt(self.name, list(self.pins), self.net()[0], self.note)


# ---------------------------------------------------------------------------------------------
def _devs(sch: Subckt, dev, columns) -> tuple[list[Dev], list[Dev], list]:
    seen = set()
    nrow, prow, cols = [], [], []
    for n, p in columns:
        pair = []
        for name, kind in ((n, "n"), (p, "p")):
            if name is None:
                pair.append(None)
                continue
            if name in seen:
                raise SilinkError(f"{sch.name}: device {name} appears twice in the columns")
            seen.add(name)
            d = sch.device(name)
            if d.letter != "M" or not d.model.endswith(f"{kind}mos"):
                raise SilinkError(f"{sch.name}: {name} ({d.model}) cannot stand in the {kind}mos row")
            fingers = int(d.params.get("ng", 1))
            if fingers > 2:
                raise SilinkError(f"{sch.name}: {name} has {fingers} fingers; the tall row draws 1 or 2")
            nets = dict(zip("dgsb", d.nets))
            rail = "VSS" if kind == "n" else "VDD"
            if nets["b"] != rail:
                raise SilinkError(f"{sch.name}: {name} bulk is {nets['b']}; in the tall row it is {rail}")
            if fingers == 2 and nets["s"] != rail:
                raise SilinkError(f"{sch.name}: {name} has two fingers: its source must be {rail}")
            dv = Dev(name, kind, nets, fingers, extent(dev[name], "Activ"))
            (nrow if kind == "n" else prow).append(dv)
            pair.append(dv)
        if pair == [None, None]:
            raise SilinkError(f"{sch.name}: an empty column")
        cols.append(pair)
    missing = [d.name for d in sch.devices if d.name not in seen and d.letter != "C"]
    if missing:
        raise SilinkError(f"{sch.name}: devices {missing} are in no column")
    return nrow, prow, cols


def _rail(d: Dev) -> str:
    return "VSS" if d.kind == "n" else "VDD"


def _orient(row_devs: list[Dev], rng=None) -> None:
    """Give each one-finger device's columns (s, d) or (d, s) so that the most facing columns of
    neighbours share a signal net (a chain: dynamic programming over the two choices)."""
    if not row_devs:
        return
    rail = _rail(row_devs[0])
    opts = []
    for d in row_devs:
        s_, d_ = d.nets["s"], d.nets["d"]
        if d.fingers == 2:
            opts.append([[s_, d_, s_]])
        else:
            opts.append([[s_, d_]] if s_ == d_ else [[s_, d_], [d_, s_]])
    score = [[0] * len(o) for o in opts]
    back = [[0] * len(o) for o in opts]
    for i in range(1, len(opts)):
        for j, cur in enumerate(opts[i]):
            cands = [score[i - 1][k] + (prev[-1] == cur[0] and cur[0] != rail)
                     for k, prev in enumerate(opts[i - 1])]
            back[i][j] = max(range(len(cands)), key=lambda k: (cands[k], -k))
            score[i][j] = cands[back[i][j]]
    j = max(range(len(opts[-1])), key=lambda k: (score[-1][k], -k))
    for i in range(len(opts) - 1, -1, -1):
        row_devs[i].cols = list(opts[i][j])
        j = back[i][j]
    if rng is not None:             # a variation: some one-finger devices turned round
        for d, o in zip(row_devs, opts):
            if len(o) == 2 and rng.random() < FLIP:
                d.cols = d.cols[::-1]


@dataclass
class Col:
    dev: Dev
    i: int
    net: str
    riser: bool = False
    group: int = -1


def _plan_row(row_devs: list[Dev], used_elsewhere) -> tuple[list[Col], list[tuple[Col, Col]]]:
    """Columns, bars between facing columns of one net, and which columns rise.

    `used_elsewhere(net, cols)` says whether the net reaches anything besides these columns."""
    cols = [Col(d, i, n) for d in row_devs for i, n in enumerate(d.cols)]
    bars = []
    for a, b in zip(row_devs, row_devs[1:]):
        ca = next(c for c in cols if c.dev is a and c.i == len(a.cols) - 1)
        cb = next(c for c in cols if c.dev is b and c.i == 0)
        if ca.net == cb.net and ca.net != _rail(a):
            bars.append((ca, cb))
    for k, c in enumerate(cols):
        c.group = k
    for ca, cb in bars:
        old = cb.group
        for c in cols:
            if c.group == old:
                c.group = ca.group
    groups: dict[int, list[Col]] = {}
    for c in cols:
        groups.setdefault(c.group, []).append(c)
    for members in groups.values():
        net = members[0].net
        if net == _rail(members[0].dev) or not used_elsewhere(net, members):
            continue

        def free_other(c: Col) -> int:
            """Columns of c's device that could still take its gate contact if c rises."""
            return sum(1 for o in cols if o.dev is c.dev and o is not c and not o.riser)
        pick = max(members, key=lambda c: (free_other(c), -c.i))
        pick.riser = True
    for d in row_devs:                  # every column rises: the gate contact goes beside the device
        if all(c.riser for c in cols if c.dev is d):
            d.side_gate = -1
    return cols, bars


@dataclass
class Solution:
    gates: dict[str, Term]
    pins: dict[str, tuple[float, bool]]
    segs: list
    risers: list
    vias: list              # (x, y) of every Via2


CAP_Y = snap(row.HEIGHT / 2)      # the cap bank's centre line
CAP_GAP = 0.6                     # between the bottom plates (Metal5) of neighbouring caps
STACK_IN = 0.3                    # a bottom plate's via stack: this far inside the plate's edge
ISLAND = snap(3 * rule("TV1_a") + 0.1)   # the Metal5 island under the top plates' TopVia1 (encloses it by TV1_d)


@dataclass
class Bank:
    """The cap_cmim bank: caps left to right over the cell, their top plates joined by one
    TopMetal1 strap down to a Metal5 island; every plate reaches its net's channel track by a
    Via3/Metal4/Via4 stack (no Metal2: it leaves the channel's risers alone)."""
    caps: list                      # (name, x of the centre)
    top_net: str
    island: Box
    strap: Box
    stacks: list                    # (net, x, Metal5 box it lands on)
    x2: float


def _bank(sch: Subckt, dev, caps) -> Bank | None:
    if not caps:
        stray = [d.name for d in sch.devices if d.letter == "C"]
        if stray:
            raise SilinkError(f"{sch.name}: capacitors {stray} are in no cap bank")
        return None
    listed = set(caps)
    stray = [d.name for d in sch.devices if d.letter == "C" and d.name not in listed]
    if stray:
        raise SilinkError(f"{sch.name}: capacitors {stray} are in no cap bank")
    tops = {sch.device(c).nets[0] for c in caps}
    if len(tops) != 1:
        raise SilinkError(f"{sch.name}: the cap bank's top plates must share one net, not {sorted(tops)}")
    x = row.SIDE_W + 0.3
    placed, stacks = [], []
    tm_lo, tm_hi = 1e9, -1e9
    for c in caps:
        m5 = extent(dev[c], "Metal5")
        tm = extent(dev[c], "TopMetal1")
        cx = snap(x - m5.x1)
        placed.append((c, cx))
        plate = m5.moved(cx, CAP_Y)
        stacks.append((sch.device(c).nets[1], snap(plate.x1 + STACK_IN), plate))
        tm_lo, tm_hi = min(tm_lo, tm.y1), max(tm_hi, tm.y2)
        x = plate.x2 + CAP_GAP
    island = Box(x, CAP_Y - ISLAND / 2, x + ISLAND, CAP_Y + ISLAND / 2)
    top = sch.device(caps[0]).nets[0]
    stacks.append((top, snap(island.cx), island))
    strap = Box(placed[0][1], snap(CAP_Y + tm_lo), island.x2, snap(CAP_Y + tm_hi))
    return Bank(placed, top, island, strap, stacks, island.x2)


def _draw_bank(b: CellBuilder, dev, bank: Bank, segs) -> None:
    for c, cx in bank.caps:
        b.place(c, dev[c], cx, CAP_Y)
    b.rect("Metal5", bank.island)
    tv = rule("TV1_a") / 2
    b.rect("TopVia1", Box(bank.island.cx - tv, CAP_Y - tv, bank.island.cx + tv, CAP_Y + tv))
    b.rect("TopMetal1", bank.strap)
    v = V2 / 2
    pad = snap((rule("Mn_d") ** 0.5) + GRID)          # a Metal4 pad alone meets the area rule
    for net, x, plate in bank.stacks:
        ys = [sg.y for sg in segs if sg.net == net and x in (sg.x1, sg.x2)]
        if not ys:
            raise SilinkError(f"cap bank: net {net} has no track at x={x:.3f}")
        y3 = ys[0]
        y4 = snap(min(max(y3, plate.y1 + pad / 2 + 0.05), plate.y2 - pad / 2 - 0.05))
        b.rect("Via3", Box(x - v, y3 - v, x + v, y3 + v))
        b.rect("Metal4", Box(x - pad / 2, min(y3, y4) - pad / 2, x + pad / 2, max(y3, y4) + pad / 2))
        b.rect("Via4", Box(x - v, y4 - v, x + v, y4 + v))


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
    bank = _bank(sch, dev, caps)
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


class Unroutable(SilinkError):
    """These choices do not route (another set may)."""


def _attempt(sch, dev, columns, ports, min_sites, rng, scratch, bank=None) -> Plan:
    nrow, prow, cols = _devs(sch, dev, columns)
    for r in (nrow, prow):
        _orient(r, rng)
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
    plan_n = _plan_row(nrow, used_elsewhere)
    plan_p = _plan_row(prow, used_elsewhere)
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
            if c.riser and c.net != _rail(c.dev):
                box = _col_box(placed[c.dev.name], c.i)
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
        _draw_bank(b, dev, bank, plan.sol.segs)
    # one pSD over the pmos row: the devices' own pSD would leave notches between unequal widths
    psd = [extent(dev[d.name], "pSD").moved(placed[d.name].bbox.cx, placed[d.name].bbox.cy) for d in plan.prow]
    if psd:
        b.rect("pSD", Box(min(u.x1 for u in psd), min(u.y1 for u in psd),
                          max(u.x2 for u in psd), max(u.y2 for u in psd)))
    for cl, bars in (plan.plan_n, plan.plan_p):
        for ca, cb in bars:
            _bar(b, placed[ca.dev.name], ca, placed[cb.dev.name], cb)
        for c in cl:
            if c.net == _rail(c.dev):
                box = _col_box(placed[c.dev.name], c.i)
                if c.dev.kind == "n":
                    b.rect("Metal1", Box(box.x1, 0.0, box.x2, box.y1 + 0.01))
                else:
                    b.rect("Metal1", Box(box.x1, box.y2 - 0.01, box.x2, row.HEIGHT))
    sol = plan.sol
    for kind, t in plan.col_terms:
        b.via1(t.x, t.y, m1=(t.box.w, PAD), m2=(M2_W, PAD))
    for d in plan.nrow + plan.prow:
        _draw_gate(b, placed[d.name], d, sol.gates[d.name])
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


SEARCH = 400                # tries of orientation, gate-contact and pin choices before giving up
FLIP = 0.25                 # in a variation, the chance that a device is turned round


def _solve(sch, cols_n, cols_p, placed, col_terms, signal_ports, width, rng, stacks=()) -> Solution:
    """Gate contacts, pins, channel tracks for one set of choices (rng None: the preferred ones)."""
    gates = _choose_gates(cols_n, cols_p, placed, rng)
    below, above, reserved = [], [], []
    for kind, t in col_terms + [(d.kind, g) for d, g in gates.values()]:
        _route_term(sch, t, kind, below, above, reserved)
    ch = Channel(0)
    for t in below:
        ch.from_below.setdefault(t.net, []).append(t)
    for t in above:
        ch.from_above.setdefault(t.net, []).append(t)
    lo = max([t.y + PAD / 2 for t in below], default=row.PTAP_MID) + CH_MARGIN
    hi = min([t.y - PAD / 2 for t in above], default=row.NTAP_MID + row.TAP_W) - CH_MARGIN
    pins = _choose_pins(sch, signal_ports, ch, reserved, width, rng)
    for net, (x, down) in pins.items():
        t = Term(net, x, PIN_LOW if down else PIN_HIGH, not down, "pin", Box(x, x, x, x))
        (ch.from_below if down else ch.from_above).setdefault(net, []).append(t)
    for net, x, _ in stacks:        # via stacks from the cap bank land on their net's track at x
        ch.__dict__.setdefault("neutral", {}).setdefault(net, []).append(x)
    segs, straight = _segments(ch)
    for sg in segs:
        sg.width = width
    nrows = _pack_segments(sch, ch, segs, straight)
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


@dataclass
class Seg:
    """A piece of a net's channel wiring between two of its terminals' x (a dogleg at each)."""
    net: str
    x1: float
    x2: float
    row: int = -1
    y: float = 0.0

    width: float = 1e9              # the cell's width: a segment keeps half the spacing from its edges

    @property
    def span(self) -> tuple[float, float]:
        a, z = self.x1 - PAD / 2, self.x2 + PAD / 2
        z = max(z, a + 0.75 + PAD)                  # Metal3 minimum area
        lo, hi = rule("Mn_b") / 2, self.width - rule("Mn_b") / 2
        a = max(a, lo)                              # a pin on the first site: keep to the cell
        z = max(z, a + 0.75 + PAD)
        if z > hi:                                  # grown past the right edge: grow leftwards
            a, z = a - (z - hi), hi
        return snap(a), snap(z)


def _segments(ch: Channel) -> tuple[list[Seg], set[str]]:
    """Each net split at its terminals' x (Deutsch's doglegs). A net whose terminals are all in
    one line, from both sides, is one straight Metal2 wire and takes no track."""
    segs, straight = [], set()
    neutral = ch.__dict__.get("neutral", {})
    for net in sorted(set(ch.from_below) | set(ch.from_above) | set(neutral)):
        ts = ch.from_below.get(net, []) + ch.from_above.get(net, [])
        xs = sorted({t.x for t in ts} | set(neutral.get(net, [])))
        if len(xs) == 1 and not neutral.get(net):
            if ch.from_below.get(net) and ch.from_above.get(net):
                straight.add(net)
                continue
            segs.append(Seg(net, xs[0], xs[0]))     # one terminal alone: a stub track
            continue
        segs += [Seg(net, a, z) for a, z in zip(xs, xs[1:])]
    return segs, straight


def _pack_segments(sch, ch: Channel, segs: list[Seg], straight: set[str]) -> int:
    """Track rows (0 = top) by the left-edge algorithm with vertical constraints on segments.

    A riser from above of net a and one from below of net b closer in x than the Metal2 rules
    allow: every segment of a ending there lies at least two rows over every segment of b ending
    there. Risers of different nets in line from the same side, or in line with a straight wire,
    cannot be ordered: an error."""
    above = [(n, t.x) for n, ts in ch.from_above.items() for t in ts]
    below = [(n, t.x) for n, ts in ch.from_below.items() for t in ts]
    for side in (above, below):
        for i, (n1, x1) in enumerate(side):
            for n2, x2 in side[i + 1:]:
                if n1 != n2 and abs(x1 - x2) < CLOSE:
                    raise Unordered(f"{sch.name}: {n1} and {n2} rise side by side at x={x1:.3f}/{x2:.3f}", 0)
    for n1, x1 in above + below:
        for n2 in straight:
            if n1 != n2 and any(abs(x1 - t.x) < CLOSE for t in ch.from_below[n2]):
                raise Unordered(f"{sch.name}: {n1} in line with the straight wire of {n2}", 0)
    touching = {}
    for k, sg in enumerate(segs):
        for x in {sg.x1, sg.x2}:
            touching.setdefault((sg.net, x), []).append(k)
    preds: dict[int, set[int]] = {k: set() for k in range(len(segs))}
    for na, xa in above:
        for nb, xb in below:
            if na != nb and abs(xa - xb) < CLOSE:
                for kb in touching.get((nb, xb), []):
                    preds[kb].update(touching.get((na, xa), []))
    rank = {k: 0 if sg.net not in ch.from_below else 2 if sg.net not in ch.from_above else 1
            for k, sg in enumerate(segs)}
    rowof: dict[int, int] = {}
    r = 0
    while len(rowof) < len(segs):
        ready = [k for k in range(len(segs)) if k not in rowof and
                 all(p in rowof and rowof[p] + 2 <= r for p in preds[k])]
        if not ready and all(any(p not in rowof for p in preds[k]) for k in range(len(segs)) if k not in rowof):
            raise Unordered(f"{sch.name}: the channel cannot order the tracks of "
                            f"{sorted({segs[k].net for k in range(len(segs)) if k not in rowof})}", 0)
        edge, edge_net = -1e9, None
        for k in sorted(ready, key=lambda k: (rank[k] > min(rank[m] for m in ready), segs[k].span[0], k)):
            a, z = segs[k].span
            # after another net: the Metal3 spacing; after the same net: touching or overlapping
            if a >= edge + rule("Mn_b") or (segs[k].net == edge_net and a <= edge):
                rowof[k] = r
                edge, edge_net = max(edge, z) if segs[k].net == edge_net else z, segs[k].net
        r += 1
    for k, sg in enumerate(segs):
        sg.row = rowof[k]
    return r


def _choose_gates(cols_n: list[Col], cols_p: list[Col], placed, rng) -> dict[str, tuple[Dev, Term]]:
    """Each device's gate contact over a free column: by preference the one least in line with
    the other row's risers and gates of other nets (they would tie the channel's track order);
    with `rng`, a random free column."""
    rising: list[tuple[str, str, float]] = []       # (row kind, net, x)
    for c in cols_n + cols_p:
        if c.riser:
            rising.append((c.dev.kind, c.net, _col_box(placed[c.dev.name], c.i).cx))
    out = {}
    for cl in (cols_n, cols_p):
        devs = list(dict.fromkeys(c.dev for c in cl))
        for d in devs:
            p = placed[d.name]
            if d.side_gate:
                # the left: the column was given the extra gap there
                out[d.name] = (d, _gate_geom(p, d, None, d.side_gate))
                continue
            free = [c for c in cl if c.dev is d and not c.riser]
            n = len([c for c in cl if c.dev is d])

            def score(c: Col):
                x = _col_box(p, c.i).cx
                clash = sum(1 for k, net, u in rising if k != d.kind and net != d.nets["g"] and abs(u - x) < CLOSE)
                return (clash, c.net != _rail(d), -abs(c.i - (n - 1) / 2))
            best = min(free, key=score) if rng is None else rng.choice(free)
            t = _gate_geom(p, d, best.i, 0)
            out[d.name] = (d, t)
            rising.append((d.kind, d.nets["g"], t.x))
    return out


def _gate_geom(p, d: Dev, col: int | None, side: int) -> Term:
    """Where the gate's via goes: over column `col` beyond the strap, or beside the device."""
    straps = p.terms.get("G", [])
    if not straps:
        raise SilinkError(f"device {d.name} has no gate strap")
    g = straps[0]
    cols = sorted(p.terms.get("D", []) + p.terms.get("S", []), key=lambda c: c.cx)
    up = d.kind == "n"
    if col is None:
        x = snap(cols[0].cx - SIDE_GATE if side < 0 else cols[-1].cx + SIDE_GATE)
        return Term(d.nets["g"], x, g.cy, up, "side", g)
    x = cols[col].cx
    if up:
        y = snap(max(c.y2 for c in cols) + rule("M1_b") + PAD / 2)
    else:
        y = snap(min(c.y1 for c in cols) - rule("M1_b") - PAD / 2)
    return Term(d.nets["g"], x, y, up, "gate", g)


def _draw_gate(b: CellBuilder, p, d: Dev, t: Term) -> None:
    g = t.box
    if t.kind == "side":
        b.rect("Metal1", Box(min(t.x - PAD / 2, g.x1), g.y1, max(t.x + PAD / 2, g.x2), g.y2))
        b.via1(t.x, t.y, m1=(PAD, max(SLIM, g.h)), m2=(M2_W, PAD))
    else:
        if t.up:
            b.rect("Metal1", Box(t.x - PAD / 2, g.y1, t.x + PAD / 2, max(t.y + PAD / 2, g.y2)))
        else:
            b.rect("Metal1", Box(t.x - PAD / 2, min(t.y - PAD / 2, g.y1), t.x + PAD / 2, g.y2))
        b.via1(t.x, t.y, m2=(M2_W, PAD))
    if g.w * g.h < rule("M1_d"):            # a one-finger strap alone is below the Metal1 area rule
        grow = snap((rule("M1_d") / g.h - g.w) / 2 + GRID)
        b.rect("Metal1", g.grow(grow, 0))


def _route_term(sch, t: Term, kind: str, below, above, reserved) -> None:
    if t.net in row.RESERVED:
        yt = row.track_y(row.RESERVED[t.net])
        if (yt < t.y) != (kind == "n"):
            raise SilinkError(f"{sch.name}: {t.net} reaches a {kind}mos terminal from the far side of the row")
        reserved.append((t.net, t.x, min(t.y, yt), max(t.y, yt)))
    elif t.net in ("VDD", "VSS"):
        raise SilinkError(f"{sch.name}: {t.net} at a {'gate' if t.kind != 'col' else 'column'} of a "
                          f"{kind}mos is not routed by the tall row (tie cells drive constants)")
    else:
        (below if kind == "n" else above).append(t)


def _choose_pins(sch, nets, ch: Channel, reserved, width, rng) -> dict[str, tuple[float, bool]]:
    """A grid x and a side for each signal port, clear of other nets' risers on that side
    (with `rng`: a random clear column and side)."""
    out: dict[str, tuple[float, bool]] = {}
    n_sites = int(round(width / row.SITE_W))
    for net in sorted(nets):
        own = [t.x for t in ch.from_below.get(net, []) + ch.from_above.get(net, [])]
        centre = sum(own) / len(own) if own else width / 2
        cands = sorted((row.pin_x(i) for i in range(n_sites)), key=lambda x: abs(x - centre))
        sides = (True, False) if rng is None else rng.sample((True, False), 2)
        for down in sides:
            side = ch.from_below if down else ch.from_above
            block = [t.x for n, ts in side.items() if n != net for t in ts]
            block += [x for n, x, _, _ in reserved if n != net]
            block += [x for n, (x, d) in out.items() if d == down]
            ok = [x for x in cands if all(abs(x - u) >= CLOSE for u in block)]
            # best where the other side has no other net's riser in line (no track order imposed)
            other = ch.from_above if down else ch.from_below
            facing = [t.x for n, ts in other.items() if n != net for t in ts]
            ok.sort(key=lambda x: any(abs(x - u) < CLOSE for u in facing))
            if ok:
                out[net] = (ok[0] if rng is None else rng.choice(ok[:4]), down)
                break
        else:
            raise Unroutable(f"{sch.name}: no pin-grid column is free for port {net}")
    return out


def _col_box(p, i: int) -> Box:
    cols = sorted(p.terms.get("D", []) + p.terms.get("S", []), key=lambda b: b.cx)
    return cols[i]


def _bar(b: CellBuilder, pa, ca: Col, pb, cb: Col) -> None:
    xa, xb = _col_box(pa, ca.i), _col_box(pb, cb.i)
    y1, y2 = max(xa.y1, xb.y1), min(xa.y2, xb.y2)
    if y2 - y1 < rule("M1_a"):
        raise SilinkError(f"{ca.dev.name} and {cb.dev.name}: facing columns overlap too little to strap")
    ym = (y1 + y2) / 2
    h = min(y2 - y1, 0.26)
    b.rect("Metal1", Box(xa.x1, snap(ym - h / 2), xb.x2, snap(ym + h / 2)))


# ---------------------------------------------------------------------------------------------
def frame(b: CellBuilder, width: float, used: set[str] = frozenset()) -> None:
    """The row template drawn into a cell of `width`: rings, rails, NWell, reserved tracks."""
    h, t = row.HEIGHT, row.TAP_W
    _strip(b, Box(0, -t / 2, width, t / 2), "ptap", contacts_x=True)
    _strip(b, Box(0, row.PTAP_MID, width, row.PTAP_MID + t), "ptap", contacts_x=True)
    _strip(b, Box(0, row.NTAP_MID, width, row.NTAP_MID + t), "ntap", contacts_x=True)
    _strip(b, Box(0, h - t / 2, width, h + t / 2), "ntap", contacts_x=True)
    for x1 in (0.0, width - row.SIDE_W):
        _strip(b, Box(x1, t / 2 - 0.01, x1 + row.SIDE_W, row.PTAP_MID + 0.01), "ptap", contacts_x=False)
        _strip(b, Box(x1, row.NTAP_MID + t - 0.01, x1 + row.SIDE_W, h - t / 2 + 0.01), "ntap", contacts_x=False)
    b.rect("NWell", Box(-row.NWELL_SIDE, row.NWELL_Y, width + row.NWELL_SIDE, row.NWELL_TOP))
    b.pin("VSS", "Metal1", Box(0, -t / 2, width, t / 2))
    b.pin("VDD", "Metal1", Box(0, h - t / 2, width, h + t / 2))
    reserved_tracks(b, width, used)


def reserved_tracks(b: CellBuilder, width: float, used) -> None:
    """The row-wide Metal3 tracks. In a cell too narrow for the Metal3 area rule on its own
    (tall_fill_1) they reach past the side edges, over the neighbours' identical tracks."""
    over = max(0.0, snap((rule("Mn_d") / row.M3_TRACK_W - width) / 2 + GRID))
    for net, k in row.RESERVED.items():
        y = row.track_y(k)
        box = b.rect("Metal3", Box(-over, y - row.M3_TRACK_W / 2, width + over, y + row.M3_TRACK_W / 2))
        if net in used:
            b.pin(net, "Metal3", box)


def _strip(b: CellBuilder, box: Box, kind: str, contacts_x: bool) -> None:
    """One straight piece of a tap ring: Activ, implant, Metal1 and contacts on the row's grids."""
    enc = rule("pSD_c1")
    b.rect("Activ", box)
    b.rect("Metal1", box)
    b.rect("pSD" if kind == "ptap" else "nSD", box.grow(enc))
    c = rule("Cnt_a") / 2
    if contacts_x:       # along a strip: on the site grid, so abutting and flipped cells agree
        y = snap(box.cy)
        n = int(round(box.w / row.SITE_W))
        for i in range(n):
            x = snap(box.x1 + row.pin_x(i))
            b.rect("Cont", Box(x - c, y - c, x + c, y + c))
    else:                # a side: a column at the side's centre, clear of the strips' contacts
        x = snap(box.cx)
        pitch = 0.36
        y1, y2 = box.y1 + 0.26, box.y2 - 0.26
        n = int((y2 - y1) / pitch + 1e-9) + 1
        y0 = (y1 + y2) / 2 - (n - 1) * pitch / 2
        for i in range(n):
            y = snap(y0 + i * pitch)
            b.rect("Cont", Box(x - c, y - c, x + c, y + c))


def fill_frame(b: CellBuilder, width: float) -> None:
    """A tapless cell: the Metal1 rails, the NWell and the reserved tracks; its boundary."""
    h, t = row.HEIGHT, row.TAP_W
    b.rect("NWell", Box(-row.NWELL_SIDE, row.NWELL_Y, width + row.NWELL_SIDE, row.NWELL_TOP))
    b.pin("VSS", "Metal1", b.rect("Metal1", Box(0, -t / 2, width, t / 2)))
    b.pin("VDD", "Metal1", b.rect("Metal1", Box(0, h - t / 2, width, h + t / 2)))
    reserved_tracks(b, width, set())
    b.boundary(Box(0.0, 0.0, width, h))
