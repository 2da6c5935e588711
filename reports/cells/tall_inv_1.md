# tall_inv_1

CMOS inverter, tall row.

Library `silink_tall` (tall CMOS row, 0.48 x 6.30 um site `silink_tall_site`). Regenerate: `make` (all cells) or `python -m silink build tall_inv_1`.

## Parameters

- wn = 0.74
- wp = 1.12
- l = 0.13
- function: Y = !A

## Devices and their generators

| device | model | generator |
|---|---|---|
| MN | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MP | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |

Rails, NWell, reserved Metal3 tracks (and, in cells that carry them, the tap rings): the row template (`silink.tall.row`), drawn by `silink.tall.frame`.

## Verification

- size 2.40 x 6.30 um (5 sites), area 15.12 um2; LEF CLASS CORE
- kit DRC (run_drc.py --no_density): 0 violations
- LVS: its schematic's .SUBCKT ports in the cell's pin order, then kit LVS (run_lvs.py) of the cell against its schematic: Comparison mode: PASS (netlists match).
- guard-ring QA (silink.signoff.ringqa): no breaks
- extraction: Magic, parasitic C (`ext2spice cthresh 0`), capacitors sorted; simulated with ngspice

## Liberty (NLDM, extracted netlist)

At the grid centre (0.1 ns input transition, 0.01 pF load).

| corner | arc | cell_rise (ps) | cell_fall (ps) | rise_transition (ps) | fall_transition (ps) | energy rise/fall (fJ) |
|---|---|---|---|---|---|---|
| tt (1.2 V, 25 C) | A -> Y (combinational) | 87.0 | 80.7 | 59.8 | 47.4 | 7.34 / -1.44 |
| ss (1.08 V, 125 C) | A -> Y (combinational) | 114.3 | 106.1 | 83.3 | 67.1 | 5.95 / -0.91 |

| corner | leakage (nW) | input capacitance (fF) |
|---|---|---|
| tt | 0.0474 | A 6.16 |
| ss | 0.3019 | A 5.97 |

## Checks

| check | result | detail |
|---|---|---|
| function tt | pass | 24 samples against tall_inv_1.v (Y 24) at 3, 12 ns unit intervals, 1.2 V 25 C, within 10% of VDD |
| liberty resim tt | pass | A->Y at 0.05 ns, 0.02 pF: cell_rise 93.9 ps (table) vs 93.9 ps (fresh); cell_fall 81.0 ps (table) vs 81.0 ps (fresh) (10 %) |
| function ss | pass | 24 samples against tall_inv_1.v (Y 24) at 3, 12 ns unit intervals, 1.08 V 125 C, within 10% of VDD |
| liberty resim ss | pass | A->Y at 0.05 ns, 0.02 pF: cell_rise 136.3 ps (table) vs 136.4 ps (fresh); cell_fall 120.8 ps (table) vs 120.9 ps (fresh) (10 %) |
