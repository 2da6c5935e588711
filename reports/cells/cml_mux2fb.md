# cml_mux2fb

CML 2:1 selector with parallel feedback (R_F-degenerated cross-coupled pair), Sano et al..

Regenerate: `make` (all cells) or `python -m silink build cml_mux2fb`.

## Parameters

- ng = 2
- l = 0.13
- w_unit = 1.5
- l_tail = 0.3
- tail_units = 6
- w_load = 1.5
- l_load = 4.9
- w_data = 8.0
- w_sel = 8.0
- w_fb = 4.0
- rf_w = 6.44
- rf_l = 0.5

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
| MF1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| MF2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| RF1 | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| RF2 | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| guard ring | ptap (Activ, pSD, Cont, Metal1) | drawn by silink.layout.builder |

## Verification

- size 20.04 x 25.10 um, area 503.00 um2
- kit DRC (run_drc.py --no_density): 0 violations
- LVS: its schematic's .SUBCKT ports in the cell's pin order, then kit LVS (run_lvs.py) of the cell against its schematic: Comparison mode: PASS (netlists match).
- extraction: Magic, parasitic C (`ext2spice cthresh 0`); simulated with ngspice

## Checks

| check | result | detail |
|---|---|---|
| function tt | pass | 54 samples against cml_mux2.v (Z 54) at 1000 and 8000 ps |
| swing tt | pass | 352.9 mV single-ended at the samples (worst) at 8000 ps, 357.8 mV at most at tt_1p20V_27C; stated 300 mV minimum, 400 mV maximum |
| function ss | pass | 54 samples against cml_mux2.v (Z 54) at 1000 and 8000 ps |
| swing ss | FAIL | 209.5 mV single-ended at the samples (worst) at 8000 ps, 214.9 mV at most at slow_1p08V_125C; stated 300 mV minimum, 400 mV maximum; 90.5 mV below the minimum |
| function ff | pass | 54 samples against cml_mux2.v (Z 54) at 1000 and 8000 ps |
| swing ff | pass | 383.6 mV single-ended at the samples (worst) at 8000 ps, 388.8 mV at most at ff_1p20V_27C; stated 300 mV minimum, 400 mV maximum |
| R_F at the DC-gain optimum | pass | sweep optimum (w x l per half, the highest DC gain at tt of 26 R_F values, to 2.2% of R_F, free of hysteresis at tt, ss, ff): 6.44 x 0.5 um; drawn 6.44 x 0.5 um |
