# cml_buf

CML buffer: nmos pair, rppd loads, mirrored tail.

Regenerate: `make` (all cells) or `python -m silink build cml_buf`.

## Parameters

- ng = 2
- l = 0.13
- w_unit = 1.5
- l_tail = 0.3
- tail_units = 6
- w_load = 1.5
- l_load = 4.6
- w_pair = 8.0

## Devices and their generators

| device | model | generator |
|---|---|---|
| RL1 | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| RL2 | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| M1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M7 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| guard ring | ptap (Activ, pSD, Cont, Metal1) | drawn by silink.layout.builder |

## Verification

- size 6.32 x 17.44 um, area 110.22 um2
- kit DRC (run_drc.py --no_density): 0 violations
- LVS: its schematic's .SUBCKT ports in the cell's pin order, then kit LVS (run_lvs.py) of the cell against its schematic: Comparison mode: PASS (netlists match).
- extraction: Magic, parasitic C (`ext2spice cthresh 0`); simulated with ngspice

## Checks

| check | result | detail |
|---|---|---|
| swing tt | pass | 336.4 mV single-ended at tt_1p20V_27C; stated 300 mV minimum, 400 mV maximum |
| polarity tt | pass | INP high gives OUTP high |
| swing ss | FAIL | 255.5 mV single-ended at slow_1p08V_125C; stated 300 mV minimum, 400 mV maximum; 44.5 mV below the minimum |
| polarity ss | pass | INP high gives OUTP high |
| swing ff | pass | 352.6 mV single-ended at ff_1p20V_27C; stated 300 mV minimum, 400 mV maximum |
| polarity ff | pass | INP high gives OUTP high |
