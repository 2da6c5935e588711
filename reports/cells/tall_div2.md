# tall_div2

divide-by-two: DFF with D = !Q (Q toggles on every rising CLK).

Library `silink_tall` (tall CMOS row, 0.48 x 6.30 um site `silink_tall_site`). Regenerate: `make` (all cells) or `python -m silink build tall_div2`.

## Parameters

- wn = 0.5
- wp = 0.74
- function: Q = IQ
- flip-flop: clocked on CLK, next state !IQ

## Devices and their generators

| device | model | generator |
|---|---|---|
| MNc1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPc1 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MNc2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPc2 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MNm1a | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MNm1e | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPm1a | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MPm1e | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MNm2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPm2 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MNm3a | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MNm3e | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPm3a | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MPm3e | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MNs1a | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MNs1e | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPs1a | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MPs1e | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MNs2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPs2 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MNs3a | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MNs3e | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPs3a | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MPs3e | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MNo | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPo | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |

Rails, NWell, reserved Metal3 tracks (and, in cells that carry them, the tap rings): the row template (`silink.tall.row`), drawn by `silink.tall.frame`.

## Verification

- size 16.80 x 6.30 um (35 sites), area 105.84 um2; LEF CLASS CORE
- kit DRC (run_drc.py --no_density): 0 violations
- LVS: its schematic's .SUBCKT ports in the cell's pin order, then kit LVS (run_lvs.py) of the cell against its schematic: Comparison mode: PASS (netlists match).
- guard-ring QA (silink.signoff.ringqa): no breaks
- extraction: Magic, parasitic C (`ext2spice cthresh 0`), capacitors sorted; simulated with ngspice

## Liberty (NLDM, extracted netlist)

At the grid centre (0.1 ns input transition, 0.01 pF load).

| corner | arc | cell_rise (ps) | cell_fall (ps) | rise_transition (ps) | fall_transition (ps) | energy rise/fall (fJ) |
|---|---|---|---|---|---|---|
| tt (1.2 V, 25 C) | CLK -> Q (rising_edge) | 512.6 | 612.9 | 90.2 | 80.3 | 50.62 / 49.29 |
| ss (1.08 V, 125 C) | CLK -> Q (rising_edge) | 813.1 | 975.6 | 140.2 | 129.4 | 40.97 / 39.86 |

| corner | leakage (nW) | input capacitance (fF) |
|---|---|---|
| tt | 0.3652 | CLK 5.08 |
| ss | 1.9376 | CLK 4.95 |

## Checks

| check | result | detail |
|---|---|---|
| function tt | pass | 48 samples against tall_div2.v (Q 48) at 3, 12 ns unit intervals, 1.2 V 25 C, within 10% of VDD |
| liberty resim tt | pass | CLK->Q at 0.05 ns, 0.02 pF: cell_rise 533.8 ps (table) vs 535.4 ps (fresh); cell_fall 628.3 ps (table) vs 631.4 ps (fresh) (10 %) |
| function ss | pass | 48 samples against tall_div2.v (Q 48) at 3, 12 ns unit intervals, 1.08 V 125 C, within 10% of VDD |
| liberty resim ss | pass | CLK->Q at 0.05 ns, 0.02 pF: cell_rise 858.3 ps (table) vs 861.0 ps (fresh); cell_fall 1014.7 ps (table) vs 1019.3 ps (fresh) (10 %) |
