# Simulation cost

Cost of each stage on this machine, with ngspice on one thread a worker, kit sky130A, generated on 2026-12-23 by `kavth report performance` from the cost records the stages wrote. Each table names the command that wrote its records, when they were written and the commit where the records give one. Only analyses that ngspice ran are counted, so a result served from the cache counts none.

CPU is the sum over the parent and every job. ngspice solves in the worker's own thread, so its time is in the job's CPU. The last column is CPU per analysis over ngspice's solve time per analysis, so 1.0 would mean that no time went anywhere but solving. A characterisation worker parses the model library once for its cell, and the cells run side by side on shares of the workers. The shift comparison is one library parse a model for very little solving, which is why its ratio is high.

## 2 cores

`kavth all` on 2 cores, stages sweep, fit, shift, binning, characterise-tt, characterise-tt_dvth_p30, bridge, scenario-tt_vnb_m300, ring, chains: records written from 2026-12-23 22:34 to 2026-12-23 23:03, commit a900b3c.

| stage | jobs | workers | library parses | analyses | parse CPU (s) | solve CPU (s) | worker start-up CPU (s) | total CPU (s) | wall (s) | CPU / solve |
|---|---|---|---|---|---|---|---|---|---|---|
| sweep | 25 | 25 | 25 | 25 | 169.9 | 980.2 | 47.6 | 1243.4 | 653 | 1.27 |
| fit | 0 | 0 | 0 | 0 | 0.0 | 0.0 | 0.0 | 0.7 | 17 | no analysis run |
| shift | 6 | 6 | 6 | 18 | 32.2 | 0.6 | 11.2 | 44.9 | 27 | 76.68 |
| binning | 6 | 6 | 6 | 6 | 29.9 | 26.3 | 11.0 | 69.4 | 39 | 2.64 |
| characterise-tt | 397 | 4 | 4 | 2526 | 20.8 | 170.8 | 8.4 | 209.3 | 109 | 1.23 |
| characterise-tt_dvth_p30 | 389 | 4 | 4 | 1943 | 22.8 | 130.1 | 8.1 | 168.4 | 88 | 1.29 |
| bridge | 3640 | 4 | 4 | 14244 | 21.0 | 1405.2 | 7.2 | 1492.9 | 800 | 1.06 |
| scenario-tt_vnb_m300 | 13 | 5 | 5 | 19 | 23.5 | 2.9 | 9.4 | 36.9 | 27 | 12.82 |
| ring | 11 | 11 | 10 | 10 | 54.7 | 1010.6 | 21.4 | 1090.5 | 595 | 1.08 |
| chains | 4 | 4 | 4 | 4 | 17.3 | 53.9 | 6.3 | 78.3 | 44 | 1.45 |

## Cells on 4 cores

`kavth characterise sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__sdfxtp_4 sky130_fd_sc_hd__dfxbp_1 sky130_fd_sc_hd__edfxtp_1` on 4 cores, scenario tt: records written on 2026-12-23 19:39, commit 81a918f. `kavth characterise sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__sdfxtp_4 sky130_fd_sc_hd__dfxbp_1 sky130_fd_sc_hd__edfxtp_1 --scenario tt_dvth_p30` on 4 cores, scenario tt_dvth_p30: records written on 2026-12-23 19:53, commit 81a918f. The cells of one scenario run side by side on shares of the workers. A search run is one transient of a constraint search; the analyses are every transient of the cell.

| cell | scenario | searches | search runs | analyses | jobs | workers | wall (s) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | tt | 72 | 1146 | 1965 | 167 | 1 | 420 |
| sky130_fd_sc_hd__dfxbp_1 | tt | 48 | 764 | 1052 | 126 | 1 | 327 |
| sky130_fd_sc_hd__edfxtp_1 | tt | 120 | 1916 | 1713 | 173 | 1 | 513 |
| sky130_fd_sc_hd__sdfxtp_4 | tt | 156 | 2492 | 3084 | 226 | 1 | 1133 |
| sky130_fd_sc_hd__dfrtp_1 | tt_dvth_p30 | 72 | 666 | 1732 | 179 | 1 | 450 |
| sky130_fd_sc_hd__dfxbp_1 | tt_dvth_p30 | 48 | 419 | 707 | 126 | 1 | 210 |
| sky130_fd_sc_hd__edfxtp_1 | tt_dvth_p30 | 120 | 1207 | 1376 | 173 | 1 | 454 |
| sky130_fd_sc_hd__sdfxtp_4 | tt_dvth_p30 | 156 | 1468 | 2060 | 226 | 1 | 786 |
