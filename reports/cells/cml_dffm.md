# cml_dffm

merged-clock CML D flip-flop (Sano et al.): MR+SL and ML+SR share sources, one clock pair.

Regenerate: `make` (all cells) or `python -m silink build cml_dffm`.

## Parameters

- ng = 2
- l = 0.13
- w_unit = 1.5
- l_tail = 0.3
- tail_units = 6
- w_load = 1.0
- l_load = 7.0
- w_read = 6.0
- w_slatch = 12.0
- w_latch = 8.0
- w_sread = 9.0
- w_clock = 12.0
- l_clock = 0.2
- w_ls = 1.5
- l_ls = 4.0

## Devices and their generators

| device | model | generator |
|---|---|---|
| RL1M | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| RL2M | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| RLS | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| RL1S | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| RL2S | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| M1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M3 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M4 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M5 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M6 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M8 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M9 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MA | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MB | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M7 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| guard ring | ptap (Activ, pSD, Cont, Metal1) | drawn by silink.layout.builder |

## Verification

- size 17.68 x 33.29 um, area 588.31 um2
- kit DRC (run_drc.py --no_density): 0 violations
- LVS: its schematic's .SUBCKT ports in the cell's pin order, then kit LVS (run_lvs.py) of the cell against its schematic: Comparison mode: PASS (netlists match).
- extraction: Magic, parasitic C (`ext2spice cthresh 0`); simulated with ngspice

## Checks

| check | result | detail |
|---|---|---|
| function tt | pass | 35 samples against cml_dff.v (Q 35) at 1000 and 8000 ps |
| swing tt | pass | 265.3 mV single-ended at the samples (worst) at 8000 ps, 375.1 mV at most at tt_1p20V_27C; stated 150 mV minimum, 400 mV maximum |
| currents tt | pass | I1 240.3 > I3 202.5 = I4 201.1 (within 10%) > I2 155.4 uA |
| swing ratio tt | pass | slave holds 252.2 mV, master at least 388.5 mV (at most 80% of it) |
| function ss | pass | 35 samples against cml_dff.v (Q 35) at 1000 and 8000 ps |
| swing ss | pass | 197.7 mV single-ended at the samples (worst) at 8000 ps, 273.6 mV at most at slow_1p08V_125C; stated 150 mV minimum, 400 mV maximum |
| currents ss | pass | I1 144.8 > I3 127.5 = I4 133.5 (within 10%) > I2 111.0 uA |
| swing ratio ss | pass | slave holds 193.8 mV, master at least 267.6 mV (at most 80% of it) |
| function ff | pass | 35 samples against cml_dff.v (Q 35) at 1000 and 8000 ps |
| swing ff | pass | 234.4 mV single-ended at the samples (worst) at 8000 ps, 386.0 mV at most at ff_1p20V_27C; stated 150 mV minimum, 400 mV maximum |
| currents ff | pass | I1 287.9 > I3 246.9 = I4 230.2 (within 10%) > I2 177.2 uA |
| swing ratio ff | pass | slave holds 244.4 mV, master at least 434.5 mV (at most 80% of it) |
