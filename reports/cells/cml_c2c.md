# cml_c2c

CML-to-CMOS converter: pair with pmos mirror load, two CMOS inverters, rail-to-rail output.

Regenerate: `make` (all cells) or `python -m silink build cml_c2c`.

## Parameters

- ng = 2
- l = 0.13
- w_unit = 1.5
- l_tail = 0.3
- tail_units = 4
- w_load = 1.5
- l_load = 5.2
- w_pair = 4.0
- w_mirror = 4.0
- l_mirror = 0.13
- wn1 = 1.0
- wp1 = 2.0
- wn2 = 2.0
- wp2 = 4.0

## Devices and their generators

| device | model | generator |
|---|---|---|
| M1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M7 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MP1 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MP2 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MN3 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MP3 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| MN4 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MP4 | sg13_lv_pmos | magic sg13g2::sg13_lv_pmos_draw |
| guard ring | ptap (Activ, pSD, Cont, Metal1) | drawn by silink.layout.builder |

## Verification

- size 15.23 x 15.82 um, area 240.86 um2
- kit DRC (run_drc.py --no_density): 0 violations
- LVS: its schematic's .SUBCKT ports in the cell's pin order, then kit LVS (run_lvs.py) of the cell against its schematic: Comparison mode: PASS (netlists match).
- extraction: Magic, parasitic C (`ext2spice cthresh 0`); simulated with ngspice

## Checks

| check | result | detail |
|---|---|---|
| function tt | pass | 18 samples against cml_c2c.v (OUT 18) at 1000 and 8000 ps |
| swing tt | pass | 1199.8 mV single-ended at the samples (worst) at 8000 ps, 1200.0 mV at most at tt_1p20V_27C; stated 1140 mV minimum, 1300 mV maximum |
| duty cycle tt | pass | 0.524 of the period high at 1 GHz; stated error at most 5% |
| function ss | pass | 18 samples against cml_c2c.v (OUT 18) at 1000 and 8000 ps |
| swing ss | pass | 1079.9 mV single-ended at the samples (worst) at 8000 ps, 1080.0 mV at most at slow_1p08V_125C; stated 1026 mV minimum, 1300 mV maximum |
| duty cycle ss | pass | 0.514 of the period high at 1 GHz; stated error at most 5% |
| function ff | pass | 18 samples against cml_c2c.v (OUT 18) at 1000 and 8000 ps |
| swing ff | pass | 1200.0 mV single-ended at the samples (worst) at 8000 ps, 1200.0 mV at most at ff_1p20V_27C; stated 1140 mV minimum, 1300 mV maximum |
| duty cycle ff | pass | 0.524 of the period high at 1 GHz; stated error at most 5% |
