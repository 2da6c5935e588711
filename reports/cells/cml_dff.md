# cml_dff

CML master-slave D flip-flop (two latches, separate clock pairs), rising edge.

Regenerate: `make` (all cells) or `python -m silink build cml_dff`.

## Parameters

- ng = 2
- l = 0.13
- w_unit = 1.5
- l_tail = 0.3
- tail_units = 6
- w_load = 1.5
- l_load = 5.2
- w_read = 6.0
- w_latch = 8.0
- w_clock = 8.0

## Devices and their generators

| device | model | generator |
|---|---|---|
| RL1M | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| RL2M | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| M1M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M2M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M3M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M4M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M5M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M6M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M7M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| RL1S | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| RL2S | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| M1S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M2S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M3S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M4S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M5S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M6S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M7S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| guard ring | ptap (Activ, pSD, Cont, Metal1) | drawn by silink.layout.builder |

## Verification

- size 16.68 x 26.24 um, area 437.68 um2
- kit DRC (run_drc.py --no_density): 0 violations
- LVS: its schematic's .SUBCKT ports in the cell's pin order, then kit LVS (run_lvs.py) of the cell against its schematic: Comparison mode: PASS (netlists match).
- extraction: Magic, parasitic C (`ext2spice cthresh 0`); simulated with ngspice

## Checks

| check | result | detail |
|---|---|---|
| function tt | pass | 35 samples against cml_dff.v (Q 35) at 1000 and 8000 ps |
| swing tt | pass | 330.4 mV single-ended at the samples (worst) at 8000 ps, 356.9 mV at most at tt_1p20V_27C; stated 300 mV minimum, 400 mV maximum |
| function ss | pass | 35 samples against cml_dff.v (Q 35) at 1000 and 8000 ps |
| swing ss | FAIL | 116.1 mV single-ended at the samples (worst) at 8000 ps, 191.4 mV at most at slow_1p08V_125C; stated 300 mV minimum, 400 mV maximum; 183.9 mV below the minimum |
| function ff | pass | 35 samples against cml_dff.v (Q 35) at 1000 and 8000 ps |
| swing ff | pass | 348.8 mV single-ended at the samples (worst) at 8000 ps, 389.1 mV at most at ff_1p20V_27C; stated 300 mV minimum, 400 mV maximum |
