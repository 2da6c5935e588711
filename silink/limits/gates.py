"""Every pass/fail decision of the project, made in one place: the gates (their kinds:
limits.gate).

A gate is a limit with a side, a unit and a subject. Each check site (a bench, the build, the block
report) asks its gate and records which gate decided (`Check.gates`), so that a test over a full
build can show that every check was made by a registered gate (acceptance.gate_table).

Per-cell limits come from the cell (its stated swing, reference current, resistances, duty cycle,
branch-current tolerance, ...): `swing(cell)` and the like make the cell's gate; `cell_gates(cell)`
says which of them a cell has.
"""
from __future__ import annotations

from silink.limits.gate import (Between, Bracket, Confirmation, Equal, Gate, Limit, Ordering, Relative, Verdict,
                                none_allowed)


# =========================================================================== static gates
# ---- physical, every cell and array
DRC = none_allowed("kit DRC", "violations of the kit DRC (run_drc.py --no_density, both decks)",
                   "build.physical_checks, build.drc_check (both abutment arrays), block.block_checks",
                   boundary="a Metal1 spacing cut to 0.175 um fails (M1.b), 0.180 um passes, in one batched "
                            "run beside the intact cell (tests/test_library.py)")
LVS = Verdict(key="kit LVS", judges="the kit LVS (run_lvs.py) says the layout matches its schematic (it compares "
              "MOS W and L, resistor W and L, MIM area and perimeter exactly, and pairs ports by name); for a cell, "
              "also its schematic's .SUBCKT ports in the cell's declared pin order (kitlvs.port_order_problem), "
              "the order a positional instance connects by", unit="-",
              where="build.cell_lvs, build.physical_checks (cells, device-less cells' wrapper), block.block_checks, "
                    "the lvs column of reports/cml.csv and tall.csv",
              boundary="on every cell of both libraries, a copy of its schematic with its first two ports swapped "
                       "in the .SUBCKT line fails, and one with the W, then the L, of the first device of each "
                       "model one grid step (0.005 um) above, and on one cell per model below, fails; so does "
                       "a device-less cell's with a device added (tests/test_lvs.py); the shared case "
                       "c-lvs-only-faults fails")
RING = none_allowed("guard-ring breaks", "breaks of a tall cell's ptap/ntap rings (ringqa.ring_breaks)",
                    "build.physical_checks, the ringqa column of reports/tall.csv",
                    boundary="a ring gap of one grid step (0.005 um) is reported (tests/test_ringqa.py)")
LEF_PINS = none_allowed("LEF pins", "LEF pin rectangles that are not a labelled pin shape of the layout, SIZE "
                        "boxes that are not its prBoundary, pins of the cell (its schematic's ports, the layout's "
                        "labelled pins, its declared pins) missing from the LEF and LEF pins that are none of "
                        "them, a pin's DIRECTION or USE other than its declared kind's (cell.PIN_KINDS), in the "
                        "layout's frame (abstract.lef_pin_errors; a LEF the reader views.lef_text cannot read is "
                        "one error) and placed by OpenROAD and merged by OpenROAD-flow-scripts in N, FS, FN and S, "
                        "DIRECTION and USE as OpenROAD read them (placement.placed_errors)",
                        "abstract.lef_pin_check, abstract.lef_placed_check (output.build_and_write)",
                        boundary="a LEF pin moved by one grid step (0.005 um) fails (tests/test_library.py); a "
                                 "layout whose prBoundary corner is off its origin fails both checks; each pin of "
                                 "each cell removed from its LEF, each word of a LEF garbled, fails "
                                 "(tests/test_views.py); each pin given each other DIRECTION and USE, or none, "
                                 "fails alone, in OpenROAD's reading too; the shared case c-lef-direction fails "
                                 "(tests/test_pins.py)")
VIEW_PINS = none_allowed("view pins", "pins of a tall cell's Liberty cell (each corner's file) and ports of its "
                         "Verilog model that are not those of its declared kinds (cell.PIN_KINDS): a pin missing or "
                         "other, a Liberty direction or pg_type, a Verilog direction, a supply as a port; a file "
                         "either reader cannot read is one error (views.pins)",
                         "pins.view_pins_check (output.write_tall)",
                         boundary="each pin of each tall cell given another kind's Liberty group or direction, "
                                  "removed, and each port of each model given another direction, removed, a supply "
                                  "added, fails alone (tests/test_pins.py)")
