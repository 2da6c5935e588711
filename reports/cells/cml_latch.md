# cml_latch

CML D latch (read pair + latch pair on a clocked tail), transparent while CK high.

Regenerate: `make` (all cells) or `python -m silink build cml_latch`.

## Parameters

- w_read = 6.0
- w_latch = 8.0
- w_clock = 8.0
- ng = 2
- l = 0.13
- w_unit = 1.5
- l_tail = 0.3
- tail_units = 6
- w_load = 1.5
- l_load = 5.2

## Devices and their generators

| device | model | generator |
|---|---|---|
| RL1 | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| RL2 | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| M1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M3 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M4 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M5 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M6 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M7 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| guard ring | ptap (Activ, pSD, Cont, Metal1) | drawn by silink.layout |

## Verification

- size 9.00 x 25.82 um, area 232.38 um2
- kit DRC (run_drc.py --no_density): 0 violations
- kit LVS (run_lvs.py): Comparison mode: PASS (netlists match).
- extraction: Magic, parasitic C (`ext2spice cthresh 0`); simulated with ngspice

## Checks

| check | result | detail |
|---|---|---|
| function tt | pass | 33 samples against cml_latch.v |
| swing tt | pass | 328.7 mV single-ended at the samples (worst), 360.5 mV at most; stated 300 mV minimum, 400 mV maximum |
| function ss | pass | 33 samples against cml_latch.v |
| swing ss | pass | 310.3 mV single-ended at the samples (worst), 329.8 mV at most; stated 300 mV minimum, 400 mV maximum |
| function ff | pass | 33 samples against cml_latch.v |
| swing ff | pass | 347.6 mV single-ended at the samples (worst), 391.8 mV at most; stated 300 mV minimum, 400 mV maximum |
