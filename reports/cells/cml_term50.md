# cml_term50

50 ohm single-ended termination (one rsil leg, P to CM).

Regenerate: `make` (all cells) or `python -m silink build cml_term50`.

## Parameters

- w = 2.0
- l = 13.15

## Devices and their generators

| device | model | generator |
|---|---|---|
| R1 | rsil | klayout PCell SG13_dev/rsil (Magic rsil output kept to one resistor method with rppd) |
| guard ring | ptap (Activ, pSD, Cont, Metal1) | drawn by silink.layout.builder |

## Verification

- size 4.28 x 16.13 um, area 69.04 um2
- kit DRC (run_drc.py --no_density): 0 violations
- LVS: its schematic's .SUBCKT ports in the cell's pin order, then kit LVS (run_lvs.py) of the cell against its schematic: Comparison mode: PASS (netlists match).
- extraction: Magic, parasitic C (`ext2spice cthresh 0`); simulated with ngspice

## Checks

| check | result | detail |
|---|---|---|
| r_leg_p_ohm tt | pass | 50.07 ohm, schematic 50.07 ohm (1 %); kit spread 43.69..73.76; stated 50 ohm +/-5 % |
| r_leg_p_ohm ss | pass | 73.76 ohm, schematic 73.76 ohm (1 %) |
| r_leg_p_ohm ff | pass | 43.69 ohm, schematic 43.69 ohm (1 %) |
