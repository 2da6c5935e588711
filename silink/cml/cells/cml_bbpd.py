"""cml_bbpd: Alexander (bang-bang) phase detector of CML flip-flops.

FF1 samples D at the rising edges of CK (Q1 = D[n]), FF2 at the falling edges (the edge sample
T); FF3 and FF4 retime Q1 and T on the next rising edge. After rising edge n+1:
  LATE  = Q3 ^ Q4: the data changed before the edge sample, the clock is late;
  EARLY = Q4 ^ Q1: the data changed after the edge sample, the clock is early.
Both XORs take Q4 on their lower-level (B) input, so FF4's slave hangs its loads from a
level-shift resistor RLS (its outputs are level-2 signals, see silink.cml.levels).
"""
from __future__ import annotations

from dataclasses import dataclass

from silink.characterize import cml_function, stimuli
from silink.characterize.bench import Measured
from silink.characterize.cml_function import Port
from silink.cml.cell import CmlCell, tail
from silink.cml.cells import cml_latch, cml_mux2
from silink.cml.cells.cml_latch import CmlLatchParams
from silink.limits import gate, gates
from silink.limits.gate import Check

FFS = ("F1", "F3", "F2", "F4")          # left to right in the layout


@dataclass(frozen=True)
class CmlBbpdParams(CmlLatchParams):
    w_data: float = 8.0      # XOR pairs
    w_sel: float = 8.0
    w_ls: float = 1.5        # RLS: FF4's slave current x R_LS = the level-2 shift
    l_ls: float = 1.8        # about 0.13 V of shift: enough for the XORs, while FF4 still holds at ff


class CmlBbpd(CmlCell):
    name = "cml_bbpd"
    summary = "Alexander bang-bang phase detector: 4 CML flip-flops, 2 CML XORs, EARLY/LATE outputs"
    Params = CmlBbpdParams
    inputs = (Port("D", "DP", "DN"), Port("CK", "CKP", "CKN", level=2))
    outputs = (Port("EARLY", "EP", "EN"), Port("LATE", "LP", "LN"))
    delay_from = "CK"

    def schematic(self) -> str:
        p = self.p
        lat = cml_latch.core
        ff = {  # name: (D input pair, clock of the rising/falling FF, outputs, slave top)
            "F1": (("DP", "DN"), ("CKP", "CKN"), ("Q1P", "Q1N"), "VDD"),
            "F2": (("DP", "DN"), ("CKN", "CKP"), ("Q2P", "Q2N"), "VDD"),
            "F3": (("Q1P", "Q1N"), ("CKP", "CKN"), ("Q3P", "Q3N"), "VDD"),
            "F4": (("Q2P", "Q2N"), ("CKP", "CKN"), ("Q4P", "Q4N"), "VSL"),
        }
        body = []
        for name in ("F1", "F2", "F3", "F4"):
            (dp, dn), (ck, ckb), (qp, qn), top = ff[name]
            body.append(f"* {name}: master reads while {ck} low, slave while {ck} high")
            body.append(lat(p, name + "M", dp, dn, ckb, ck, f"{name}MP", f"{name}MN"))
            body.append(lat(p, name + "S", f"{name}MP", f"{name}MN", ck, ckb, qp, qn, top))
        return f"""\
* Alexander bang-bang phase detector
.SUBCKT cml_bbpd DP DN CKP CKN EP EN LP LN VBN VDD VSS
{chr(10).join(body)}
* level shift of FF4's slave: Q4 is a level-2 signal for the XORs' B inputs
RLS VDD VSL VSS rppd w={p.w_ls}u l={p.l_ls}u b=0
* LATE = Q3 ^ Q4 and EARLY = Q1 ^ Q4 (B = Q4 selects A or not-A)
{cml_mux2.core(p, "X1", ("Q3N", "Q3P"), ("Q3P", "Q3N"), ("Q4P", "Q4N"), ("LP", "LN"), "TX1")}
{tail(p, "X1", "TX1")}
{cml_mux2.core(p, "X2", ("Q1N", "Q1P"), ("Q1P", "Q1N"), ("Q4P", "Q4N"), ("EP", "EN"), "TX2")}
{tail(p, "X2", "TX2")}
.ENDS cml_bbpd
"""

    @property
    def rows(self):
        lat = [cml_latch.rows(f + h) for f in FFS for h in "MS"]
        xor = [[["M7" + x], ["M5" + x, "M6" + x], [f"M{i}{x}" for i in range(1, 5)], ["RL1" + x, "RL2" + x]]
               for x in ("X1", "X2")]
        out = [sum((b[r] for b in lat + xor), []) for r in range(4)]
        out[3].insert(out[3].index("RL2F4S") + 1, "RLS")
        return out

    @staticmethod
    def stimulus(period: float, n: int = cml_function.CYCLES + 2, phase: float = 0.25) -> stimuli.Stimulus:
        """Rising clock edges at k T; D changes at (k + phase) T (0.25: before the falling edge,
        the edge sample, so the clock is late). The first three periods fill the flip-flops.
        EARLY and LATE are compared at the end of each period (before each rising edge): they are
        the XOR of flip-flop outputs that change together at that edge, so they glitch before
        they settle, and a receiver reads them with the next edge."""
        stim = stimuli.clocked(period, n, phase, skip=3)
        stim.samples = [t for t, v in stim.events["CK"] if v == 1] + [stim.stop]
        return stim

    @staticmethod
    def sign_check(label: str, corner: str, phase: float, want: str, count: dict[str, int], errors: list[str]) -> Check:
        """Only `want` pulses (high at one sample at least, gates.BBPD_WANTED), the other output at
        none (gates.BBPD_OTHER), and the function right throughout (gates.MISMATCHES)."""
        other = "EARLY" if want == "LATE" else "LATE"
        return gate.check_all(f"sign {label} {corner}", f"D edges at {phase:.2f} T: {want} high at {count[want]} "
                              f"samples, {other} at {count[other]}",
                              (gates.BBPD_WANTED, (count[want],)), (gates.BBPD_OTHER, (count[other],)),
                              (gates.MISMATCHES, (len(errors),)), also=(gates.CML_LEVEL,))

    def corner_extras(self, ctx, corner: str) -> Measured:
        """Data edges shifted early and late against the clock's edge sample: only LATE pulses when
        D changes before the falling edge, only EARLY pulses when it changes after it."""
        m = Measured()
        for label, phase, want in (("data_early", 0.35, "LATE"), ("data_late", 0.65, "EARLY")):
            r = cml_function.run(ctx, self, corner, self.stimulus(cml_function.SLOW_PERIOD, phase=phase), label)
            count = {o: int(sum(gates.CML_LEVEL.passes(v * 1000) for v in r.vdiff[o])) for o in ("EARLY", "LATE")}
            m.checks.append(self.sign_check(label, corner, phase, want, count, r.errors()))
            for o in ("EARLY", "LATE"):
                m.dc.append({"corner": corner, "quantity": f"{label}_{o.lower()}_pulses", "value": float(count[o]),
                             "low": None, "high": None, "pass": None})
        return m
