# tall_tielo

tie low: nmos on, gated by a pmos diode.

Library `silink_tall` (tall CMOS row, 0.48 x 6.30 um site `silink_tall_site`). Regenerate: `make` (all cells) or `python -m silink build tall_tielo`.

## Parameters

- wn = 0.5
- wp = 0.74
- l = 0.13
- function: LO = 0

## Devices and their generators

| device | model | generator |
|---|---|---|
| MN | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MP | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |

Rails, NWell, reserved Metal3 tracks (and, in cells that carry them, the tap rings): the row template (`silink.tall.row`), drawn by `silink.tall.frame`.

## Verification

- size 2.40 x 6.30 um (5 sites), area 15.12 um2; LEF CLASS CORE TIELOW
- kit DRC (run_drc.py --no_density): 0 violations
- LVS: its schematic's .SUBCKT ports in the cell's pin order, then kit LVS (run_lvs.py) of the cell against its schematic: Comparison mode: PASS (netlists match).
- guard-ring QA (silink.signoff.ringqa): no breaks
- extraction: Magic, parasitic C (`ext2spice cthresh 0`), capacitors sorted; simulated with ngspice

## Liberty (NLDM, extracted netlist)

At the grid centre (0.1 ns input transition, 0.01 pF load).

| corner | arc | cell_rise (ps) | cell_fall (ps) | rise_transition (ps) | fall_transition (ps) | energy rise/fall (fJ) |
|---|---|---|---|---|---|---|

| corner | leakage (nW) | input capacitance (fF) |
|---|---|---|
| tt | 0.0126 | - |
| ss | 0.0025 | - |

## Checks

| check | result | detail |
|---|---|---|
| function tt | pass | DC operating point at 1.2 V 25 C: LO = 0.0 mV (model 0); within 10% of VDD |
| function ss | pass | DC operating point at 1.08 V 125 C: LO = 0.0 mV (model 0); within 10% of VDD |
