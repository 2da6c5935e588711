"""The channel routing of a tall cell: each net split into segments at its terminals' x, packed
on Metal3 tracks (left edge with vertical constraints), gate contacts and pins chosen, Metal2
risers and Metal1 bars drawn.
"""
from __future__ import annotations

from dataclasses import dataclass

from silink.errors import SilinkError
from silink.kit.tech import rule
from silink.layout.builder import Box, CellBuilder, GRID, M2_W, PAD, snap
from silink.layout.stack import Channel, Term, Unordered
from silink.tall import row
from silink.tall.columns import CLOSE, Col, Dev, SIDE_GATE, SLIM, Unroutable, rail_of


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


def net_segments(ch: Channel) -> tuple[list[Seg], set[str]]:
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


def pack_segments(sch, ch: Channel, segs: list[Seg], straight: set[str]) -> int:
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


def choose_gates(cols_n: list[Col], cols_p: list[Col], placed, rng) -> dict[str, tuple[Dev, Term]]:
    """Each device's gate contact over a free column: by preference the one least in line with
    the other row's risers and gates of other nets (they would tie the channel's track order);
    with `rng`, a random free column."""
    rising: list[tuple[str, str, float]] = []       # (row kind, net, x)
    for c in cols_n + cols_p:
        if c.riser:
            rising.append((c.dev.kind, c.net, col_box(placed[c.dev.name], c.i).cx))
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
                x = col_box(p, c.i).cx
                clash = sum(1 for k, net, u in rising if k != d.kind and net != d.nets["g"] and abs(u - x) < CLOSE)
                return (clash, c.net != rail_of(d), -abs(c.i - (n - 1) / 2))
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


def draw_gate(b: CellBuilder, p, d: Dev, t: Term) -> None:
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


def route_term(sch, t: Term, kind: str, below, above, reserved) -> None:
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


def choose_pins(sch, nets, ch: Channel, reserved, width, rng) -> dict[str, tuple[float, bool]]:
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


def col_box(p, i: int) -> Box:
    cols = sorted(p.terms.get("D", []) + p.terms.get("S", []), key=lambda b: b.cx)
    return cols[i]


def bar(b: CellBuilder, pa, ca: Col, pb, cb: Col) -> None:
    xa, xb = col_box(pa, ca.i), col_box(pb, cb.i)
    y1, y2 = max(xa.y1, xb.y1), min(xa.y2, xb.y2)
    if y2 - y1 < rule("M1_a"):
        raise SilinkError(f"{ca.dev.name} and {cb.dev.name}: facing columns overlap too little to strap")
    ym = (y1 + y2) / 2
    h = min(y2 - y1, 0.26)
    b.rect("Metal1", Box(xa.x1, snap(ym - h / 2), xb.x2, snap(ym + h / 2)))
