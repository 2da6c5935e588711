"""Rows-and-channels layout for current-mode stacks, derived from the schematic.

A recipe names its devices row by row, bottom (tail) to top (loads). Everything else follows
from the schematic's nets:

- every MOS is drawn with its gate contact on top; its drain takes Magic's inner ("S")
  columns, its source the outer ("D") columns, so the fast node has the least junction;
- gate and drain terminals rise into the channel above their row, sources drop into the
  channel below (bottom row: VSS sources run on Metal1 straight into the tap ring);
- resistors stand upright: first net at the top end, second at the bottom end; a top end on
  VDD in the top row lands on the VDD rail;
- a channel holds one horizontal Metal3 track per net that reaches it; risers are Metal2 with
  Via1 at the device and Via2 at the track; a net in several channels is joined by a Metal2
  jumper at the cell's left edge;
- port nets are pinned on their Metal3 track; VDD and VSS are Metal2 rails along the top and
  bottom edges over the ptap ring.

Crossing risers of different nets are refused with an error naming both, so a recipe that
cannot be routed this way says so instead of shorting.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from silink.errors import SilinkError
from silink.kit import tech
from silink.kit.netlist import Subckt
from silink.kit.tech import rule
from silink.layout.builder import Box, CellBuilder, GRID, M2_S, M2_W, PAD, V1, V2, extent, snap

TRACK_W = M2_W                      # Metal3 track width (= Metal2 minimum)
TRACK_PITCH = snap(TRACK_W + rule("Mn_b") + 0.01)
RISER_W = M2_W
ROW_GAP = 0.6                       # between device bounding boxes in a row
CHANNEL_MARGIN = 0.45               # from a row's top pads / bottom pads to the first track
RING, MARGIN = 0.36, 0.6
RAIL_NETS = ("VDD", "VSS")
NMOS_OPTS = {"topc": 1, "botc": 0}
PMOS_OPTS = {"topc": 1, "botc": 1, "guard": 1}    # in its own n-tap guard ring (to its bulk); gate
# contacts at both ends (with the bottom one only, the generator's pSD misses the gate enclosure, pSD.i)
SLIM = snap(V1 + 2 * tech.rule("V1_c"))             # a Metal1 pad that encloses Via1 by the side minimum


def device_options(rows: list[list[str]], sch: Subckt) -> dict[str, dict]:
    """Generator options the stack needs: nmos with the gate contact on top; pmos flipped (gate
    contact at the bottom, sources up to VDD) inside a guard ring that ties the well to its bulk."""
    out = {}
    for row in rows:
        for n in row:
            d = sch.device(n)
            if d.letter == "M":
                out[n] = dict(PMOS_OPTS if d.model.endswith("pmos") else NMOS_OPTS)
    return out


@dataclass
class Term:
    """One connection point of a device: a via at (x, y) whose net leaves up or down."""
    net: str
    x: float
    y: float
    up: bool
    kind: str            # "gate", "col", "res"
    box: Box             # the Metal1 shape it sits on (column, gate strap, resistor end)


@dataclass
class Channel:
    index: int
    from_below: dict[str, list[Term]] = field(default_factory=dict)
    from_above: dict[str, list[Term]] = field(default_factory=dict)
    row: dict[str, int] = field(default_factory=dict)        # net -> track row, 0 = top
    span: dict[str, tuple[float, float]] = field(default_factory=dict)   # net -> track x extent
    bottom: float = 0.0
    tracks: dict[str, float] = field(default_factory=dict)    # net -> y

    @property
    def nrows(self) -> int:
        return max(self.row.values(), default=-1) + 1

    def height(self) -> float:
        n = self.nrows
        return max(2 * CHANNEL_MARGIN + TRACK_W + max(n - 1, 0) * TRACK_PITCH, 2 * CHANNEL_MARGIN)


def draw(b: CellBuilder, sch: Subckt, dev: dict, rows: list[list[str]], ports: dict[str, str]) -> None:
    """Place, wire, ring and pin a stack. `ports` maps pin name -> kind (the cell's pins)."""
    if not rows:
        raise SilinkError(f"{sch.name}: a stack needs at least one row")
    # Plan; where a channel's tracks cannot be ordered, slide the row above it sideways and retry.
    shift = [0.0] * len(rows)
    tries = {r: iter(SLIDES) for r in range(len(rows))}
    while True:
        xs = _row_x(dev, rows, shift)
        rel, tops = _relative_terms(sch, dev, xs)
        try:
            channels, jumper = _plan_channels(sch, rel, len(rows))
            break
        except Unordered as e:
            r = e.channel + 1 if e.channel + 1 < len(rows) else e.channel
            nxt = next(tries[r], None)
            if nxt is None:
                raise SilinkError(str(e) + f" (row {r} slid by up to {SLIDES[-1]} um)") from None
            shift[r] = nxt
    # rows and channels bottom to top
    ys, y = [], 0.0
    for r in range(len(rows)):
        ys.append(y)
        ch = channels[r]
        ch.bottom = y + tops[r]
        if r < len(rows) - 1 or ch.row:
            y = snap(ch.bottom + ch.height())
    for r, row in enumerate(xs):
        wells = []
        for name, x in row:
            y = snap(ys[r] - extent(dev[name]).y1)
            placed = b.place(name, dev[name], x, y)
            for g in placed.terms.get("G", []):         # a one-finger strap is below the M1 area rule
                if g.w * g.h < tech.rule("M1_d"):
                    grow = snap((tech.rule("M1_d") / g.h - g.w) / 2 + GRID)
                    b.rect("Metal1", g.grow(grow, 0))
            if sch.device(name).model.endswith("pmos"):
                wells.append(extent(dev[name], "NWell").moved(x, y))
        if len(wells) > 1:                              # one well for the row (all at VDD)
            if any(sch.device(n).nets[3] != "VDD" for n, _ in row if sch.device(n).model.endswith("pmos")):
                raise SilinkError(f"{sch.name}: pmos of row {r} with bulks other than VDD need wells apart")
            b.rect("NWell", Box(min(w.x1 for w in wells), min(w.y1 for w in wells),
                                max(w.x2 for w in wells), max(w.y2 for w in wells)))
    for ch in channels:
        _assign_tracks(ch)
    # terminals: vias and pads at the devices; risers to the tracks. When nets leave the top row
    # upwards (a channel above it), VDD rises through that channel to a rail above it.
    top_ch = channels[-1]
    rail_low = top_ch.bottom + top_ch.height() if top_ch.row else None
    vdd_tops, vss_drops = [], []
    risers: list[tuple[int, str, float, float, float]] = []      # channel, net, x, y1, y2
    for r, terms in enumerate(rel):
        for t in terms:
            t = _moved(t, ys[r])
            if not t.up and r == 0:
                if t.net != "VSS" or t.kind != "col":
                    raise SilinkError(f"{sch.name}: net {t.net} leaves the bottom row downwards")
                vss_drops.append(t.box)
                continue
            if t.up and r == len(rows) - 1 and t.net == "VDD":
                vdd_tops.append(t)
                _draw_term_via(b, t)
                if rail_low is not None:
                    risers.append((top_ch.index, "VDD", t.x, t.y, rail_low + PAD / 2))
                continue
            if t.net in RAIL_NETS and not _vss_down(t, r):
                raise SilinkError(f"{sch.name}: {t.net} inside the stack (row {r}) is not routed by it")
            ch = channels[r] if t.up else channels[r - 1]
            _draw_term_via(b, t)
            y1, y2 = sorted((t.y, ch.tracks[t.net]))
            risers.append((ch.index, t.net, t.x, y1, y2))
    _check_risers(sch, risers)
    vias: dict[tuple[int, str], list[float]] = {}
    for c, net, x, y1, y2 in risers:
        b.rect("Metal2", Box(x - RISER_W / 2, y1, x + RISER_W / 2, y2))
        if net == "VDD":
            continue                                    # it ends in the VDD rail
        done = vias.setdefault((c, net), [])
        if all(abs(x - v) >= V2 + tech.rule("Vn_b") for v in done):
            b.via2(x, channels[c].tracks[net])
            done.append(x)
    _fill_close_risers(b, risers)
    _tracks_and_jumpers(b, sch, channels, jumper, ports)
    outer = b.ring(MARGIN, RING)
    for c in vss_drops:
        b.rect("Metal1", Box(c.x1, outer.y1 + RING - 0.01, c.x2, c.y1 + 0.01))
    if "VSS" in jumper:                                 # VSS tracks reach the rail on their jumper
        ys = [ch.tracks["VSS"] for ch in channels if "VSS" in ch.tracks]
        x = jumper["VSS"]
        b.rect("Metal2", Box(x - RISER_W / 2, outer.y1 + RING / 2, x + RISER_W / 2, max(ys) + PAD / 2))
    b.pin("VSS", "Metal2", b.rect("Metal2", Box(outer.x1, outer.y1, outer.x2, outer.y1 + RING)))
    b.via1_row(outer.x1 + RING, outer.x2 - RING, outer.y1 + RING / 2)
    if vdd_tops:
        if rail_low is None:                            # the rail lies over the top row's VDD ends
            rail_low = min(t.y for t in vdd_tops) - PAD / 2
        b.vdd_rail(outer, rail_low)
    b.boundary(outer)


# ---------------------------------------------------------------------------------------------
class Unordered(SilinkError):
    """A channel whose tracks no order can serve with the rows where they are."""
    def __init__(self, msg: str, channel: int):
        super().__init__(msg)
        self.channel = channel


SLIDES = (0.25, -0.25, 0.5, -0.5, 0.75, -0.75, 1.0, -1.0)


def _row_x(dev, rows, shift):
    """Devices left to right, each row centred on x = shift[row]."""
    out = []
    for row, dx in zip(rows, shift):
        widths = [extent(dev[n]).w for n in row]
        x = dx - (sum(widths) + ROW_GAP * (len(row) - 1)) / 2
        line = []
        for n, w in zip(row, widths):
            line.append((n, snap(x + w / 2)))
            x += w + ROW_GAP
        out.append(line)
    return out


def _relative_terms(sch: Subckt, dev, xs):
    """Every device's terminals with its row's bottom at y = 0 (a scratch placement), and each
    row's top (device tops and gate pads)."""
    scratch = CellBuilder("_scratch")
    rel, tops = [], []
    for row in xs:
        terms, top = [], 0.0
        for name, x in row:
            p = scratch.place(name, dev[name], x, -extent(dev[name]).y1)
            t = _device_terms(sch, sch.device(name), p)
            terms += t
            top = max([top, p.bbox.y2] + [u.y + PAD / 2 for u in t if u.kind == "gate"])
        rel.append(terms)
        tops.append(top)
    return rel, tops


def _device_terms(sch: Subckt, d, p) -> list[Term]:
    if d.letter == "M":
        drain, gate, source, bulk = d.nets
        cols_d, cols_s = p.terms["S"], p.terms["D"]       # Magic's inner columns carry the drain
        g = p.term("G")
        x0 = cols_s[0]
        top = [lambda c: snap(c.y2 - 0.05 - V1 / 2), lambda c: snap(c.y1 + 0.05 + V1 / 2)]
        if d.model.endswith("pmos"):                    # flipped: gate (bottom strap) and drain down, source up
            ring = p.terms["B"][1]                      # the guard ring's top side
            return ([Term(gate, x0.cx, g.cy, False, "strap", g)]
                    + [Term(drain, c.cx, top[1](c), False, "col", c) for c in cols_d]
                    + [Term(source, c.cx, top[0](c), True, "col", c) for c in cols_s]
                    + [Term(bulk, ring.cx, ring.cy, True, "ring", ring)])
        gy = snap(max(c.y2 for c in cols_d + cols_s) + tech.rule("M1_b") + PAD / 2)
        return ([Term(gate, x0.cx, gy, True, "gate", g)]
                + [Term(drain, c.cx, top[0](c), True, "col", c) for c in cols_d]
                + [Term(source, c.cx, top[1](c), False, "col", c) for c in cols_s])
    if d.letter == "R":
        top, bottom = p.term("B"), p.term("A")
        return [Term(d.nets[0], top.cx, top.cy, True, "res", top),
                Term(d.nets[1], bottom.cx, bottom.cy, False, "res", bottom)]
    raise SilinkError(f"{sch.name}: device {d.name} ({d.model}) has no place in a stack")


def _moved(t: Term, dy: float) -> Term:
    return Term(t.net, t.x, snap(t.y + dy), t.up, t.kind, t.box.moved(0, dy))


def _plan_channels(sch: Subckt, rel: list[list[Term]], nrows: int) -> tuple[list[Channel], dict[str, float]]:
    """Which nets enter which channel, the left-edge jumpers of nets in several channels, and the
    track rows. Returns the channels and net -> jumper x."""
    chans = [Channel(i) for i in range(nrows)]
    for r, terms in enumerate(rel):
        for t in terms:
            if t.net in RAIL_NETS and not _vss_down(t, r):
                continue
            if t.up:
                chans[r].from_below.setdefault(t.net, []).append(t)
            elif r > 0:
                chans[r - 1].from_above.setdefault(t.net, []).append(t)
    for ch in chans:
        _slide_resistor_risers(ch)
    where: dict[str, list[int]] = {}
    for ch in chans:
        for net in set(ch.from_above) | set(ch.from_below):
            where.setdefault(net, []).append(ch.index)
    xs = [t.x for terms in rel for t in terms]
    left = (min(xs) if xs else 0.0) - 1.0
    # a net in several channels gets a jumper; VSS in a channel always does (down to the rail)
    jumper = {net: snap(left - i * TRACK_PITCH)
              for i, net in enumerate(sorted(n for n, cs in where.items() if len(cs) > 1 or n == "VSS"))}
    for ch in chans:
        for net in set(ch.from_above) | set(ch.from_below):
            px = [t.x for t in ch.from_above.get(net, []) + ch.from_below.get(net, [])]
            if net in jumper:
                px.append(jumper[net])
            lo, hi = min(px) - PAD / 2, max(px) + PAD / 2
            ch.span[net] = (lo, max(hi, lo + 0.75 + PAD))       # Metal3 minimum area
        ch.row = _pack_tracks(sch, ch)
    return chans, jumper


def _vss_down(t: Term, row: int) -> bool:
    """A VSS source above the bottom row: it drops into the channel below and rides a VSS track
    and the left-edge jumper down to the rail."""
    return t.net == "VSS" and not t.up and row > 0


def _slide_resistor_risers(ch: Channel) -> None:
    """A resistor end is wide: put its riser where it is farthest from other nets' risers that
    come from the other side of the channel (ties: nearest the end's centre)."""
    for mine, other in ((ch.from_above, ch.from_below), (ch.from_below, ch.from_above)):
        for net, terms in mine.items():
            for t in terms:
                if t.kind != "res":
                    continue
                xs = [x for n, ts in other.items() if n != net for x in (u.x for u in ts)]
                lo, hi = t.box.x1 + PAD / 2, t.box.x2 - PAD / 2
                cands = [snap(lo + i * 0.05) for i in range(int((hi - lo) / 0.05 + 1e-9) + 1)] or [t.box.cx]
                t.x = max(cands, key=lambda x: (min([abs(x - u) for u in xs] + [9.9]), -abs(x - t.box.cx)))


def _pack_tracks(sch: Subckt, ch: Channel) -> dict[str, int]:
    """Track rows (0 = top) by the left-edge algorithm with vertical constraints.

    Nets whose tracks do not overlap in x share a row. A riser from above to net a and one from
    below to net b, closer in x than the Metal2 rules allow, need b at least two rows under a
    (on adjacent rows the two via pads would be too close). Risers of different nets at the same x
    from the same side cannot be separated by any order: that is an error for the recipe to fix.
    """
    close = RISER_W + M2_S - 1e-9
    above = [(n, t.x) for n, ts in ch.from_above.items() for t in ts]
    below = [(n, t.x) for n, ts in ch.from_below.items() for t in ts]
    for side in (above, below):
        for i, (n1, x1) in enumerate(side):
            for n2, x2 in side[i + 1:]:
                if n1 != n2 and abs(x1 - x2) < close:
                    raise Unordered(f"{sch.name}: {n1} and {n2} rise side by side at x={x1:.3f}/{x2:.3f} "
                                    f"into channel {ch.index}", ch.index)
    preds: dict[str, set[str]] = {n: set() for n in ch.span}
    for na, xa in above:
        for nb, xb in below:
            if na != nb and abs(xa - xb) < close:
                preds[nb].add(na)
    # from-above-only nets prefer high rows, from-below-only low rows (shorter risers)
    rank = {n: 0 if n not in ch.from_below else 2 if n not in ch.from_above else 1 for n in ch.span}
    row: dict[str, int] = {}
    r = 0
    while len(row) < len(ch.span):
        ready = [n for n in ch.span if n not in row and all(p in row and row[p] + 2 <= r for p in preds[n])]
        if not ready and all(any(p not in row for p in preds[n]) for n in ch.span if n not in row):
            raise Unordered(f"{sch.name}: channel {ch.index} cannot order the tracks of "
                            f"{sorted(n for n in ch.span if n not in row)} (risers cross both ways)", ch.index)
        edge = -1e9
        for n in sorted(ready, key=lambda n: (rank[n] > min(rank[m] for m in ready), ch.span[n][0], n)):
            lo, hi = ch.span[n]
            if lo >= edge + tech.rule("Mn_b"):
                row[n] = r
                edge = hi
        r += 1
    return row


def _assign_tracks(ch: Channel) -> None:
    top = ch.bottom + ch.height() - CHANNEL_MARGIN - TRACK_W / 2
    ch.tracks = {net: snap(top - r * TRACK_PITCH) for net, r in ch.row.items()}


def _draw_term_via(b: CellBuilder, t: Term) -> None:
    if t.kind == "gate":
        b.rect("Metal1", Box(t.x - PAD / 2, t.box.y1, t.x + PAD / 2, t.y + PAD / 2))
        b.via1(t.x, t.y, m2=(RISER_W, PAD))
    elif t.kind in ("strap", "ring"):                 # on a 0.16 um strap: a slim pad across it
        b.via1(t.x, t.y, m1=(PAD, max(SLIM, t.box.h)), m2=(RISER_W, PAD))
    elif t.kind == "col":
        b.via1(t.x, t.y, m1=(t.box.w, PAD), m2=(RISER_W, PAD))
    else:
        b.via1(t.x, t.y, m1=(PAD, t.box.h), m2=(RISER_W, PAD))


def _overlap(a1, b1, a2, b2, gap):
    return a1 < b2 + gap and a2 < b1 + gap


def _check_risers(sch: Subckt, risers) -> None:
    """Two Metal2 risers of different nets closer than the Metal2 rules allow is a short: refuse."""
    for i, (c1, n1, x1, a1, b1) in enumerate(risers):
        for c2, n2, x2, a2, b2 in risers[i + 1:]:
            if n1 != n2 and abs(x1 - x2) < RISER_W + M2_S - 1e-9 and \
                    _overlap(a1 - PAD / 2, b1 + PAD / 2, a2 - PAD / 2, b2 + PAD / 2, M2_S):
                raise SilinkError(f"{sch.name}: risers of {n1} and {n2} collide near x={x1:.3f}; "
                                  "move a device in the recipe's rows")


def _fill_close_risers(b: CellBuilder, risers) -> None:
    """Risers of one net closer than the Metal2 spacing: fill the gap where they run side by side
    (a gap narrower than the rule is a DRC error even within a net)."""
    for i, (c1, n1, x1, a1, b1) in enumerate(risers):
        for c2, n2, x2, a2, b2 in risers[i + 1:]:
            y1, y2 = max(a1, a2) - PAD / 2, min(b1, b2) + PAD / 2
            if n1 == n2 and 0 < abs(x1 - x2) < RISER_W + M2_S and y2 > y1:
                lo, hi = sorted((x1, x2))
                b.rect("Metal2", Box(lo - RISER_W / 2, y1, hi + RISER_W / 2, y2))


def _tracks_and_jumpers(b: CellBuilder, sch: Subckt, channels: list[Channel], jumper: dict[str, float],
                        ports) -> None:
    pinned: set[str] = set()
    for ch in channels:
        for net in sorted(ch.span):
            lo, hi = ch.span[net]
            y = ch.tracks[net]
            track = b.rect("Metal3", Box(lo, y - TRACK_W / 2, hi, y + TRACK_W / 2))
            if net in ports and net not in pinned:
                b.pin(net, "Metal3", track)
                pinned.add(net)
    for net, x in jumper.items():
        ys = [ch.tracks[net] for ch in channels if net in ch.tracks]
        b.rect("Metal2", Box(x - RISER_W / 2, min(ys) - PAD / 2, x + RISER_W / 2, max(ys) + PAD / 2))
        for y in ys:
            b.via2(x, y)
    missing = [n for n in ports if n not in RAIL_NETS and n not in pinned]
    if missing:
        raise SilinkError(f"{sch.name}: ports {missing} reach no channel of the stack")
