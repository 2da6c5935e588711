"""The Liberty (NLDM) characterization's method: thresholds, tables, the spec of a cell.

Method, stated once (the library header repeats the thresholds):
- Tables are 3 input transitions x 3 output loads (SLEWS_NS x LOADS_PF). A transition is the
  20 %-80 % time; an input ramp is a PWL from rail to rail whose full swing lasts slew / 0.6.
  Delay is measured between the 50 % points, output transition between 20 % and 80 %
  (slew_derate_from_library 1.0).
- Batching: one ngspice deck per (arc, side-input state, input transition) holds one instance of
  the cell per load, each on its own supply sources (so the supply current is per instance), and
  drives the related input rising and then falling, so one deck gives both output edges.
  Decks run in parallel threads. An output that is not measured is loaded with LOAD_MID_PF.
- A combinational arc of a cell that also has a state (a vernier stage's arbiter) starts with one
  clock pulse (WARMUP_NS): from its DC solution a latch may sit mid-rail and resolve inside a
  measured window (15 fJ on tall_tdc_vn's INS -> OUTS rise).
- Combinational side inputs come from the function (the first state that sensitizes the arc with
  the stated sense; for a non_unate arc one state of each sense, the table being the worst of
  them), unless `CharSpec.side_inputs` gives them.
- Sequential cells: three clock cycles drive the output 1, 0, 1 (where the inputs can force it;
  a divider just toggles); the first cycle is a warm-up, the clock-to-Q rise and fall are read
  on the later rising clock edges.
- internal_power (energy, pJ with 1 pF and 1 V units) = integral of the power drawn from every
  supply source over the transition window, minus the static power over that window (the lower
  of the mean powers over STATIC_WINDOW_NS before its start and before its end), minus
  C_load * VDD^2 for every output that rises in the window (the energy the load takes from the
  supply, counted by the tool as switching power). When several outputs switch in one window
  the remainder is shared equally between them. An output fall may show a small negative
  energy: the input's coupling through the gate-drain capacitance lifts the output above VDD
  and returns charge to the supply (the matching extra charge appears on the rise).
  The clock pin carries the energy of the clock's fall (no output change) as fall_power.
- Input pin capacitance = charge the input source delivers during a rail-to-rail ramp
  (LOAD_MID_PF on the outputs, SLEW_MID_NS) / VDD; rise and fall separately, capacitance = mean.
- Leakage: the settled static supply power for every input state (for flip-flops every input
  state after capturing 0 and after capturing 1): settled = the mean over the last fifth of a run
  of LEAK_RUN_NS within LEAK_SETTLED (or LEAK_SETTLED_FLOOR_NW) of the mean over the fifth before it,
  the run doubled until it is (at most LEAK_DOUBLINGS times, then an error). (Read 2-3 ns after an
  edge, a flip-flop's supply current is still a decaying transient: 21 nW for tall_dff_samp at typ
  where it settles at a fraction of a nW.) cell_leakage_power is the plain average over them.
- setup_rising / hold_rising: scalar values (clock and data transitions SLEW_MID_NS, output
  load LOAD_MID_PF) at a clock-to-Q push-out of PUSHOUT: setup is the smallest data-to-clock time
  (data 50 % before clock 50 %) at which the output settles to the captured value (within
  CORRECT_TOL of the rail) with a clock-to-Q (clock 50 % to the output's last 50 % crossing towards
  that value) at most PUSHOUT times the clock-to-Q of a reference instance in the same deck whose
  data moves PUSHOUT_REF_NS before the edge; hold the smallest clock-to-data time (data 50 % after
  clock 50 %) at which the old value is captured so. Found by a parallel bisection: each of
  CONSTRAINT_ROUNDS rounds is one deck of CONSTRAINT_POINTS instances (and the reference) with data
  edges spread over the current bracket; the answer is the smallest time above which every trial
  passed. rise_constraint is the data rising, fall_constraint the data falling. The clock is low
  at least CLOCK_LOW_NS before the tested edge.
- Time step: at most a tenth of the input transition within [2 ps, 10 ps] (maxstep); leakage
  decks use gear integration (the trapezoidal rule rings in a static circuit's supply current).
"""
from __future__ import annotations

