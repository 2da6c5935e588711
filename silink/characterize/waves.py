"""Reading a characterization deck's waveforms: crossings, edge delay and transition, static
and dynamic supply power, internal energy, settling (thresholds: characterize.nldm_method).
"""
from __future__ import annotations

import math

import numpy as np

from silink.characterize.nldm_method import DELAY_TH, LOAD_MID_PF, SLEW_HI, SLEW_LO, node


def is_ground(pin: str) -> bool:
    return pin.upper().startswith(("VSS", "GND"))


def value_at(t: np.ndarray, y: np.ndarray, when: float) -> float:
    return float(np.interp(when, t, y))


def integral_of(t_ns: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    """Integral of y over t in [a, b] ns, result in y * s."""
    grid = np.concatenate(([a], t_ns[(t_ns > a) & (t_ns < b)], [b]))
    return float(_trapezoid(np.interp(grid, t_ns, y), grid)) * 1e-9


_trapezoid = getattr(np, "trapezoid", None) or np.trapz      # numpy 2 renamed it


def last_crossing(t: np.ndarray, v: np.ndarray, level: float, a: float, b: float, rising: bool) -> float:
    """Last crossing of `level` in direction `rising` within [a, b] ns (nan if none)."""
    m = (t >= a) & (t <= b)
    tt, vv = t[m], v[m] - level
    s = np.sign(vv)
    idx = np.where((s[:-1] <= 0) & (s[1:] > 0) if rising else (s[:-1] >= 0) & (s[1:] < 0))[0]
    if not len(idx):
        return math.nan
    i = idx[-1]
    return float(tt[i] - vv[i] * (tt[i + 1] - tt[i]) / (vv[i + 1] - vv[i]))


def edge_timing(t, v, vdd, a, b, rising, t_in50):
    """Delay (from t_in50) and 20-80 transition of an output edge in [a, b]."""
    t50 = last_crossing(t, v, DELAY_TH * vdd, a, b, rising)
    tl = last_crossing(t, v, SLEW_LO * vdd, a, b, rising)
    th = last_crossing(t, v, SLEW_HI * vdd, a, b, rising)
    return t50 - t_in50, abs(th - tl)


STATIC_WINDOW_NS = 0.25     # static power is the mean over this long before a window's ends


def mean_power(t: np.ndarray, p: np.ndarray, a: float, b: float) -> float:
    """Mean of the power p over [a, b] ns, W."""
    return integral_of(t, p, a, b) / ((b - a) * 1e-9)


def _static_power(t: np.ndarray, p: np.ndarray, end: float) -> float:
    """Mean power over [end - STATIC_WINDOW_NS, end - 0.01 ns]: quiet before an edge. A sample at
    the edge itself is no good: a ramp's start is a breakpoint where the current steps."""
    return mean_power(t, p, end - STATIC_WINDOW_NS, end - 0.01)


def dynamic_energy(t: np.ndarray, p: np.ndarray, a: float, e: float) -> float:
    """Supply energy over [a, e] ns minus the static power over it, J. The static power is the lower of
    the two quiet windows' (before the start, before the end): a static CMOS cell's is its leakage, and
    the higher one still carries the tail of an earlier edge (at slow, 1.5 ns after a clock edge into
    40 fF the output is still moving: taken as static, it halved a divider's clock-fall energy)."""
    static = min(_static_power(t, p, a), _static_power(t, p, e))
    return integral_of(t, p, a, e) - static * (e - a) * 1e-9


def internal_energy(b: "_Bench", o: dict, k: int, a: float, e: float, loads: dict) -> float:
    """Internal energy of instance k over the window [a, e] ns, J: the dynamic supply energy minus
    C_load * VDD^2 for every output that rises in the window, shared equally between the
    outputs that switch in it (an output not in `loads` carries LOAD_MID_PF)."""
    t, vdd = o["t"], b.c.vdd
    energy = dynamic_energy(t, b.power(o, k), a, e)
    switching = 0
    for q in b.spec.outputs:
        v = o[f"v({node(q, k)})"]
        dv = value_at(t, v, e) - value_at(t, v, a)
        if abs(dv) > 0.5 * vdd:
            switching += 1
            if dv > 0:
                energy -= loads.get(q, LOAD_MID_PF) * 1e-12 * vdd ** 2
    return energy / max(1, switching)


def settled(v_end: float, value: int, vdd: float) -> bool:
    return abs(v_end - value * vdd) < 0.05 * vdd
