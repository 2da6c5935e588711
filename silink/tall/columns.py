"""The devices of a tall cell in columns: the spacings, each device's orientation and column
plan (source and drain columns, bars to neighbours), and the cap_cmim bank over the cell.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from silink.errors import SilinkError
from silink.kit.netlist import Subckt
from silink.kit.tech import rule
from silink.layout.builder import Box, CellBuilder, GRID, M2_S, M2_W, V1, V2, extent, snap
from silink.tall import row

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


# ---------------------------------------------------------------------------------------------
def row_devices(sch: Subckt, dev, columns) -> tuple[list[Dev], list[Dev], list]:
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


def rail_of(d: Dev) -> str:
    return "VSS" if d.kind == "n" else "VDD"


def orient(row_devs: list[Dev], rng=None) -> None:
    """Give each one-finger device's columns (s, d) or (d, s) so that the most facing columns of
    neighbours share a signal net (a chain: dynamic programming over the two choices)."""
    if not row_devs:
        return
    rail = rail_of(row_devs[0])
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


def plan_row(row_devs: list[Dev], used_elsewhere) -> tuple[list[Col], list[tuple[Col, Col]]]:
    """Columns, bars between facing columns of one net, and which columns rise.

    `used_elsewhere(net, cols)` says whether the net reaches anything besides these columns."""
    cols = [Col(d, i, n) for d in row_devs for i, n in enumerate(d.cols)]
    bars = []
    for a, b in zip(row_devs, row_devs[1:]):
        ca = next(c for c in cols if c.dev is a and c.i == len(a.cols) - 1)
        cb = next(c for c in cols if c.dev is b and c.i == 0)
        if ca.net == cb.net and ca.net != rail_of(a):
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
        if net == rail_of(members[0].dev) or not used_elsewhere(net, members):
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


def plan_bank(sch: Subckt, dev, caps) -> Bank | None:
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


def draw_bank(b: CellBuilder, dev, bank: Bank, segs) -> None:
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


class Unroutable(SilinkError):
    """These choices do not route (another set may)."""


SEARCH = 400                # tries of orientation, gate-contact and pin choices before giving up
FLIP = 0.25                 # in a variation, the chance that a device is turned round
