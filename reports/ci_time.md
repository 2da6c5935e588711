# CI timing

`make test` on 8 cores: 494 s wall, 40 CPU-minutes (user and system, children included).

## The shared full build (tests/support.py)

| stage | sum over cells (s) | slowest cell |
|---|---|---|
| layout | 66 | cml_bbpd (6 s) |
| lvs | 146 | cml_bbpd (7 s) |
| pex | 13 | cml_mux2fb (1 s) |
| ring | 0 | tall_arb (0 s) |
| measure | 1556 | cml_bbpd (256 s) |
| cells, physical and measured (wall) | 289 | |
| kit DRC of every cell and the abutment arrays, one run (wall) | 278 | |
| kit references (wall) | 26 | |
| block (wall) | 53 | |
| total (wall) | 373 | |

## Test classes (wall, fixtures included)

| class | s |
|---|---|
| tests.test_cml_set.Acceptance | 373 |
| tests.test_library.PlantedFaults | 37 |
| tests.test_block.StubFlow | 25 |
| tests.test_liberty.AgainstSimulation | 17 |
| tests.test_units.Determinism | 11 |
| tests.test_library.Library | 9 |
| tests.test_tall.TallLibrary | 9 |
| tests.test_cml_set.DamagedCopies | 7 |
| tests.test_liberty.Sequential | 2 |
| tests.test_ringqa.RingQA | 2 |
| tests.test_units.BadInput | 1 |
| tests.test_block.Netlist | 0 |
| tests.test_liberty.Structure | 0 |
| tests.test_liberty.Functions | 0 |
| tests.test_units.Schematic | 0 |
| tests.test_liberty.Trends | 0 |
| tests.test_units.ToggleSearch | 0 |
| tests.test_block.RealLibrary | 0 |
| tests.test_liberty.RunTime | 0 |
