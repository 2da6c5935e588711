# cml_term100

100 ohm differential termination (2 x 50 ohm rsil, centre tap).

Regenerate: `make` (all cells) or `python -m silink build cml_term100`.

## Parameters

- w = 2.0
- l = 13.15

## Devices and their generators

| device | model | generator |
|---|---|---|
| R1 | rsil | klayout PCell SG13_dev/rsil (Magic rsil output kept to one resistor method with rppd) |
| R2 | rsil | klayout PCell SG13_dev/rsil (Magic rsil output kept to one resistor method with rppd) |
| guard ring | ptap (Activ, pSD, Cont, Metal1) | drawn by silink.layout.builder |

## Verification

- size 7.24 x 16.13 um, area 116.78 um2
- kit DRC (run_drc.py --no_density): 0 violations
- LVS: its schematic's .SUBCKT ports in the cell's pin order, then kit LVS (run_lvs.py) of the cell against its schematic: Comparison mode: PASS (netlists match).
- extraction: Magic, parasitic C (`ext2spice cthresh 0`); simulated with ngspice

## Checks

| check | result | detail |
|---|---|---|
| r_diff_ohm tt | pass | 100.14 ohm, schematic 100.14 ohm (1 %); kit spread 87.38..147.52; stated 100 ohm +/-5 % |
| r_leg_p_ohm tt | pass | 50.07 ohm, schematic 50.07 ohm (1 %); kit spread 43.69..73.76; stated 50 ohm +/-5 % |
| r_leg_n_ohm tt | pass | 50.07 ohm, schematic 50.07 ohm (1 %); kit spread 43.69..73.76; stated 50 ohm +/-5 % |
| r_diff_ohm ss | pass | 147.52 ohm, schematic 147.52 ohm (1 %) |
| r_leg_p_ohm ss | pass | 73.76 ohm, schematic 73.76 ohm (1 %) |
| r_leg_n_ohm ss | pass | 73.76 ohm, schematic 73.76 ohm (1 %) |
| r_diff_ohm ff | pass | 87.38 ohm, schematic 87.38 ohm (1 %) |
| r_leg_p_ohm ff | pass | 43.69 ohm, schematic 43.69 ohm (1 %) |
| r_leg_n_ohm ff | pass | 43.69 ohm, schematic 43.69 ohm (1 %) |