INDEPENDENT = Limit(key="independence", judges="XOR area of Activ/GatPoly/Metal1 against the closest kit cell "
                    "in any of the eight orientations, as a fraction of the union (0: a copy)", unit="fraction",
                    low=1e-6, low_strict=True, where="independence.check (output.build_and_write)",
                    boundary="every kit cell in every orientation, moved and as an instance, fails; a shape "
                             "added to a copy is its share of the union (tests/test_kitcopy.py)")
# ---- logic function
CML_LEVEL = Limit(key="CML logic level", judges="a compared sample's differential output (CMOS: 2 (v - VDD/2)) "
                  "in the direction of the model's bit", unit="mV", low=0, low_strict=True, resolution=0.1,
                  where="cml_function.Run.errors (cml_function.measure, kit_reference.measure, cml_bbpd sign)")
TALL_LEVEL = Limit(key="tall logic level", judges="a compared sample's distance from the model's rail "
                   "(tall cells, ties)", unit="x VDD", high=0.10,
                   where="tall_function.level_ok (function_check, constant_check, the divider's power-up state)")
MISMATCHES = none_allowed("function mismatches", "samples where the circuit disagrees with its Verilog model",
                          "cml_function.function_check (CML cells, kit references), cml_bbpd sign_check, "
                          "tall_function.function_verdict, tall_function.constant_verdict")
SAMPLES = Limit(key="function samples", judges="samples compared with the Verilog model, per output (and per run "
                "of a CML cell): the least", unit="count", low=1, resolution=1, floor=0,
                where="cml_function.function_check (CML cells, kit references), tall_function.function_verdict")
POLARITY = Limit(key="buffer polarity", judges="cml_buf's differential output in the direction of its input "
                 "(the smaller of the two DC states)", unit="mV", low=0, low_strict=True, resolution=0.1,
                 where="cml_bench.polarity_check (cml_bench.cml_buffer)")
BBPD_WANTED = Limit(key="bbpd wanted pulses", judges="samples at which the expected phase-detector output "
                    "(LATE for early data, EARLY for late data) is high", unit="count", low=1, resolution=1,
                    floor=0, where="cml_bbpd.sign_check")
BBPD_OTHER = none_allowed("bbpd other pulses", "samples at which the other phase-detector output is high",
                          "cml_bbpd.sign_check")
# ---- re-simulation
RESIM_TOL = 0.10
CML_RESIM = Relative(key="CML delay re-simulated", judges="a CML cell's delay_ps (reports/cml.csv, the reference) "
                     "against a fresh simulation off its measuring point", unit="ps", tol=RESIM_TOL,
                     where="cml_bench.resim_verdict (cml_bench.resim_check, tests/test_library.py)")
LIBERTY_RESIM = Relative(key="Liberty arc re-simulated", judges="a written Liberty table value against a fresh "
                         "simulation (the reference) at 0.05 ns / 0.02 pF", unit="ns", tol=RESIM_TOL,
                         where="nldm.arc_within (nldm.check_arc, tall_function.resim_verdict)")
SETUP_HOLD = Confirmation(key="setup/hold confirmed", judges="a Liberty setup or hold figure against fresh decks "
                          "(nldm.confirm_constraint)", unit="ns", margin=0.05,
                          where="nldm.confirmation_check (tests/test_tall.py)")
# ---- cell measurements with a project-wide limit
TERM_SCHEMATIC = Relative(key="termination to schematic", judges="a termination's extracted resistance against "
                          "its schematic's at the same corner", unit="ohm", tol=0.01,
                          where="cml_bench.termination_check")
TERM_SPREAD = Between(key="termination kit spread", judges="a termination's extracted resistance at tt inside the "
                      "kit's spread (its schematic at res_bcs .. res_wcs)", unit="ohm", example=(97.0, 103.0),
                      where="cml_bench.termination_check")
OSCILLATES = Limit(key="oscillates", judges="a DCO's frequency at each setting (cml_dco4: each control current; "
                   "tall_dco_cs: each code and VBN)", unit="MHz", low=0, low_strict=True, resolution=0.001, floor=0,
                   where="cml_dco4.oscillation_check, tall_dco_cs.tuning_checks and its dc rows, block.tall_block (the "
                         "block's clock)")
