# tall_dco_cs

current-starved 5-stage ring DCO, VBN-tuned, 3-bit cap_cmim bank on n2, enable.

Library `silink_tall` (tall CMOS row, 0.48 x 6.30 um site `silink_tall_site`). Regenerate: `make` (all cells) or `python -m silink build tall_dco_cs`.

## Parameters

- wn = 0.5
- wp = 0.74
- wns = 0.5
- wps = 0.74
- ls = 0.5

## Devices and their generators

| device | model | generator |
|---|---|---|
| MNref | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPref | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MN0a | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MN0b | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MP0a | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MP0b | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MPs1 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MP1 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MN1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MNs1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPs2 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MP2 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MN2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MNs2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPs3 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MP3 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MN3 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MNs3 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPs4 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MP4 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MN4 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MNs4 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MNc0 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| C0b | cap_cmim | magic sg13g2::cap_cmim_draw |
| MNc1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| C1b | cap_cmim | magic sg13g2::cap_cmim_draw |
| MNc2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| C2b | cap_cmim | magic sg13g2::cap_cmim_draw |
| MNo | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPo | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |

Rails, NWell, reserved Metal3 tracks (and, in cells that carry them, the tap rings): the row template (`silink.tall.row`), drawn by `silink.tall.frame`.

## Verification

- size 24.00 x 6.30 um (50 sites), area 151.20 um2; LEF CLASS CORE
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
| tt | 25903.3548 | EN 5.81, C0 3.66, C1 2.13, C2 2.30 |
| ss | 13720.8627 | EN 5.74, C0 3.60, C1 2.08, C2 2.24 |

## Checks

| check | result | detail |
|---|---|---|
| function tt | pass | 6 samples against tall_dco_cs.v (OUT 6) at 3, 12 ns unit intervals, 1.2 V 25 C, within 10% of VDD |
| function ss | pass | 6 samples against tall_dco_cs.v (OUT 6) at 3, 12 ns unit intervals, 1.08 V 125 C, within 10% of VDD |
| oscillates at every code (tt) | pass | 166..239 MHz |
| frequency falls with the code (tt) | pass | 239 > 218 > 201 > 193 > 183 > 174 > 170 > 166 MHz |
| frequency rises with VBN (tt) | pass | 132 < 239 < 312 MHz |
| oscillates at every code (ss) | pass | 103..153 MHz |
| frequency falls with the code (ss) | pass | 153 > 138 > 128 > 122 > 116 > 109 > 106 > 103 MHz |
| frequency rises with VBN (ss) | pass | 95 < 153 < 190 MHz |

## Further measured quantities

| corner | quantity | value | low | high | pass |
|---|---|---|---|---|---|
| tt | f_code0_mhz | 239.124 |  |  | yes |
| tt | f_code1_mhz | 217.594 |  |  | yes |
| tt | f_code2_mhz | 200.627 |  |  | yes |
| tt | f_code3_mhz | 192.792 |  |  | yes |
| tt | f_code4_mhz | 183.259 |  |  | yes |
| tt | f_code5_mhz | 174.350 |  |  | yes |
| tt | f_code6_mhz | 170.403 |  |  | yes |
| tt | f_code7_mhz | 166.113 |  |  | yes |
| tt | f_vbn0.55_mhz | 131.912 |  |  | yes |
| tt | f_vbn0.7_mhz | 239.124 |  |  | yes |
| tt | f_vbn0.9_mhz | 311.570 |  |  | yes |
| ss | f_code0_mhz | 152.556 |  |  | yes |
| ss | f_code1_mhz | 137.949 |  |  | yes |
| ss | f_code2_mhz | 127.512 |  |  | yes |
| ss | f_code3_mhz | 122.198 |  |  | yes |
| ss | f_code4_mhz | 115.594 |  |  | yes |
| ss | f_code5_mhz | 109.292 |  |  | yes |
| ss | f_code6_mhz | 105.974 |  |  | yes |
| ss | f_code7_mhz | 103.003 |  |  | yes |
| ss | f_vbn0.55_mhz | 95.118 |  |  | yes |
| ss | f_vbn0.7_mhz | 152.556 |  |  | yes |
| ss | f_vbn0.9_mhz | 190.137 |  |  | yes |
