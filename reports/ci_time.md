# CI build timing

The test suite's full build, 8 cores.

| stage | sum over cells (s) | slowest cell |
|---|---|---|
| layout | 55 | cml_bbpd (7 s) |
| drc | 276 | cml_dff (23 s) |
| lvs | 83 | cml_buf (7 s) |
| pex | 7 | cml_bbpd (1 s) |
| measure | 5265 | cml_bbpd (758 s) |
| cells, physical and measured (wall) | 826 | |
| kit references (wall) | 26 | |
| abutment array DRC (wall) | 36 | |
| total (wall) | 891 | |
