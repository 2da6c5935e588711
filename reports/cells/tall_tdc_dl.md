# tall_tdc_dl

delay-line TDC stage: buffer IN -> OUT (the LSB), DFF samples OUT on CLK rising.

Library `silink_tall` (tall CMOS row, 0.48 x 6.30 um site `silink_tall_site`). Regenerate: `make` (all cells) or `python -m silink build tall_tdc_dl`.

## Parameters

- wn = 0.5
- wp = 0.74
- function: OUT = IN, Q = IQ
- flip-flop: clocked on CLK, next state IN

## Devices and their generators

| device | model | generator |
|---|---|---|
| MNd1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPd1 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MNd2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPd2 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MNfc1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPfc1 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MNfc2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPfc2 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MNfm1a | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MNfm1e | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPfm1a | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MPfm1e | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MNfm2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPfm2 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MNfm3a | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MNfm3e | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPfm3a | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MPfm3e | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MNfs1a | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MNfs1e | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPfs1a | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MPfs1e | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MNfs2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPfs2 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MNfs3a | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MNfs3e | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPfs3a | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MPfs3e | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MNfo | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MPfo | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |

Rails, NWell, reserved Metal3 tracks (and, in cells that carry them, the tap rings): the row template (`silink.tall.row`), drawn by `silink.tall.frame`.

## Verification

- size 19.20 x 6.30 um (40 sites), area 120.96 um2; LEF CLASS CORE
- kit DRC (run_drc.py --no_density): 0 violations
- LVS: its schematic's .SUBCKT ports in the cell's pin order, then kit LVS (run_lvs.py) of the cell against its schematic: Comparison mode: PASS (netlists match).
- guard-ring QA (silink.signoff.ringqa): no breaks
- extraction: Magic, parasitic C (`ext2spice cthresh 0`), capacitors sorted; simulated with ngspice

## Liberty (NLDM, extracted netlist)

At the grid centre (0.1 ns input transition, 0.01 pF load).

| corner | arc | cell_rise (ps) | cell_fall (ps) | rise_transition (ps) | fall_transition (ps) | energy rise/fall (fJ) |
|---|---|---|---|---|---|---|
| tt (1.2 V, 25 C) | IN -> OUT (combinational) | 168.2 | 165.7 | 111.6 | 87.6 | 27.83 / 35.65 |
| tt (1.2 V, 25 C) | CLK -> Q (rising_edge) | 446.7 | 562.3 | 84.0 | 70.7 | 42.29 / 44.92 |
| ss (1.08 V, 125 C) | IN -> OUT (combinational) | 245.0 | 244.6 | 171.3 | 144.1 | 22.41 / 28.53 |
| ss (1.08 V, 125 C) | CLK -> Q (rising_edge) | 704.7 | 894.6 | 130.5 | 115.3 | 34.23 / 36.17 |

| corner | leakage (nW) | input capacitance (fF) |
|---|---|---|
| tt | 0.4070 | IN 5.01, CLK 5.73 |
| ss | 2.0349 | IN 4.88, CLK 5.60 |

## Checks

| check | result | detail |
|---|---|---|
| function tt | pass | 96 samples against tall_tdc_dl.v (OUT 48, Q 48) at 3, 12 ns unit intervals, 1.2 V 25 C, within 10% of VDD |
| liberty resim tt | pass | IN->OUT at 0.05 ns, 0.02 pF: cell_rise 189.0 ps (table) vs 189.1 ps (fresh); cell_fall 178.9 ps (table) vs 178.8 ps (fresh) (10 %) |
| function ss | pass | 96 samples against tall_tdc_dl.v (OUT 48, Q 48) at 3, 12 ns unit intervals, 1.08 V 125 C, within 10% of VDD |
| liberty resim ss | pass | IN->OUT at 0.05 ns, 0.02 pF: cell_rise 288.8 ps (table) vs 288.7 ps (fresh); cell_fall 280.0 ps (table) vs 280.1 ps (fresh) (10 %) |
| LSB positive (tt) | pass | 139.24 ps |
| LSB positive (ss) | pass | 225.30 ps |

## Further measured quantities

| corner | quantity | value | low | high | pass |
|---|---|---|---|---|---|
| tt | lsb_ps | 139.239 | 0.000 |  | yes |
| ss | lsb_ps | 225.304 | 0.000 |  | yes |
| ss/tt | lsb_ratio | 1.618 |  |  |  |