from dataclasses import dataclass, field

SLEWS_NS = (0.02, 0.1, 0.4)        # input transition, 20-80 %
LOADS_PF = (0.002, 0.01, 0.04)     # output load
SLEW_MID_NS = SLEWS_NS[1]
LOAD_MID_PF = LOADS_PF[1]
SLEW_LO, SLEW_HI, DELAY_TH = 0.2, 0.8, 0.5
RAMP_FULL = 1.0 / (SLEW_HI - SLEW_LO)     # full-swing time of a ramp per unit of 20-80 % transition
SETTLE_NS = 1.5                     # wait after an edge (doubled while an output has not settled)
DATA_LEAD_NS = 1.5                  # data settles this long before a clock edge of a clock-to-Q deck (beyond
                                    # every setup time: at 0.5 ns tall_tdc_dl's slow clock-to-Q was pushed out)
CON_MAXSTEP_NS = 0.02               # time step of the pass/fail constraint decks
SETTLE_RETRIES = 3
WARMUP_NS = 2.0                     # a combinational arc of a cell with a state: its clock pulsed once (rising at
                                    # 0.3 ns, back to its held value at 1 ns) this long before the measured edges
CONSTRAINT_POINTS = 10              # instances per bisection round (bracket 1.8 ns / 9^3 = 2.5 ps; a trial
                                    # within about one CON_MAXSTEP_NS of the boundary may pass in one deck
                                    # and fail in another: the conservative answer is kept, see _constraint)
CONSTRAINT_ROUNDS = 3
CONSTRAINT_RANGE_NS = (-0.6, 1.2)   # search interval of setup and hold times
CORRECT_TOL = 0.2                   # an output is right within this fraction of VDD of its rail
PUSHOUT = 1.10                      # setup/hold: clock-to-Q at most this times its value with the data
PUSHOUT_REF_NS = CONSTRAINT_RANGE_NS[1]   # this far from the clock edge (the search interval's far end)
CLOCK_LOW_NS = 2.0                  # the clock is low at least this long before the tested edge (a shorter low
                                    # time leaves the master's nodes unsettled: hold moves by up to 100 ps)
LEAK_RUN_NS = 2000.0                # leakage: run this long, the mean power over its last fifth
LEAK_SETTLED = 0.01                 # within this fraction of the mean over the fifth before it
LEAK_SETTLED_FLOOR_NW = 0.001       # or within this (1 pW)
LEAK_DOUBLINGS = 3                  # else the run is doubled, this many times at most, then an error


@dataclass(frozen=True)
class Timing:  # one arc
    related: str          # related pin (input or clock)
    pin: str              # output pin
    sense: str            # "positive_unate" | "negative_unate" | "non_unate"
    kind: str = "combinational"   # or "rising_edge" (clock-to-Q)


@dataclass(frozen=True)
class CharSpec:
    cell: str
    inputs: list
    outputs: list
    functions: dict                   # output -> Liberty function; for flops "IQ" / "IQN"
    arcs: list
    ff: dict | None = None            # {"clocked_on": "CLK", "next_state": "D"}
    constraints: tuple = ()           # (data pin, clock pin) for setup/hold
    area: float = 0.0
    # {(related, pin): {input: 0|1}} or {related: {...}}; for flops {"*": {...}} holds static inputs
    side_inputs: dict = field(default_factory=dict)
    power_pins: tuple = ("VDD", "VSS")
    bias: dict = field(default_factory=dict)   # further supply-like pins -> volts

    @property
    def clock(self) -> str | None:
        return self.ff["clocked_on"] if self.ff else None


def node(pin: str, k) -> str:
    return f"n_{pin.lower()}_{k}"
