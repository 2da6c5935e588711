# tdc_block: the TDC block on `silink_tall`

Placed and routed by `silink.blocks.tdc_flow` (plain OpenROAD Tcl) on the library as built (`lib/silink_tall.lef`, `lib/silink_tall_typ_1p20V_25C.lib`), the cells' own GDS merged by KLayout, then kit DRC and kit LVS of the merged GDS against the routed netlist expanded with the cells' schematics.

## Instances

| cell | count |
|---|---|
| tall_arb | 1 |
| tall_buf_1 | 1 |
| tall_dco_cs | 1 |
| tall_dff_samp | 17 |
| tall_div2 | 1 |
| tall_fill_1 | 39 |
| tall_fill_2 | 23 |
| tall_fill_4 | 505 |
| tall_inv_1 | 2 |
| tall_tap | 64 |
| tall_tdc_dl | 8 |
| tall_tdc_vn | 8 |
| tall_tiehi | 1 |
| tall_tielo | 1 |
| total | 672 |

## Area

- die 126.24 x 113.40 um = 14315.6 um2; core 116.64 x 100.80 um, 16 rows
- cell area 11757.3 um2 (fillers and taps included)

## Timing (OpenSTA in OpenROAD after global routing, typical Liberty)

- worst setup slack -0.280 ns
- worst hold slack -0.850 ns
- clock dco timed at 4.182 ns
- clock clk_div timed at 8.364 ns
- the DCO's measured period at code 0, tt: 4.182 ns (1000 / `f_code0_mhz` of `reports/tall_dc.csv`)
- the slack is at the DCO's period under the spec's constraints (checks `clock period`, `constraints against the spec`; `silink/limits/spec.csv`, kind `block`)

## Checks

| check | result | detail |
|---|---|---|
| detailed-route violations | pass | 0 |
| unplaced instances | pass | none |
| clock period | pass | clock dco timed at 4.182 ns, the DCO's measured period |
| constraints against the spec | pass | as the spec's block rows |
| metal connectivity of the merged GDS | pass | no error |
| kit DRC | pass | 0 violations |
| kit LVS | pass | Comparison mode: PASS (netlists match). |

Run times of the steps (run-dependent, not committed): `build/block/timing.md` after `make`.
