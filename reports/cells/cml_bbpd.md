# cml_bbpd

Alexander bang-bang phase detector: 4 CML flip-flops, 2 CML XORs, EARLY/LATE outputs.

Regenerate: `make` (all cells) or `python -m silink build cml_bbpd`.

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
- w_data = 8.0
- w_sel = 8.0
- w_ls = 1.5
- l_ls = 1.8

## Devices and their generators

| device | model | generator |
|---|---|---|
| RL1F1M | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| RL2F1M | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| M1F1M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M2F1M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M3F1M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M4F1M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M5F1M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M6F1M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M7F1M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| RL1F1S | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| RL2F1S | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| M1F1S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M2F1S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M3F1S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M4F1S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M5F1S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M6F1S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M7F1S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| RL1F2M | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| RL2F2M | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| M1F2M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M2F2M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M3F2M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M4F2M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M5F2M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M6F2M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M7F2M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| RL1F2S | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| RL2F2S | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| M1F2S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M2F2S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M3F2S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M4F2S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M5F2S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M6F2S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M7F2S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| RL1F3M | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| RL2F3M | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| M1F3M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M2F3M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M3F3M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M4F3M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M5F3M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M6F3M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M7F3M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| RL1F3S | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| RL2F3S | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| M1F3S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M2F3S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M3F3S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M4F3S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M5F3S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M6F3S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M7F3S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| RL1F4M | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| RL2F4M | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| M1F4M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M2F4M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M3F4M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M4F4M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M5F4M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M6F4M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M7F4M | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| RL1F4S | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| RL2F4S | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| M1F4S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M2F4S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M3F4S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M4F4S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M5F4S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M6F4S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M7F4S | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| RLS | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| RL1X1 | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| RL2X1 | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| M1X1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M2X1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M3X1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M4X1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M5X1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M6X1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M7X1 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| RL1X2 | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| RL2X2 | rppd | klayout PCell SG13_dev/rppd (Magic rppd has no EXTBlock; the kit LVS does not see it) |
| M1X2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M2X2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M3X2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M4X2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M5X2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M6X2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| M7X2 | sg13_lv_nmos | magic sg13g2::sg13_lv_nmos_draw |
| guard ring | ptap (Activ, pSD, Cont, Metal1) | drawn by silink.layout.builder |

## Verification

- size 79.96 x 36.30 um, area 2902.77 um2
- kit DRC (run_drc.py --no_density): 0 violations
- LVS: its schematic's .SUBCKT ports in the cell's pin order, then kit LVS (run_lvs.py) of the cell against its schematic: Comparison mode: PASS (netlists match).
- extraction: Magic, parasitic C (`ext2spice cthresh 0`); simulated with ngspice

## Checks

| check | result | detail |
|---|---|---|
| function tt | pass | 32 samples against cml_bbpd.v (EARLY 16, LATE 16) at 1000 and 8000 ps |
| swing tt | pass | 325.1 mV single-ended at the samples (worst) at 8000 ps, 355.9 mV at most at tt_1p20V_27C; stated 300 mV minimum, 400 mV maximum |
| sign data_early tt | pass | D edges at 0.35 T: LATE high at 6 samples, EARLY at 0 |
| sign data_late tt | pass | D edges at 0.65 T: EARLY high at 6 samples, LATE at 0 |
| function ss | pass | 32 samples against cml_bbpd.v (EARLY 16, LATE 16) at 1000 and 8000 ps |
| swing ss | FAIL | 10.9 mV single-ended at the samples (worst) at 8000 ps, 134.7 mV at most at slow_1p08V_125C; stated 300 mV minimum, 400 mV maximum; 289.1 mV below the minimum |
| sign data_early ss | pass | D edges at 0.35 T: LATE high at 6 samples, EARLY at 0 |
| sign data_late ss | pass | D edges at 0.65 T: EARLY high at 6 samples, LATE at 0 |
| function ff | pass | 32 samples against cml_bbpd.v (EARLY 16, LATE 16) at 1000 and 8000 ps |
| swing ff | pass | 324.3 mV single-ended at the samples (worst) at 8000 ps, 386.3 mV at most at ff_1p20V_27C; stated 300 mV minimum, 400 mV maximum |
| sign data_early ff | pass | D edges at 0.35 T: LATE high at 6 samples, EARLY at 0 |
| sign data_late ff | pass | D edges at 0.65 T: EARLY high at 6 samples, LATE at 0 |
