"""cml_dco4: four-stage ring oscillator of CML delay cells, tuned by tail current.

Each stage is a delay pair (M1, M2, tail M7 from VBN: fixed) and a cross-coupled latch pair on
the same loads (M3, M4, tail M8). The latch tails mirror a control current ICTL (pin, sunk by
the diode MC inside the cell), so raising ICTL adds regeneration to every stage and slows the
ring. Control: ICTL from 20 uA (fastest) to 60 uA (slowest), stated; below about 20 uA the
stages' gain is too low for the ring to start (it does not oscillate at ICTL = 0). The ring is closed
through stage 4 (OUTP/OUTN) back into stage 1 crossed (one inversion for four stages).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from silink.characterize import cml_bench, sim
from silink.characterize.bench import Measured, over_corners
from silink.cml.cell import CmlCell, CmlParams, loads, tail
from silink.limits import gates
from silink.limits.gate import Check

STAGES = 4


@dataclass(frozen=True)
class CmlDco4Params(CmlParams):
    w_delay: float = 8.0
    w_latch: float = 6.0
    tail_units: int = 4      # delay pair tail (VBN)
    ctl_units: int = 2       # latch tail fingers per control unit (ICTL x ctl_units)
    l_load: float = 6.0


class CmlDco4(CmlCell):
    name = "cml_dco4"
    summary = "4-stage CML ring oscillator, tuned by a control current into the latch-pair tails"
    Params = CmlDco4Params
    pins = {"OUTP": "output", "OUTN": "output", "ICTL": "input", "VBN": "input", "VDD": "power",
            "VSS": "ground"}
    bench_uses = ("cml_bias", "cml_buf")
    stated_swing_mv = 200.0
    control_ua = (20.0, 40.0, 60.0)      # min, mid, max control current (stated)

    @staticmethod
    def _out(k: int) -> tuple[str, str]:
        return ("OUTP", "OUTN") if k == STAGES else (f"X{k}P", f"X{k}N")

    def schematic(self) -> str:
        p = self.p
        mos = f"l={p.l}u ng={p.ng}"
        stages = []
        for k in range(1, STAGES + 1):
            op, on = self._out(k)
            ip, in_ = ("OUTN", "OUTP") if k == 1 else self._out(k - 1)      # crossed into stage 1
            stages.append(f"""\
* stage {k}
{loads(p, f"_{k}", "VDD", op, on)}
M1_{k} {on} {ip} T{k} VSS sg13_lv_nmos w={p.w_delay}u {mos}
M2_{k} {op} {in_} T{k} VSS sg13_lv_nmos w={p.w_delay}u {mos}
M3_{k} {on} {op} L{k} VSS sg13_lv_nmos w={p.w_latch}u {mos}
M4_{k} {op} {on} L{k} VSS sg13_lv_nmos w={p.w_latch}u {mos}
{tail(p, f"_{k}", f"T{k}")}
M8_{k} L{k} ICTL VSS VSS sg13_lv_nmos w={p.w_unit * p.ctl_units:g}u l={p.l_tail}u ng={p.ctl_units}""")
        body = "\n".join(stages)
        return f"""\