HYSTERESIS = Limit(key="select-path hysteresis", judges="largest up/down difference of a selector's DC transfer "
                   "(R_F sweep)", unit="mV", high=5.0, high_strict=True,
                   where="cml_mux2fb.best_rf, cml_mux2fb dc rows, crosscheck.cml_select.hysteresis_deck and "
                         "cml_quantities._values (a row's verdict)")
RF_OPTIMUM = Equal(key="R_F at the sweep optimum", judges="cml_mux2fb's drawn R_F width and length, each against "
                   "the sweep's point with the highest DC gain free of hysteresis", unit="um", resolution=0.005,
                   example=0.5, where="cml_mux2fb.rf_check")
LSB = Limit(key="TDC LSB", judges="a TDC stage's LSB (delay-line stage delay; vernier slow minus fast)", unit="ps",
            low=0, low_strict=True, resolution=0.01, where="tall_timing.lsb_check")
DEVICELESS = none_allowed("device-less: devices", "devices in the extraction of a tap or fill cell",
                          "tall_function.deviceless_verdict")
SUPPLIES_APART = none_allowed("device-less: supplies", "of VDD and VSS, ports missing from a device-less "
                              "cell's extraction (a short merges them)", "tall_function.deviceless_verdict")
RAN = Verdict(key="ran", judges="a bench or flow ran to its end (an error in it fails the check)", unit="-",
              where="tall_function.measure, block.tall_block")
# ---- the TDC block
ROUTE = none_allowed("route violations", "the detailed router's violations (OpenROAD)", "block.block_checks")
UNPLACED = none_allowed("unplaced instances", "block instances not placed", "block.block_checks")
PERIOD = Equal(key="block clock period", judges="the period OpenSTA timed the block's clock dco with (the flow's "
               "'timed clock' lines of timing.rpt) against the DCO's measured period at code 0, tt (1000 / "
               "f_code0_mhz of the build's tall_dc.csv, to 1 ps); the block's slack targets are judged only when "
               "it holds", unit="ns", resolution=0.001, example=2.0,
               where="tdc.BlockResult.period_problem (block.block_checks; the block's slack targets)")
CONSTRAINTS = none_allowed("block constraints", "differences between the block's SDC and the timing lines of its "
                           "flow script and the spec's block rows (acceptance.spec.block_problems; one that "
                           "cannot be read is one); the block's slack targets are judged only when there is none",
                           "block.block_checks; the block's slack targets (tdc.BlockResult.slack_problem)")
CONNECTIVITY = none_allowed("block connectivity", "metal-only net errors of the merged block GDS",
                            "block.block_checks")

# ---- the independent bench (silink.crosscheck): a reported figure or Liberty entry against the same quantity
# measured afresh by decks written apart from the characterizer. Each tolerance catches a factor of 2, a
# min written for a max, and a rise/fall swap wherever rise and fall differ by more than it (the tall
# cells' tables; a CML stage's differential rise and fall lie within a few % of each other, where a swap
# changes no figure); each is wider than the two benches' own disagreement (time steps, interpolation
# off the table grid, a mean over a run's crossings)
_XC = "crosscheck.compare.agree (crosscheck.cml_figures, crosscheck.tall_figures, crosscheck.liberty_entries)"
XC_DELAY = Relative(key="independent: delay", judges="a delay (cell_rise/cell_fall, delay_ps, a TDC LSB) against "
                    "the independent bench's; the worse of rise and fall where one number is reported", unit="ps",
                    tol=0.10, floor=1.0, where=_XC)
XC_TRANSITION = Relative(key="independent: transition", judges="a 20-80 % output transition against the "
                         "independent bench's (15 %: a transition is read between two slow-moving points)",
                         unit="ps", tol=0.15, floor=2.0, where=_XC)
XC_CONSTRAINT = Relative(key="independent: setup/hold", judges="a setup or hold time (10 % clock-to-Q push-out) "
                         "against the independent bench's, rise and fall constraint apart (15 %, or 10 ps near "
                         "zero: the push-out is a flat function of the data time near the boundary)", unit="ps",
                         tol=0.15, floor=10.0, where=_XC)
