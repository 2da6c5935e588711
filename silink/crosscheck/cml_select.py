"""The independent bench of cml_mux2fb's R_F sweep (reports/cml_dc.csv `select_dc_gain_*`,
`select_hysteresis_mv_*`), written from the README's definitions: the select path's DC transfer, A
held high and B low (level 1), S swept about its level-2 common mode. The conventional selector on
the extracted cml_mux2, the drawn R_F on the extracted cml_mux2fb, every other R_F (w x l, or
joined) on cml_mux2fb's hand schematic with its R_F devices resized.

- gain_deck: every gain row in one run, two copies of each selector, the second 2 mV ahead; the
  gain is the largest difference of their Zdiff over 2 mV (1 mV steps).
- hysteresis_deck: one run per row (a selector that latches could flip another in a shared run),
  a copy swept up (S_diff = +Vs) and one swept down (-Vs) on the definitions' grid (+-0.15 V in
  0.5 mV steps), each starting in the state its first S_diff selects, each read at every S_diff of
  the grid (`.meas FIND ... AT`); the largest difference, judged as the file's is: free of
  hysteresis or latching.
"""
from __future__ import annotations

import re
from pathlib import Path

from silink.crosscheck.cml_common import SHIFT, SWING, Bench, inst, subckt, x_device
from silink.crosscheck.inputs import Inputs
from silink.errors import SilinkError
from silink.kit import netlist
from silink.limits import gates

SWEEP_V, STEP_V = 0.15, 0.0005        # the definitions' sweep of S_diff (hysteresis)
FREE, LATCHES = "free of hysteresis", "latches"


def _rf_devices(devs) -> tuple[list, set[str]]:
    """The R_F resistors (rppd on the sources of the feedback pair: gated by ZP / ZN), those sources."""
    srcs = {n for d in devs if "nmos" in d[2] and d[1][1] in ("ZP", "ZN") for n in (d[1][0], d[1][2])} - {"ZP", "ZN"}
    return [d for d in devs if d[2] == "rppd" and set(d[1][:2]) & srcs], srcs


def rf_variant(path: Path, w_um: float, l_um: float, cell: str = "cml_mux2fb") -> tuple[str, list[str], list[str]]:
    """The hand schematic with each R_F device `w_um` wide and `l_um` long (0 x 0: shorted), renamed:
    (name, ports, lines)."""
    ports, body = subckt(path, cell)
    rf, _ = _rf_devices([d for d in map(x_device, body) if d])
    if not rf:
        raise SilinkError(f"{cell}: no R_F device in its schematic {path}")
    name, names, out = f"{cell}_rf{w_um:g}x{l_um:g}".replace(".", "p"), {d[0] for d in rf}, []
    for line in body[1:-1]:
        d = x_device(line)
        if d and d[0] in names:
            line = f"V{d[0]} {d[1][0]} {d[1][1]} 0" if l_um == 0 else \
                re.sub(r"(?i)\bw=\S+", f"w={w_um:g}u", re.sub(r"(?i)\bl=\S+", f"l={l_um:g}u", line))
        out.append(line)
    return name, ports, [f".subckt {name} " + " ".join(ports), *out, f".ends {name}"]


def _setup(inp: Inputs, corner: str) -> tuple[Bench, tuple[float, float], Path]:
    """The bench with the select path's sources, the drawn R_F (w, l; 0 x 0: joined), the hand schematic."""
    b = Bench(inp, "cml_mux2fb", corner)
    rf, srcs = _rf_devices([d for d in map(x_device, subckt(inp.netlist("cml_mux2fb"), "cml_mux2fb")[1]) if d])
    if not srcs:
        raise SilinkError(f"cml_mux2fb {corner}: no feedback pair (devices gated by ZP / ZN) in its netlist")
    drawn = (netlist.value(rf[0][3]["w"]) * 1e6, netlist.value(rf[0][3]["l"]) * 1e6) if rf else (0.0, 0.0)
    b.lines += [f"Vcm scm 0 {b.vdd - SHIFT - SWING / 2:g}", f"Vah ah 0 {b.vdd:g}", f"Val al 0 {b.vdd - SWING:g}"]
    return b, drawn, inp.netlist("cml_mux2fb").parent.parent / "cml_mux2fb.sp"


