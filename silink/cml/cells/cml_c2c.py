"""cml_c2c: CML-to-CMOS converter with a rail-to-rail output that drives sg13g2 cells.

An nmos pair on a mirrored tail with a pmos current-mirror load turns the level-1 CML input into
a single-ended swing at X; two CMOS inverters restore it to the rails (OUT follows INP). The
pmos devices sit flipped in the top row, each in its own n-tap guard ring tied to VDD; the
inverters' nmos sit under them in the pair's row, so X, Y and OUT stay in one channel.
Load in the bench: four of the kit's sg13g2_inv_1 plus the library's wire capacitance.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from silink.characterize import cml_function, sim, stimuli
from silink.characterize.bench import Measured
from silink.characterize.cml_function import Port
from silink.cml.cell import CmlCell, CmlParams, tail
from silink.limits import gates
from silink.limits.gate import Check


@dataclass(frozen=True)
class CmlC2cParams(CmlParams):
    w_pair: float = 4.0
    w_mirror: float = 4.0
    l_mirror: float = 0.13
    tail_units: int = 4
    wn1: float = 1.0         # first inverter
    wp1: float = 2.0
    wn2: float = 2.0         # output inverter
    wp2: float = 4.0


class CmlC2c(CmlCell):
    name = "cml_c2c"
    summary = "CML-to-CMOS converter: pair with pmos mirror load, two CMOS inverters, rail-to-rail output"
    Params = CmlC2cParams
    inputs = (Port("IN", "INP", "INN"),)
    outputs = (Port("OUT", "OUT", ""),)
    delay_from = "IN"
    stated_swing_mv = None           # a CMOS output: CmlCell.stated_swing, levels.CMOS_SWING x the corner's VDD
    cmos_output = True               # the bench reads a CMOS output as 2 (v - VDD/2)
    swing_max_mv = 1300.0
    duty_ghz = 1.0                   # duty-cycle error is measured on a clock of this frequency
    duty_tol = 0.05                  # stated: |high time / period - 1/2| at most 5 %
    rows = [["M7"], ["M1", "M2", "MN3", "MN4"], ["MP1", "MP2", "MP3", "MP4"]]

    def schematic(self) -> str:
        p = self.p
        mir = f"w={p.w_mirror}u l={p.l_mirror}u ng=2"
        return f"""\
* CML-to-CMOS converter: OUT follows INP
.SUBCKT cml_c2c INP INN OUT VBN VDD VSS
M1 NA INP TAIL VSS sg13_lv_nmos w={p.w_pair}u l={p.l}u ng={p.ng}
M2 X INN TAIL VSS sg13_lv_nmos w={p.w_pair}u l={p.l}u ng={p.ng}
{tail(p, "", "TAIL")}
* pmos mirror load: X rises when INP is high
MP1 NA NA VDD VDD sg13_lv_pmos {mir}
MP2 X NA VDD VDD sg13_lv_pmos {mir}
* two inverters to the rails
MN3 Y X VSS VSS sg13_lv_nmos w={p.wn1}u l={p.l}u ng=1
MP3 Y X VDD VDD sg13_lv_pmos w={p.wp1}u l={p.l}u ng=1
MN4 OUT Y VSS VSS sg13_lv_nmos w={p.wn2}u l={p.l}u ng=2
MP4 OUT Y VDD VDD sg13_lv_pmos w={p.wp2}u l={p.l}u ng=2
.ENDS cml_c2c
"""

    @staticmethod
    def stimulus(period: float, n: int = cml_function.CYCLES) -> stimuli.Stimulus:
        """A PRBS on IN, one bit per period (its rate is the bit rate); compared at the end of every bit."""
        return stimuli.alternating(period, ["IN"], n)

    def corner_extras(self, ctx, corner: str) -> Measured:
        """Duty cycle of OUT for a 50 % CML clock at duty_ghz, from its VDD/2 crossings."""
        m = Measured()
        per = 1 / (self.duty_ghz * 1e9)
        n = 10
        stim = stimuli.Stimulus({"IN": stimuli.clock(per, n)}, stop=(n + 0.9) * per, period=per, skip=3 * per)
        r = cml_function.run(ctx, self, corner, stim, "duty")
        t, v = r.waves["time"], r.waves["out_OUT"]
        keep = t > stim.skip
        ups, downs = sim.crossings(t[keep], v[keep])
        highs = [d - u for u in ups for d in downs[downs > u][:1]]
        duty = float(np.mean(highs)) / per if highs else 0.0
        check = self.duty_check(corner, duty)
        g = gates.duty(self)
        m.dc.append({"corner": corner, "quantity": f"duty_cycle_at_{self.duty_ghz:g}ghz", "value": duty,
                     "low": g.low, "high": g.high, "pass": check.passed})
        m.checks.append(check)
        return m

    def duty_check(self, corner: str, duty: float) -> Check:
        """High time over the period within 0.5 +/- duty_tol (gates.duty)."""
        return gates.duty(self).check(f"duty cycle {corner}", f"{duty:.3f} of the period high at {self.duty_ghz:g} "
                                      f"GHz; stated error at most {self.duty_tol:.0%}", duty)