XC_ENERGY = Relative(key="independent: energy", judges="an internal energy (rise_power/fall_power, energy_fj) "
                     "against the independent bench's (25 %: a small difference of two supply integrals; or 0.1 fJ "
                     "near zero, so that a factor of 2 is caught down to 0.2 fJ: the inverter's fall energy is "
                     "-0.6 fJ at slow)", unit="fJ", tol=0.25, floor=0.1, where=_XC)
XC_CAPACITANCE = Relative(key="independent: capacitance", judges="an input pin capacitance against the "
                          "independent bench's", unit="fF", tol=0.10, floor=0.1, where=_XC)
XC_LEAKAGE = Relative(key="independent: leakage", judges="a settled leakage power (per state, their mean) "
                      "against the independent bench's (25 %, or 5 pW: the solver's current resolution)",
                      unit="nW", tol=0.25, floor=0.005, where=_XC)
XC_LEVEL = Relative(key="independent: level", judges="a swing or DC voltage against the independent bench's",
                    unit="mV", tol=0.05, floor=1.0, where=_XC)
XC_CURRENT = Relative(key="independent: current", judges="a tail, supply, reference or branch current against "
                      "the independent bench's", unit="uA", tol=0.05, floor=0.5, where=_XC)
XC_RESISTANCE = Relative(key="independent: resistance", judges="a termination resistance against the "
                         "independent bench's", unit="ohm", tol=0.02, where=_XC)
XC_FREQUENCY = Relative(key="independent: frequency", judges="an oscillation frequency against the independent "
                        "bench's", unit="MHz", tol=0.05, where=_XC)
XC_RATIO = Relative(key="independent: ratio", judges="a dimensionless figure (DC gain, duty cycle, a ratio of "
                    "figures) against the independent bench's", unit="-", tol=0.05, floor=0.01, where=_XC)
XC_AREA = Relative(key="independent: area", judges="a cell area against its prBoundary read from the GDS",
                   unit="um2", tol=0.001, where=_XC)
XC_RATE = Bracket(key="independent: rate", judges="a toggle or data rate (fmax_ghz): its criterion holds 10 % "
                  "below the figure and fails 10 % above it", unit="GHz", tol=0.10, where=_XC)
XC_AGREES = Verdict(key="independent: agrees", judges="a stated kind (timing_sense, timing_type, function, the sign "
                    "of a phase detector's output) as the independent bench observes it; a tall.csv row's supply "
                    "and temperature as its corner's Liberty file states them", unit="-", where=_XC)
CROSSCHECK = (XC_DELAY, XC_TRANSITION, XC_CONSTRAINT, XC_ENERGY, XC_CAPACITANCE, XC_LEAKAGE, XC_LEVEL, XC_CURRENT,
              XC_RESISTANCE, XC_FREQUENCY, XC_RATIO, XC_AREA, XC_RATE, XC_AGREES)

# a target, not a check: a miss is a row of reports/unmet.csv (make release refuses), not a failed build
SLACK = Limit(key="block slack", judges="the TDC block's worst setup and hold slack at the DCO's period (a "
              "target: a miss is a row of reports/unmet.csv; judged only where block clock period and block "
              "constraints hold)", unit="ns", low=0, resolution=0.001,
              where="targets.Target.met (the block's slack targets)")

STATIC = (DRC, LVS, RING, LEF_PINS, VIEW_PINS, INDEPENDENT, CML_LEVEL, TALL_LEVEL, MISMATCHES, SAMPLES, POLARITY,
          BBPD_WANTED, BBPD_OTHER, CML_RESIM, LIBERTY_RESIM, SETUP_HOLD, TERM_SCHEMATIC, TERM_SPREAD, OSCILLATES,
          HYSTERESIS, RF_OPTIMUM, LSB, DEVICELESS, SUPPLIES_APART, RAN, ROUTE, UNPLACED, PERIOD, CONSTRAINTS,
          CONNECTIVITY, SLACK) + CROSSCHECK


# =========================================================================== per-cell gates
def swing(cell, corner: str = "tt") -> Limit:
    """The cell's stated single-ended swing at a CML corner: at least cell.stated_swing(corner) (its
    stated_swing_mv; a CMOS output's 0.95 VDD), at most swing_max_mv."""
    return Limit(key="swing", subject=cell.name, judges="single-ended output swing (settled minimum, peak maximum)",
                 unit="mV", low=cell.stated_swing(corner), high=cell.swing_max_mv,
                 where="cml_bench.swing_check (cml_buf: DC states, and its diff_swing_pp_mv row; logic cells: "
                       "cml_function.measure; cml_dco4: each control current)")


