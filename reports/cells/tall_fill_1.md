# tall_fill_1

fill cell (tapless): rails, NWell, reserved tracks.

Library `silink_tall` (tall CMOS row, 0.48 x 6.30 um site `silink_tall_site`). Regenerate: `make` (all cells) or `python -m silink build tall_fill_1`.

## Parameters

- none

## Devices and their generators

No transistors.

Rails, NWell, reserved Metal3 tracks (and, in cells that carry them, the tap rings): the row template (`silink.tall.row`), drawn by `silink.tall.frame`.

## Verification

- size 0.48 x 6.30 um (1 site), area 3.02 um2; LEF CLASS CORE SPACER
- kit DRC (run_drc.py --no_density): 0 violations
- LVS: no devices: its schematic's .SUBCKT ports in the cell's pin order, then kit LVS (run_lvs.py) of a wrapper, tall_fill_1 abutted between two tall_inv_1, supply labels only on tall_fill_1, against the two inverters' schematic and tall_fill_1's: wrapper tall_inv_1 | tall_fill_1 | tall_inv_1: Comparison mode: PASS (netlists match).
- guard-ring QA (silink.signoff.ringqa): no breaks
- extraction: Magic, parasitic C (`ext2spice cthresh 0`), capacitors sorted (nothing to simulate)

## Checks

| check | result | detail |
|---|---|---|
| no devices, supplies apart | pass | extracted netlist: 0 devices, ports VSS VDD (a VDD-VSS short would merge the two); no logic to compare, no Liberty |