def _selector(b: Bench, label: str, drawn: tuple[float, float], sch: Path) -> tuple[str, list[str]]:
    """The subcircuit (name, ports) of a sweep point ('conventional', 'rf_joined', 'rf_<w>x<l>um'),
    its netlist included in the bench."""
    m = re.fullmatch(r"rf_(?:joined|([\d.]+)x([\d.]+)um)", label)
    rf = None if not m else (float(m.group(1)), float(m.group(2))) if m.group(1) else (0.0, 0.0)
    if label == "conventional" or (rf and all(abs(x - y) < 1e-6 for x, y in zip(rf, drawn))):
        name = "cml_mux2" if not m else "cml_mux2fb"
        return name, b.include(name)
    if rf and sch.is_file():
        name, ports, lines = rf_variant(sch, *rf)
        b.dut += lines
        return name, ports
    raise SilinkError(f"cml_mux2fb {b.corner}: '{label}' is neither the conventional selector nor an R_F (w x l) of "
                      f"the feedback selector (drawn {drawn[0]:g} x {drawn[1]:g} um; others need the hand "
                      f"schematic {sch})")


def _copy(b: Bench, s: str, name: str, ports: list[str], sign: int, zp0: float, zn0: float) -> None:
    """A copy of the selector on S_diff = sign x v(sq_<s>), starting from ZP, ZN = zp0, zn0."""
    b.lines += [f"Esp_{s} sp_{s} scm sq_{s} 0 {sign * 0.5:g}", f"Esn_{s} sn_{s} scm sq_{s} 0 {-sign * 0.5:g}",
                inst(s, ports, name, {"AP": "ah", "AN": "al", "BP": "al", "BN": "ah", "SP": f"sp_{s}",
                                      "SN": f"sn_{s}", "ZP": f"zp_{s}", "ZN": f"zn_{s}", "VBN": "vbn", "VDD": "vdd",
                                      "VSS": "0"}, b.corner),
                f".nodeset v(zp_{s})={zp0:g} v(zn_{s})={zn0:g}", f"Ez_{s} z_{s} 0 zp_{s} zn_{s} 1"]


def _tag(label: str) -> str:
    return re.sub(r"\W", "", label.replace(".", "p")).lower()


def gain_deck(inp: Inputs, corner: str, rows: list[str]):
    """One DC sweep for every gain row: A high, B low (level 1), S = 0.85 V +- Sdiff / 2 (level 2),
    Sdiff from -0.15 V up in 1 mV steps; gain: the largest 2 mV finite difference of Zdiff over Sdiff,
    from two copies of each selector, the second's Sdiff 2 mV ahead, both starting with Z = B (low)."""
    b, drawn, sch = _setup(inp, corner)
    b.lines.append("Vs sd 0 0")
    tags = {q: _tag(q.replace("select_dc_gain_", "")) for q in rows}
    for q, tag in tags.items():
        name, ports = _selector(b, q.replace("select_dc_gain_", ""), drawn, sch)
        for c, ahead in ((1, 0.0), (2, 0.002)):
            b.lines.append(f"Vq_{tag}{c} sq_{tag}{c} sd {ahead:g}")
            _copy(b, f"{tag}{c}", name, ports, 1, b.vdd - SWING, b.vdd)
        b.lines.append(f"Bg_{tag} g_{tag} 0 V=(v(z_{tag}2)-v(z_{tag}1))/0.002")
    meas = [f".meas dc g_{t} MAX v(g_{t})" for t in tags.values()]
    return b.text(".dc Vs -0.15 0.148 0.001", meas), lambda r: {q: r[f"g_{t}"] for q, t in tags.items()}


def hysteresis_deck(inp: Inputs, corner: str, row: str):
    """One hysteresis row's run: a copy swept up (S_diff = +Vs, from Z = B low) and one swept down
    (S_diff = -Vs, from Z = A high), Vs over +-SWEEP_V in STEP_V steps; Zdiff of each read at every
    S_diff of that grid (the down copy at Vs = -S_diff); the largest up/down difference (mV), judged
    by gates.HYSTERESIS: FREE or LATCHES."""
    b, drawn, sch = _setup(inp, corner)
    name, ports = _selector(b, row.replace("select_hysteresis_mv_", ""), drawn, sch)
    b.lines += ["Vs sq_u 0 0", "Ed sq_d 0 sq_u 0 1"]
    _copy(b, "u", name, ports, 1, b.vdd - SWING, b.vdd)
    _copy(b, "d", name, ports, -1, b.vdd, b.vdd - SWING)
    n = round(2 * SWEEP_V / STEP_V)
    grid = [round(-SWEEP_V + k * STEP_V, 7) for k in range(n + 1)]
    meas = [f".meas dc {w}{k} FIND v(z_{w}) AT={v * sign:g}"
            for k, v in enumerate(grid) for w, sign in (("u", 1), ("d", -1))]

    def verdict(r):
        mv = max(abs(r[f"u{k}"] - r[f"d{k}"]) for k in range(n + 1)) * 1000
        return {row: FREE if gates.HYSTERESIS.passes(mv) else LATCHES}
    return b.text(f".dc Vs {-SWEEP_V:g} {SWEEP_V:g} {STEP_V:g}", meas), verdict
