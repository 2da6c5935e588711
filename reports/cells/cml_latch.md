# cml_latch

CML D latch (read pair + latch pair on a clocked tail), transparent while CK high.

Regenerate: `make` (all cells) or `python -m silink build cml_latch`.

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
| RL1 | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| RL2 | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| M1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M3 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M4 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M5 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M6 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M7 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| guard ring | ptap (Activ, pSD, Cont, Metal1) | drawn by silink.layout.builder |

## Verification

- size 9.00 x 24.98 um, area 224.82 um2
- kit DRC (run_drc.py --no_density): 0 violations
- LVS: its schematic's .SUBCKT ports in the cell's pin order, then kit LVS (run_lvs.py) of the cell against its schematic: Comparison mode: PASS (netlists match).
- extraction: Magic, parasitic C (`ext2spice cthresh 0`); simulated with ngspice

## Checks

| check | result | detail |
|---|---|---|
| function tt | pass | 48 samples against cml_latch.v (Q 48) at 1000 and 8000 ps |
| swing tt | pass | 328.9 mV single-ended at the samples (worst) at 8000 ps, 360.4 mV at most at tt_1p20V_27C; stated 300 mV minimum, 400 mV maximum |
| function ss | pass | 48 samples against cml_latch.v (Q 48) at 1000 and 8000 ps |
| swing ss | FAIL | 119.9 mV single-ended at the samples (worst) at 8000 ps, 231.8 mV at most at slow_1p08V_125C; stated 300 mV minimum, 400 mV maximum; 180.1 mV below the minimum |
| function ff | pass | 48 samples against cml_latch.v (Q 48) at 1000 and 8000 ps |
| swing ff | pass | 347.8 mV single-ended at the samples (worst) at 8000 ps, 391.8 mV at most at ff_1p20V_27C; stated 300 mV minimum, 400 mV maximum |