* Four-stage CML ring, latch tails mirror ICTL
.SUBCKT cml_dco4 OUTP OUTN ICTL VBN VDD VSS
* control: ICTL sunk by a diode-connected bias unit
MC ICTL ICTL VSS VSS sg13_lv_nmos w={p.w_unit}u l={p.l_tail}u ng=1
{body}
.ENDS cml_dco4
"""

    @property
    def rows(self):
        ks = range(1, STAGES + 1)
        return [[n for k in ks for n in (f"M7_{k}", f"M8_{k}")] + ["MC"],
                [n for k in ks for n in (f"M1_{k}", f"M2_{k}", f"M3_{k}", f"M4_{k}")],
                [n for k in ks for n in (f"RL1_{k}", f"RL2_{k}")]]

    # -- measurement: frequency, swing and supply at each control current --------------------------
    def oscillate(self, ctx, corner: str, ictl_ua: float, tag: str, stop: float = 8e-9) -> dict:
        pex, buf = ctx.netlist(self.name), ctx.netlist("cml_buf")
        deck = "\n".join([
            sim.header(corner).rstrip(), f".include {pex}", f".include {buf}", f".include {ctx.netlist('cml_bias')}",
            f"Vdd vdd 0 {sim.vdd(corner)}", f"Vdut vdut 0 {sim.vdd(corner)}",
            sim.instance("bias", ctx.netlist("cml_bias"), "cml_bias", {"VBN": "vbn", "VDD": "vdd", "VSS": "0"}),
            f"Ictl vdd ictl DC {ictl_ua}u",
            "Ikick 0 outp PULSE(0 20u 10p 5p 5p 20p 1)",          # a kick off the balanced state
            sim.instance("dut", pex, self.name, {"OUTP": "outp", "OUTN": "outn", "ICTL": "ictl", "VBN": "vbn",
                                                 "VDD": "vdut", "VSS": "0"}),
            sim.instance("load", buf, "cml_buf", {"INP": "outp", "INN": "outn", "OUTP": "lp", "OUTN": "ln",
                                                  "VBN": "vbn", "VDD": "vdd", "VSS": "0"}),
            f"Cwp outp 0 {self.wire_cap_ff}f", f"Cwn outn 0 {self.wire_cap_ff}f",
            f".tran 2p {stop:.4g}", ""])
        o = sim.run(deck, ctx.workdir / corner, tag, ["v(outp)", "v(outn)", "i(vdut)"])
        t, vd = o["time"], o["v(outp)"] - o["v(outn)"]
        keep = t > stop / 2
        s = np.sign(vd[keep])
        tk = t[keep]
        rises = tk[1:][(s[:-1] < 0) & (s[1:] > 0)]
        freq = (len(rises) - 1) / (rises[-1] - rises[0]) if len(rises) > 2 else 0.0
        return {"freq_ghz": freq / 1e9, "swing_mv": float(np.ptp(o["v(outp)"][keep])) * 1000,
                "supply_ua": -sim.time_average(o["time"][keep], o["i(vdut)"][keep]) * 1e6}

    def stage_delay_ps(self, freq_ghz: float) -> float | None:
        return 1e3 / (2 * STAGES * freq_ghz) if freq_ghz else None

    def resim_delay_ps(self, ctx, corner: str) -> float | None:
        """The stage delay at the middle control current from a longer run (12 ns, not 8 ns)."""
        return self.stage_delay_ps(self.oscillate(ctx, corner, self.control_ua[1], "resim", stop=12e-9)["freq_ghz"])

    def oscillation_check(self, corner: str, freqs_ghz: list[float]) -> Check:
        """It oscillates at every control current (gates.OSCILLATES, in MHz)."""
        return gates.OSCILLATES.check(f"oscillates {corner}", "frequencies " + ", ".join(f"{x:.2f}" for x in freqs_ghz)
                                      + " GHz at ICTL " + ", ".join(f"{i:g}" for i in self.control_ua) + " uA",
                                      min(freqs_ghz) * 1000)

    def tuning_check(self, corner: str, freqs_ghz: list[float]) -> Check:
        """The frequency falls as ICTL rises (gates.control_tuning)."""
        return gates.control_tuning(self).check(f"tuning {corner}", "frequency falls as ICTL rises", freqs_ghz)

    def swing_check(self, corner: str, swings_mv: list[float]) -> Check:
        """Every control current's swing inside the stated window (gates.swing): the smallest at
        least the stated minimum, the largest at most the maximum."""
        lo, hi = min(swings_mv), max(swings_mv)
        return cml_bench.swing_check(self, corner, lo, hi, f"{lo:.1f} .. {hi:.1f} mV p-p single-ended over the "
                                     "control currents (smallest, largest)")

    def measure(self, ctx):
        def one(corner: str) -> Measured:
            m = Measured()
            res = [self.oscillate(ctx, corner, i, f"osc{k}") for k, i in enumerate(self.control_ua)]
            for label, i, r in zip(("min", "mid", "max"), self.control_ua, res):
                for q in ("freq_ghz", "swing_mv", "supply_ua"):
                    m.dc.append({"corner": corner, "quantity": f"{q}_ctl_{label}_{i:g}ua", "value": r[q],
                                 "low": None, "high": None, "pass": None})
            f = [r["freq_ghz"] for r in res]
            m.checks.append(self.oscillation_check(corner, f))
            m.checks.append(self.tuning_check(corner, f))
            m.checks.append(self.swing_check(corner, [r["swing_mv"] for r in res]))
            mid = res[1]
            m.rows.append({"corner": corner, "swing_mv": mid["swing_mv"], "stated_swing_mv": self.stated_swing(corner),
                           "tail_ua": mid["supply_ua"],
                           "delay_ps": self.stage_delay_ps(mid["freq_ghz"]),
                           "fmax_ghz": f[0]})
            return m
        return over_corners(ctx, one)
