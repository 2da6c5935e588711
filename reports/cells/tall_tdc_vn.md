# tall_tdc_vn

vernier TDC stage: slow and fast buffers, sense-amplifier arbiter (Q = start still ahead).

Library `silink_tall` (tall CMOS row, 0.48 x 6.30 um site `silink_tall_site`). Regenerate: `make` (all cells) or `python -m silink build tall_tdc_vn`.

## Parameters

- wn = 0.5
- wp = 0.74
- l_slow = 0.18
- function: OUTS = INS, OUTF = INF, Q = IQ
- flip-flop: clocked on INF, next state INS

## Devices and their generators

| device | model | generator |
|---|---|---|
| MNs1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPs1 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MNs2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPs2 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MNs3 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPs3 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MNf1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPf1 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MNf2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPf2 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MNf3 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPf3 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MNai | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPai | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MNat1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MNat2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MNa1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MNa2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MNa3 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MNa4 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPa3 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MPa4 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MPa5 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MPa6 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MPa7 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MPa8 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MNaqa | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MNaqb | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPaqa | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MPaqb | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MNara | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MNarb | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPara | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MParb | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |

Rails, NWell, reserved Metal3 tracks (and, in cells that carry them, the tap rings): the row template (`silink.tall.row`), drawn by `silink.tall.frame`.

## Verification

- size 30.72 x 6.30 um (64 sites), area 193.54 um2; LEF CLASS CORE
- kit DRC (run_drc.py --no_density): 0 violations
- LVS: its schematic's .SUBCKT ports in the cell's pin order, then kit LVS (run_lvs.py) of the cell against its schematic: Comparison mode: PASS (netlists match).
- guard-ring QA (silink.signoff.ringqa): no breaks
- extraction: Magic, parasitic C (`ext2spice cthresh 0`), capacitors sorted; simulated with ngspice

## Liberty (NLDM, extracted netlist)

At the grid centre (0.1 ns input transition, 0.01 pF load).

| corner | arc | cell_rise (ps) | cell_fall (ps) | rise_transition (ps) | fall_transition (ps) | energy rise/fall (fJ) |
|---|---|---|---|---|---|---|
| tt (1.2 V, 25 C) | INS -> OUTS (combinational) | 213.0 | 224.9 | 117.9 | 85.5 | 30.80 / 30.24 |
| tt (1.2 V, 25 C) | INF -> OUTF (combinational) | 182.5 | 190.0 | 93.8 | 81.4 | 45.55 / 44.37 |
| tt (1.2 V, 25 C) | INF -> Q (rising_edge) | 581.0 | 781.0 | 150.1 | 156.2 | 26.56 / 30.92 |
| ss (1.08 V, 125 C) | INS -> OUTS (combinational) | 317.5 | 332.2 | 180.7 | 139.5 | 25.04 / 24.41 |
| ss (1.08 V, 125 C) | INF -> OUTF (combinational) | 269.8 | 282.0 | 146.2 | 133.4 | 36.54 / 35.54 |
| ss (1.08 V, 125 C) | INF -> Q (rising_edge) | 928.0 | 1274.9 | 230.5 | 258.0 | 21.40 / 24.92 |

| corner | leakage (nW) | input capacitance (fF) |
|---|---|---|
| tt | 0.5397 | INS 5.67, INF 5.57 |
| ss | 2.7017 | INS 5.50, INF 5.44 |

## Checks

| check | result | detail |
|---|---|---|
| function tt | pass | 144 samples against tall_tdc_vn.v (OUTS 48, OUTF 48, Q 48) at 3, 12 ns unit intervals, 1.2 V 25 C, within 10% of VDD |
| liberty resim tt | pass | INS->OUTS at 0.05 ns, 0.02 pF: cell_rise 255.4 ps (table) vs 257.0 ps (fresh); cell_fall 244.4 ps (table) vs 247.4 ps (fresh) (10 %) |
| function ss | pass | 144 samples against tall_tdc_vn.v (OUTS 48, OUTF 48, Q 48) at 3, 12 ns unit intervals, 1.08 V 125 C, within 10% of VDD |
| liberty resim ss | pass | INS->OUTS at 0.05 ns, 0.02 pF: cell_rise 391.9 ps (table) vs 394.7 ps (fresh); cell_fall 376.3 ps (table) vs 382.5 ps (fresh) (10 %) |
| LSB positive (tt) | pass | 31.51 ps |
| LSB positive (ss) | pass | 46.58 ps |

## Further measured quantities

| corner | quantity | value | low | high | pass |
|---|---|---|---|---|---|
| tt | lsb_ps | 31.512 | 0.000 |  | yes |
| ss | lsb_ps | 46.581 | 0.000 |  | yes |
| ss/tt | lsb_ratio | 1.478 |  |  |  |