def iref(cell) -> Limit:
    lo, hi = (1 - cell.iref_tol) * cell.stated_iref_ua, (1 + cell.iref_tol) * cell.stated_iref_ua
    return Limit(key="I_ref", subject=cell.name, judges=f"reference current, stated {cell.stated_iref_ua:g} uA "
                 f"+/-{cell.iref_tol:.0%}", unit="uA", low=lo, high=hi, where="cml_bench.iref_check (cml_bench.cml_bias)")


def ohms(cell, quantity: str) -> Limit:
    s, tol = cell.stated_ohm[quantity], cell.ohm_tol
    return Limit(key="termination stated", subject=f"{cell.name}.{quantity}", judges=f"extracted resistance at tt, "
                 f"stated {s:g} ohm +/-{tol:.0%}", unit="ohm", low=s * (1 - tol), high=s * (1 + tol),
                 where="cml_bench.termination_check")


def duty(cell) -> Limit:
    return Limit(key="duty cycle", subject=cell.name, judges=f"high time / period of OUT for a 50 % clock at "
                 f"{cell.duty_ghz:g} GHz", unit="fraction", low=0.5 - cell.duty_tol, high=0.5 + cell.duty_tol,
                 where="cml_c2c.duty_check")


def dffm_currents(cell) -> tuple[Ordering, Relative, Ordering]:
    """I1 > I3, I3 = I4 within current_tol (of the larger), min(I3, I4) > I2."""
    w = "cml_dffm.current_check"
    return (Ordering(key="I1 > I3", subject=cell.name, judges="master-read current I1 above master-latch I3",
                     unit="uA", direction="decreasing", where=w),
            Relative(key="I3 = I4", subject=cell.name, judges="master-latch I3 and slave-read I4 equal", unit="uA",
                     tol=cell.current_tol, scale="larger", where=w),
            Ordering(key="I3, I4 > I2", subject=cell.name, judges="the smaller of I3, I4 above slave-latch I2",
                     unit="uA", direction="decreasing", where=w))


def slave_ratio(cell) -> Limit:
    return Limit(key="slave/master swing", subject=cell.name, judges="slave hold swing over the master's swing",
                 unit="ratio", high=cell.slave_ratio_max, where="cml_dffm.ratio_check")


def control_tuning(cell) -> Ordering:
    return Ordering(key="tuning", subject=cell.name, judges="frequency at control currents "
                    + ", ".join(f"{i:g}" for i in cell.control_ua) + " uA", unit="GHz", direction="decreasing",
                    points=len(cell.control_ua), where="cml_dco4.tuning_check")


def code_tuning(cell) -> Ordering:
    return Ordering(key="frequency falls with the code", subject=cell.name, judges=f"frequency at codes 0.."
                    f"{cell.codes - 1}, VBN {cell.vbn_nom:g} V", unit="MHz", direction="decreasing",
                    points=cell.codes, where="tall_dco_cs.tuning_checks")


def vbn_tuning(cell) -> Ordering:
    return Ordering(key="frequency rises with VBN", subject=cell.name, judges="frequency at code 0, VBN "
                    + ", ".join(f"{v:g}" for v in cell.vbn_sweep) + " V", unit="MHz", direction="increasing",
                    points=len(cell.vbn_sweep), where="tall_dco_cs.tuning_checks")


def cell_gates(cell) -> list[Gate]:
    """The per-cell gates a cell has: one for every limit it states."""
    out: list[Gate] = []
    if hasattr(cell, "swing_max_mv"):
        out.append(swing(cell))
    if hasattr(cell, "stated_iref_ua"):
        out.append(iref(cell))
    out += [ohms(cell, q) for q in getattr(cell, "stated_ohm", {})]
    if hasattr(cell, "duty_tol"):
        out.append(duty(cell))
    if hasattr(cell, "current_tol"):
        out += dffm_currents(cell)
    if hasattr(cell, "slave_ratio_max"):
        out.append(slave_ratio(cell))
    if hasattr(cell, "control_ua"):
        out.append(control_tuning(cell))
    if hasattr(cell, "vbn_sweep"):
        out += [code_tuning(cell), vbn_tuning(cell)]
    return out
