# cml_bias

CML tail-bias reference: rppd into a diode-connected nmos unit.

Regenerate: `make` (all cells) or `python -m silink build cml_bias`.

## Parameters

- w_unit = 1.5
- l_unit = 0.3
- w_res = 1.0
- l_seg = 9.0
- segments = 3

## Devices and their generators

| device | model | generator |
|---|---|---|
| RB1 | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| RB2 | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| RB3 | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| MB | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| guard ring | ptap (Activ, pSD, Cont, Metal1) | drawn by silink.layout.builder |

## Verification

- size 7.32 x 15.09 um, area 110.46 um2
- kit DRC (run_drc.py --no_density): 0 violations
- LVS: its schematic's .SUBCKT ports in the cell's pin order, then kit LVS (run_lvs.py) of the cell against its schematic: Comparison mode: PASS (netlists match).
- extraction: Magic, parasitic C (`ext2spice cthresh 0`); simulated with ngspice

## Checks

| check | result | detail |
|---|---|---|
| iref tt | pass | 76.7 uA at tt_1p20V_27C, stated 75 uA +/-20% |
| iref ss | FAIL | 54.1 uA at slow_1p08V_125C, stated 75 uA +/-20%; 5.9 uA below the minimum |
| iref ff | pass | 89.5 uA at ff_1p20V_27C, stated 75 uA +/-20% |
