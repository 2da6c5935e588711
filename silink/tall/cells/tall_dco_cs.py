"""tall_dco_cs: current-starved ring DCO with a binary-weighted cap_cmim bank.

Five stages: a NAND (EN; the ring runs while EN = 1) and four current-starved inverters. The
starving nmos take the row's tail bias VBN; a mirror in the cell makes their pmos bias VBP
from it, so VBN sets the stage current (the coarse tune). The starved stages run from the
row's quiet supply VDDQ. Three code bits C0..C2 switch 1, 2 and 4 unit caps (cap_cmim, one
unit = UNIT_W x UNIT_L um) from node n2 to VSS (the fine tune): the frequency falls as the
code rises. OUT is n4 through an inverter.

VBN, like VDDQ, is a supply of the cell (kind "power"): a row-wide rail on a reserved track that
the block's power grid feeds (blocks.openroad), a `pg_pin` at its bias voltage in the Liberty
files, no port of the Verilog model, and in the LEF `DIRECTION INOUT ; USE POWER`. (Until the issue
"Nothing checks a LEF pin's DIRECTION or USE" it was declared an input, and the LEF alone said
`DIRECTION INPUT ; USE SIGNAL`.)
"""
from __future__ import annotations

from dataclasses import dataclass

from silink.cell import Params
from silink.characterize import nldm_method, stimuli, tall_timing
from silink.characterize.bench import Measured
from silink.limits import gates
from silink.tall import circuits
from silink.tall.cell import TallBlockCell

BITS = 3
STATE_PERIODS = 6               # function check: unit intervals per EN state
UNIT_W, UNIT_L = 2.0, 2.0       # um: the kit's smallest cap_cmim


@dataclass(frozen=True)
class DcoParams(Params):
    wn: float = 0.5
    wp: float = 0.74
    wns: float = 0.5          # starving nmos
    wps: float = 0.74         # starving pmos
    ls: float = 0.5           # starving devices' length: a current source, not a switch


