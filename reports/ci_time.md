# CI timing

`make test` on 8 cores: 413 s wall, 37 CPU-minutes (user and system, children included).

## The shared full build (tests/support.py)

| stage | sum over cells (s) | slowest cell |
|---|---|---|
| layout | 53 | cml_bbpd (5 s) |
| lvs | 124 | cml_bbpd (5 s) |
| pex | 12 | cml_bbpd (1 s) |
| ring | 0 | tall_tdc_vn (0 s) |
| measure | 1309 | cml_bbpd (217 s) |
| cells, physical and measured (wall) | 245 | |
| kit DRC of every cell and the abutment arrays, one run (wall) | 236 | |
| kit references (wall) | 22 | |
| block (wall) | 43 | |
| total (wall) | 314 | |

## Test classes (wall, fixtures included)

| class | s |
|---|---|
| tests.test_cml_set.Acceptance | 314 |
| tests.test_library.PlantedFaults | 27 |
| tests.test_block.StubFlow | 17 |
| tests.test_liberty.AgainstSimulation | 15 |
| tests.test_tall.TallLibrary | 10 |
| tests.test_units.Determinism | 10 |
| tests.test_library.Library | 9 |
| tests.test_cml_set.DamagedCopies | 6 |
| tests.test_liberty.Sequential | 2 |
| tests.test_ringqa.RingQA | 1 |
| tests.test_units.BadInput | 1 |
| tests.test_block.Netlist | 0 |
| tests.test_liberty.Structure | 0 |
| tests.test_units.Schematic | 0 |
| tests.test_liberty.Functions | 0 |
| tests.test_liberty.Trends | 0 |
| tests.test_units.ToggleSearch | 0 |
| tests.test_liberty.RunTime | 0 |
| tests.test_block.RealLibrary | 0 |
