# cml_dco4

4-stage CML ring oscillator, tuned by a control current into the latch-pair tails.

Regenerate: `make` (all cells) or `python -m silink build cml_dco4`.

## Parameters

- ng = 2
- l = 0.13
- w_unit = 1.5
- l_tail = 0.3
- tail_units = 4
- w_load = 1.5
- l_load = 6.0
- w_delay = 8.0
- w_latch = 6.0
- ctl_units = 2

## Devices and their generators

| device | model | generator |
|---|---|---|
| MC | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| RL1_1 | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| RL2_1 | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| M1_1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M2_1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M3_1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M4_1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M7_1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M8_1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| RL1_2 | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| RL2_2 | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| M1_2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M2_2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M3_2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M4_2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M7_2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M8_2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| RL1_3 | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| RL2_3 | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| M1_3 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M2_3 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M3_3 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M4_3 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M7_3 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M8_3 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| RL1_4 | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| RL2_4 | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| M1_4 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M2_4 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M3_4 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M4_4 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M7_4 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M8_4 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| guard ring | ptap (Activ, pSD, Cont, Metal1) | drawn by silink.layout.builder |

## Verification

- size 32.04 x 22.20 um, area 711.29 um2
- kit DRC (run_drc.py --no_density): 0 violations
- LVS: its schematic's .SUBCKT ports in the cell's pin order, then kit LVS (run_lvs.py) of the cell against its schematic: Comparison mode: PASS (netlists match).
- extraction: Magic, parasitic C (`ext2spice cthresh 0`); simulated with ngspice

## Checks

| check | result | detail |
|---|---|---|
| oscillates tt | pass | frequencies 2.18, 1.99, 1.82 GHz at ICTL 20, 40, 60 uA |
| tuning tt | pass | frequency falls as ICTL rises |
| swing tt | pass | 234.5 .. 336.5 mV p-p single-ended over the control currents (smallest, largest) at tt_1p20V_27C; stated 200 mV minimum, 400 mV maximum |
| oscillates ss | pass | frequencies 1.76, 1.57, 1.42 GHz at ICTL 20, 40, 60 uA |
| tuning ss | pass | frequency falls as ICTL rises |
| swing ss | FAIL | 136.2 .. 280.7 mV p-p single-ended over the control currents (smallest, largest) at slow_1p08V_125C; stated 200 mV minimum, 400 mV maximum; 63.8 mV below the minimum |
| oscillates ff | pass | frequencies 2.43, 2.23, 2.06 GHz at ICTL 20, 40, 60 uA |
| tuning ff | pass | frequency falls as ICTL rises |
| swing ff | pass | 245.4 .. 341.6 mV p-p single-ended over the control currents (smallest, largest) at ff_1p20V_27C; stated 200 mV minimum, 400 mV maximum |
