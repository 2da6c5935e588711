"""cml_dffm: merged-clock CML D flip-flop after Sano et al. (Sano et al., II.B Static Decision IC, Fig. 5).

The master-read pair MR (M1, M2) and the slave-latch pair SL (M3, M4) share one source, node A;
the master-latch pair ML (M5, M6) and the slave-read pair SR (M8, M9) share node B; the two
second-level clock pairs merge into one pair (MA, MB). ML and SR have common gates (the master
outputs), so I3 = I4. The master-read pair's gate bias stands higher than the slave latch's:
here the level-shift element is a resistor RLS between VDD and the slave's loads, which lowers
the slave outputs (the SL gates) by I_slave x R_LS while D (the MR gates) keeps the library's
level 1. So I1 > I3 = I4 > I2, and the slave holds with the small current I2: its swing shrinks.
Cutting the raised bias means RLS bypassed, the slave loads straight on VDD: tests/test_cml_set.py
draws that on a copy of the built layout (signoff.damage.device_bypassed) and the swing-ratio and
current checks must fail it.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from silink.characterize import cml_function
from silink.characterize.bench import Measured
from silink.cml.cell import CmlParams, loads, tail
from silink.cml.cells.cml_dff import CmlDff
from silink.limits import gate, gates
from silink.limits.gate import Check


@dataclass(frozen=True)
class CmlDffmParams(CmlParams):
    w_read: float = 6.0      # MR
    w_slatch: float = 12.0   # SL: strong enough to hold on I2 against the master flipping (ff)
    w_latch: float = 8.0     # ML
    w_sread: float = 9.0     # SR: a little wider than ML, whose drains sit higher, so I4 = I3
    w_clock: float = 12.0
    l_clock: float = 0.2     # less leakage through the off clock device, which the held slave feels
    w_ls: float = 1.5        # level-shift resistor RLS (rppd)
    l_ls: float = 4.0
    # each pair carries about half the tail: loads of about twice cml_latch's resistance
    w_load: float = 1.0
    l_load: float = 7.0


class CmlDffm(CmlDff):
    """The conventional flip-flop's pins, ports and stimulus; its own circuit."""
    name = "cml_dffm"
    summary = "merged-clock CML D flip-flop (Sano et al.): MR+SL and ML+SR share sources, one clock pair"
    Params = CmlDffmParams
    model = "cml_dff"        # the same function as the conventional flip-flop
    # the slave's output swing is what shrinks: its stated minimum is the held (I2) swing;
    # follow cml_dffm with a cml_buf where a full-swing level-1 signal is needed
    stated_swing_mv = 150.0
    current_tol = 0.10       # I3 = I4 within 10 %
    slave_ratio_max = 0.8    # slave swing at most 80 % of the master's

    @property
    def rows(self):
        return [["M7"], ["MA", "MB"], ["M1", "M2", "M3", "M4", "M5", "M6", "M8", "M9"],
                ["RL1M", "RL2M", "RLS", "RL1S", "RL2S"]]

    def schematic(self) -> str:
        p = self.p
        mos = f"l={p.l}u ng={p.ng}"
        return f"""\
* Merged-clock CML DFF: master reads while CK low, slave reads while CK high.
.SUBCKT cml_dffm DP DN CKP CKN QP QN VBN VDD VSS
* master loads
{loads(p, "M", "VDD", "MP", "MN")}
* level shift: lowers the slave outputs (SL gates) below D (MR gates)
RLS VDD VSL VSS rppd w={p.w_ls}u l={p.l_ls}u b=0
* slave loads
{loads(p, "S", "VSL", "QP", "QN")}
* node A: master read (MR) and slave latch (SL)
M1 MN DP A VSS sg13_lv_nmos w={p.w_read}u {mos}
M2 MP DN A VSS sg13_lv_nmos w={p.w_read}u {mos}
M3 QN QP A VSS sg13_lv_nmos w={p.w_slatch}u {mos}
M4 QP QN A VSS sg13_lv_nmos w={p.w_slatch}u {mos}
* node B: master latch (ML) and slave read (SR), common gates
M5 MN MP B VSS sg13_lv_nmos w={p.w_latch}u {mos}
M6 MP MN B VSS sg13_lv_nmos w={p.w_latch}u {mos}
M8 QN MP B VSS sg13_lv_nmos w={p.w_sread}u {mos}
M9 QP MN B VSS sg13_lv_nmos w={p.w_sread}u {mos}
* the merged clock pair (level-2 inputs)
MA A CKN TAIL VSS sg13_lv_nmos w={p.w_clock}u l={p.l_clock}u ng={p.ng}
MB B CKP TAIL VSS sg13_lv_nmos w={p.w_clock}u l={p.l_clock}u ng={p.ng}
{tail(p, "", "TAIL")}
.ENDS cml_dffm
"""


    # -- branch currents and the master/slave swings at the end of each clock phase -------------
    def branch_devices(self, netlist) -> tuple[dict[str, list[str]], tuple[str, str]]:
        """Classify the extracted devices into MR, SL, ML, SR by their nets; return the instance
        names per pair and the two master-output nets."""
        text = netlist.read_text()
        body = text[text.index(f".subckt {self.name}"):]
        devs = []
        for line in body.replace("\n+", " ").splitlines():
            t = line.split()
            if t and t[0].upper().startswith("X") and "sg13_lv_nmos" in t:
                devs.append((t[0], t[1], t[2]))           # name, drain-or-source, gate
        q = {"QP", "QN"}
        lines = [l.split() for l in body.replace("\n+", " ").splitlines()]
        def nets(name):
            for t in lines:
                if t and t[0] == name:
                    return t[1], t[2], t[3]
        mr = [d for d, *_ in devs if nets(d)[1] in ("DP", "DN")]
        sl = [d for d, *_ in devs if nets(d)[1] in q and ({nets(d)[0], nets(d)[2]} & q)]
        sr = [d for d, *_ in devs if nets(d)[1] not in q | {"DP", "DN", "CKP", "CKN", "VBN"}
              and ({nets(d)[0], nets(d)[2]} & q)]
        master = sorted({nets(d)[1] for d in sr})
        ml = [d for d, *_ in devs if nets(d)[1] in master and not ({nets(d)[0], nets(d)[2]} & q)]
        if not (mr and sl and sr and ml) or len(master) != 2:
            raise ValueError(f"{self.name}: cannot find the four pairs in {netlist.name}")
        return {"MR": mr, "SL": sl, "ML": ml, "SR": sr}, (master[0], master[1])

    def corner_extras(self, ctx, corner: str) -> Measured:
        """Branch currents and swings from the slow function run, at the end of each clock phase:
        just before a rising edge (CK low: MR carries I1, SL I2) and just before a falling edge
        (CK high: ML carries I3, SR I4). Means over the compared cycles."""
        m = Measured()
        pex = ctx.netlist(self.name)
        pairs, (ma, mb) = self.branch_devices(pex)
        vec = {k: [f"@n.xdut.{d.lower()}.nsg13_lv_nmos[ids]" for d in ds] for k, ds in pairs.items()}
        mnodes = (f"v(xdut.{ma.lower()})", f"v(xdut.{mb.lower()})")
        stim = self.stimulus(cml_function.SLOW_PERIOD)
        r = cml_function.run(ctx, self, corner, stim, "branches", tuple(x for v in vec.values() for x in v) + mnodes)
        t = r.waves["time"]
        rises = [te for te, v in stim.events["CK"] if v == 1 and te > stim.skip]
        falls = [te for te, v in stim.events["CK"] if v == 0 and te > stim.skip]

        def at(times, key):
            return float(np.mean([abs(np.interp(x - 2e-12, t, r.waves[key])) for x in times]))

        def cur(times, pair):
            return sum(at(times, k) for k in vec[pair]) * 1e6
        i1, i2, i3, i4 = cur(rises, "MR"), cur(rises, "SL"), cur(falls, "ML"), cur(falls, "SR")
        mdiff = r.waves[mnodes[0]] - r.waves[mnodes[1]]
        master = min(float(np.min(np.abs(np.interp(np.array(x) - 2e-12, t, mdiff)))) for x in (rises, falls)) * 1000
        q = r.waves["out_Q"]
        slave = float(np.min(np.abs(np.interp(np.array(rises) - 2e-12, t, q)))) * 1000
        sread = float(np.min(np.abs(np.interp(np.array(falls) - 2e-12, t, q)))) * 1000
        for name, v in (("I1_MR_ua", i1), ("I2_SL_ua", i2), ("I3_ML_ua", i3), ("I4_SR_ua", i4),
                        ("master_swing_mv", master), ("slave_hold_swing_mv", slave), ("slave_read_swing_mv", sread)):
            m.dc.append({"corner": corner, "quantity": name, "value": v, "low": None, "high": None, "pass": None})
        m.checks.append(self.current_check(corner, i1, i2, i3, i4))
        m.checks.append(self.ratio_check(corner, slave, master))
        return m

    def current_check(self, corner: str, i1: float, i2: float, i3: float, i4: float) -> Check:
        """I1 > I3 = I4 (within current_tol) > I2 (gates.dffm_currents)."""
        above, equal, below = gates.dffm_currents(self)
        return gate.check_all(f"currents {corner}", f"I1 {i1:.1f} > I3 {i3:.1f} = I4 {i4:.1f} (within "
                              f"{self.current_tol:.0%}) > I2 {i2:.1f} uA",
                              (above, ((i1, i3),)), (equal, (i3, i4)), (below, ((min(i3, i4), i2),)))

    def ratio_check(self, corner: str, slave: float, master: float) -> Check:
        """The slave's hold swing at most slave_ratio_max of the master's (gates.slave_ratio)."""
        return gates.slave_ratio(self).check(f"swing ratio {corner}", f"slave holds {slave:.1f} mV, master at least "
                                             f"{master:.1f} mV (at most {self.slave_ratio_max:.0%} of it)",
                                             slave / master if master > 0 else math.inf)