class TallDcoCs(TallBlockCell):
    name = "tall_dco_cs"
    summary = "current-starved 5-stage ring DCO, VBN-tuned, 3-bit cap_cmim bank on n2, enable"
    Params = DcoParams
    pins = {"EN": "input", **{f"C{k}": "input" for k in range(BITS)}, "OUT": "output",
            "VBN": "power", "VDDQ": "power", "VDD": "power", "VSS": "ground"}
    caps = [f"C{k}b" for k in range(BITS)]

    note = "current-starved ring DCO: EN NAND + 4 starved inverters, cap bank on n2"

    def net(self):
        p = self.p
        sz = circuits.Size(p.wn, p.wp)
        lines = [f"MNref VBP VBN VSS VSS sg13_lv_nmos w={p.wns:g}u l={p.ls:g}u ng=1",
                 f"MPref VBP VBP VDDQ VDD sg13_lv_pmos w={p.wps:g}u l={p.ls:g}u ng=1"]
        cols = [("MNref", "MPref")]
        la, ca = circuits.nand2("0", "EN", "n4", "n0", sz)
        lines += la
        cols += ca
        for k in range(1, 5):
            a, y = f"n{k - 1}", f"n{k}"
            lines += [f"MPs{k} pa{k} VBP VDDQ VDD sg13_lv_pmos w={p.wps:g}u l={p.ls:g}u ng=1",
                      f"MP{k} {y} {a} pa{k} VDD sg13_lv_pmos w={p.wp:g}u l=0.13u ng=1",
                      f"MN{k} {y} {a} nb{k} VSS sg13_lv_nmos w={p.wn:g}u l=0.13u ng=1",
                      f"MNs{k} nb{k} VBN VSS VSS sg13_lv_nmos w={p.wns:g}u l={p.ls:g}u ng=1"]
            cols += [(f"MNs{k}", f"MPs{k}"), (f"MN{k}", f"MP{k}")]
        for k in range(BITS):
            lines += [f"MNc{k} sw{k} C{k} VSS VSS sg13_lv_nmos w={p.wn:g}u l=0.13u ng=1",
                      f"C{k}b n2 sw{k} cap_cmim w={UNIT_W * 2 ** k:g}u l={UNIT_L:g}u"]
            cols.append((f"MNc{k}", None))
        lo, co = circuits.inv("o", "n4", "OUT", sz)
        return lines + lo, cols + co

    # the tail bias of the characterization and of the code sweep; the VBN sweep's three points
    vbn_nom: float = 0.7
    vbn_sweep: tuple = (0.55, 0.7, 0.9)
    codes = 2 ** BITS
    function = {}                # an oscillator: no Boolean function (the model stops it with EN)

    def function_stimulus(self, period: float):
        """EN low, high, low, high, low, each for STATE_PERIODS unit intervals (the stopped ring
        must settle from a slow oscillation), the code changing at every EN rise."""
        k = STATE_PERIODS * period
        en = [(i * k, i % 2) for i in range(5)]
        codes = [0, 5, 2, 7, 3]
        ev = {"EN": en, **{f"C{b}": [(i * k, codes[i] >> b & 1) for i in range(5)] for b in range(BITS)}}
        return stimuli.Stimulus(ev, stop=5 * k, period=period)

    def char_spec(self):
        """Liberty: pins, capacitances and leakage at the nominal tail bias, leakage with EN low
        (with EN high the ring runs: that power is not leakage); no timing arcs (the output is a
        clock source, its frequencies are in the cell report)."""
        return nldm_method.CharSpec(self.name, ["EN"] + [f"C{k}" for k in range(BITS)], ["OUT"], {}, [],
                                    power_pins=("VDD", "VDDQ", "VSS"), bias={"VBN": self.vbn_nom},
                                    side_inputs={"leakage": {"EN": 0}})

    def tuning_checks(self, corner: str, per_code: list[float], per_vbn: list[float]) -> list:
        """It oscillates at every code (gates.OSCILLATES), its frequency falls with the code
        (gates.code_tuning) and rises with VBN (gates.vbn_tuning). Frequencies in MHz."""
        c = corner
        return [gates.OSCILLATES.check(f"oscillates at every code ({c})", f"{min(per_code):.0f}..{max(per_code):.0f} MHz",
                                       min(per_code)),
                gates.code_tuning(self).check(f"frequency falls with the code ({c})",
                                              " > ".join(f"{v:.0f}" for v in per_code) + " MHz", per_code),
                gates.vbn_tuning(self).check(f"frequency rises with VBN ({c})",
                                             " < ".join(f"{v:.0f}" for v in per_vbn) + " MHz", per_vbn)]

    def extra_measure(self, ctx):
        """Frequency per code (VBN nominal) and per VBN (code 0), at tt and ss; checks: it
        oscillates at every code and falls monotonically as the code rises."""
        m = Measured()
        jobs = [(c, code, self.vbn_nom) for c in ("tt", "ss") for code in range(self.codes)]
        jobs += [(c, 0, v) for c in ("tt", "ss") for v in self.vbn_sweep if v != self.vbn_nom]
        from concurrent.futures import ThreadPoolExecutor
        with ThreadPoolExecutor(max_workers=8) as pool:
            f = list(pool.map(lambda j: tall_timing.dco_frequency(
                ctx, self.name, j[0], j[1], BITS, j[2], f"f_{j[1]}_{j[2]:g}"), jobs))
        res = dict(zip(jobs, f))
        for c in ("tt", "ss"):
            per_code = [res[(c, k, self.vbn_nom)] for k in range(self.codes)]
            for k, v in enumerate(per_code):
                m.dc.append({"corner": c, "quantity": f"f_code{k}_mhz", "value": v, "low": "", "high": "",
                             "pass": gates.OSCILLATES.passes(v)})
            for v in self.vbn_sweep:
                m.dc.append({"corner": c, "quantity": f"f_vbn{v:g}_mhz", "value": res[(c, 0, v)], "low": "",
                             "high": "", "pass": gates.OSCILLATES.passes(res[(c, 0, v)])})
            m.checks += self.tuning_checks(c, per_code, [res[(c, 0, v)] for v in self.vbn_sweep])
        return m
