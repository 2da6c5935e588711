# tall_buf_1

CMOS buffer (two inverters), tall row.

Library `silink_tall` (tall CMOS row, 0.48 x 6.30 um site `silink_tall_site`). Regenerate: `make` (all cells) or `python -m silink build tall_buf_1`.

## Parameters

- wn1 = 0.5
- wp1 = 0.74
- wn2 = 0.74
- wp2 = 1.12
- l = 0.13
- function: Y = A

## Devices and their generators

| device | model | generator |
|---|---|---|
| MN1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MP1 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MN2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MP2 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |

Rails, NWell, reserved Metal3 tracks (and, in cells that carry them, the tap rings): the row template (`silink.tall.row`), drawn by `silink.tall.frame`.

## Verification

- size 3.84 x 6.30 um (8 sites), area 24.19 um2; LEF CLASS CORE
- kit DRC (run_drc.py --no_density): 0 violations
- LVS: its schematic's .SUBCKT ports in the cell's pin order, then kit LVS (run_lvs.py) of the cell against its schematic: Comparison mode: PASS (netlists match).
- guard-ring QA (silink.signoff.ringqa): no breaks
- extraction: Magic, parasitic C (`ext2spice cthresh 0`), capacitors sorted; simulated with ngspice

## Liberty (NLDM, extracted netlist)

At the grid centre (0.1 ns input transition, 0.01 pF load).

| corner | arc | cell_rise (ps) | cell_fall (ps) | rise_transition (ps) | fall_transition (ps) | energy rise/fall (fJ) |
|---|---|---|---|---|---|---|
| tt (1.2 V, 25 C) | A -> Y (combinational) | 134.8 | 140.3 | 56.9 | 48.7 | 5.72 / 12.45 |
| ss (1.08 V, 125 C) | A -> Y (combinational) | 192.9 | 200.6 | 88.5 | 78.8 | 4.79 / 10.10 |

| corner | leakage (nW) | input capacitance (fF) |
|---|---|---|
| tt | 0.0921 | A 4.95 |
| ss | 0.4986 | A 4.82 |

## Checks

| check | result | detail |
|---|---|---|
| function tt | pass | 24 samples against tall_buf_1.v (Y 24) at 3, 12 ns unit intervals, 1.2 V 25 C, within 10% of VDD |
| liberty resim tt | pass | A->Y at 0.05 ns, 0.02 pF: cell_rise 141.5 ps (table) vs 141.6 ps (fresh); cell_fall 142.5 ps (table) vs 143.0 ps (fresh) (10 %) |
| function ss | pass | 24 samples against tall_buf_1.v (Y 24) at 3, 12 ns unit intervals, 1.08 V 125 C, within 10% of VDD |
| liberty resim ss | pass | A->Y at 0.05 ns, 0.02 pF: cell_rise 215.1 ps (table) vs 215.4 ps (fresh); cell_fall 217.5 ps (table) vs 218.2 ps (fresh) (10 %) |
