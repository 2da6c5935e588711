# tall_arb

sense-amplifier arbiter: StrongARM latch fired by A, NAND latch; Q = B came first.

Library `silink_tall` (tall CMOS row, 0.48 x 6.30 um site `silink_tall_site`). Regenerate: `make` (all cells) or `python -m silink build tall_arb`.

## Parameters

- wn = 0.5
- wp = 0.74
- function: Q = IQ, QB = IQN
- flip-flop: clocked on A, next state B

## Devices and their generators

| device | model | generator |
|---|---|---|
| MNi | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPi | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MNt1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MNt2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MN1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MN2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MN3 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MN4 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MP3 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MP4 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MP5 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MP6 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MP7 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MP8 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MNqa | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MNqb | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPqa | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MPqb | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MNra | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MNrb | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPra | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MPrb | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |

Rails, NWell, reserved Metal3 tracks (and, in cells that carry them, the tap rings): the row template (`silink.tall.row`), drawn by `silink.tall.frame`.

## Verification

- size 24.48 x 6.30 um (51 sites), area 154.22 um2; LEF CLASS CORE
- kit DRC (run_drc.py --no_density): 0 violations
- LVS: its schematic's .SUBCKT ports in the cell's pin order, then kit LVS (run_lvs.py) of the cell against its schematic: Comparison mode: PASS (netlists match).
- guard-ring QA (silink.signoff.ringqa): no breaks
- extraction: Magic, parasitic C (`ext2spice cthresh 0`), capacitors sorted; simulated with ngspice

## Liberty (NLDM, extracted netlist)

At the grid centre (0.1 ns input transition, 0.01 pF load).

| corner | arc | cell_rise (ps) | cell_fall (ps) | rise_transition (ps) | fall_transition (ps) | energy rise/fall (fJ) |
|---|---|---|---|---|---|---|
| tt (1.2 V, 25 C) | A -> Q (rising_edge) | 388.5 | 726.1 | 149.9 | 170.0 | 9.79 / 13.83 |
| tt (1.2 V, 25 C) | A -> QB (rising_edge) | 495.1 | 627.6 | 177.7 | 185.2 | 13.83 / 9.79 |
| ss (1.08 V, 125 C) | A -> Q (rising_edge) | 622.6 | 1193.0 | 232.0 | 278.0 | 8.08 / 11.40 |
| ss (1.08 V, 125 C) | A -> QB (rising_edge) | 812.7 | 1016.1 | 277.5 | 304.6 | 11.40 / 8.08 |

| corner | leakage (nW) | input capacitance (fF) |
|---|---|---|
| tt | 0.2815 | A 18.71, B 18.19 |
| ss | 1.3255 | A 18.29, B 18.05 |

## Checks

| check | result | detail |
|---|---|---|
| function tt | pass | 96 samples against tall_arb.v (Q 48, QB 48) at 3, 12 ns unit intervals, 1.2 V 25 C, within 10% of VDD |
| liberty resim tt | pass | A->Q at 0.05 ns, 0.02 pF: cell_rise 414.7 ps (table) vs 419.0 ps (fresh); cell_fall 773.0 ps (table) vs 777.2 ps (fresh) (10 %) |
| function ss | pass | 96 samples against tall_arb.v (Q 48, QB 48) at 3, 12 ns unit intervals, 1.08 V 125 C, within 10% of VDD |
| liberty resim ss | pass | A->Q at 0.05 ns, 0.02 pF: cell_rise 672.0 ps (table) vs 677.6 ps (fresh); cell_fall 1279.2 ps (table) vs 1284.1 ps (fresh) (10 %) |
