# CI build timing

The test suite's full build, 8 cores.

| stage | sum over cells (s) | slowest cell |
|---|---|---|
| layout | 65 | cml_bbpd (7 s) |
| drc | 346 | cml_bias (33 s) |
| lvs | 96 | cml_dffm (9 s) |
| pex | 8 | cml_bbpd (1 s) |
| measure | 7154 | cml_bbpd (1010 s) |
| cells, physical and measured (wall) | 1090 | |
| kit references (wall) | 32 | |
| abutment array DRC (wall) | 46 | |
| total (wall) | 1171 | |
