# Simulation cost

Each table is one `kavth all` from a cold cache on this machine, with ngspice on one thread a worker, kit sky130A, generated on 2026-12-23 by `kavth report performance` from the cost records the stages wrote.

CPU is the sum over the parent and every job. ngspice solves in the worker's own thread, so its time is in the job's CPU. The last column is CPU per analysis over ngspice's solve time per analysis, so 1.0 would mean that no time went anywhere but solving. A characterisation worker parses the model library once for its cell, and the cells run side by side on shares of the workers. The sweep and the shift comparison are one library parse a flavour for very little solving on CI's reduced plan, which is why their ratio is high.

## 2 cores

`kavth all` on 2 cores, started 2026-12-23 07:18 (cost records in that run's build/cost).

| stage | jobs | workers | library parses | analyses | parse CPU (s) | solve CPU (s) | worker start-up CPU (s) | total CPU (s) | wall (s) | CPU / solve |
|---|---|---|---|---|---|---|---|---|---|---|
| sweep | 12 | 12 | 12 | 12 | 80.3 | 484.9 | 6.7 | 591.2 | 308 | 1.22 |
| fit | 0 | 0 | 0 | 0 | 0.0 | 0.0 | 0.0 | 0.3 | 11 | no analysis run |
| shift | 6 | 6 | 6 | 18 | 26.8 | 0.5 | 4.0 | 31.6 | 17 | 61.31 |
| binning | 6 | 6 | 6 | 6 | 49.8 | 572.6 | 4.6 | 638.7 | 369 | 1.12 |
| characterise-tt | 397 | 4 | 4 | 2526 | 20.6 | 178.7 | 2.2 | 210.9 | 111 | 1.18 |
| characterise-tt_dvth_p30 | 389 | 4 | 4 | 1943 | 21.2 | 143.2 | 2.4 | 174.6 | 92 | 1.22 |
| bridge | 3640 | 4 | 4 | 14244 | 25.6 | 1288.0 | 4.6 | 1375.0 | 743 | 1.07 |

## Cells on 8 cores

`kavth characterise` of the cells below at each scenario from a cold cache, the cells side by side on shares of the workers. A search run is one transient of a constraint search; the analyses are every transient of the cell.

| cell | scenario | searches | search runs | analyses | jobs | workers | wall (s) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | tt | 72 | 1146 | 1965 | 167 | 2 | 194 |
| sky130_fd_sc_hd__dfxbp_1 | tt | 48 | 764 | 1052 | 126 | 2 | 154 |
| sky130_fd_sc_hd__edfxtp_1 | tt | 120 | 1916 | 1713 | 173 | 2 | 238 |
| sky130_fd_sc_hd__sdfxtp_4 | tt | 156 | 2492 | 3084 | 226 | 2 | 453 |
| sky130_fd_sc_hd__dfrtp_1 | tt_dvth_p30 | 72 | 666 | 1732 | 179 | 2 | 165 |
| sky130_fd_sc_hd__dfxbp_1 | tt_dvth_p30 | 48 | 419 | 707 | 126 | 2 | 91 |
| sky130_fd_sc_hd__edfxtp_1 | tt_dvth_p30 | 120 | 1207 | 1376 | 173 | 2 | 177 |
| sky130_fd_sc_hd__sdfxtp_4 | tt_dvth_p30 | 156 | 1468 | 2060 | 226 | 2 | 312 |

## Cells on 2 cores

`kavth characterise` of the cells below at each scenario from a cold cache, the cells side by side on shares of the workers. A search run is one transient of a constraint search; the analyses are every transient of the cell.

| cell | scenario | searches | search runs | analyses | jobs | workers | wall (s) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | tt | 72 | 1146 | 1965 | 167 | 1 | 351 |
| sky130_fd_sc_hd__dfxbp_1 | tt | 48 | 764 | 1052 | 126 | 1 | 259 |
| sky130_fd_sc_hd__edfxtp_1 | tt | 120 | 1916 | 1713 | 173 | 1 | 471 |
| sky130_fd_sc_hd__sdfxtp_4 | tt | 156 | 2492 | 3084 | 226 | 1 | 983 |
| sky130_fd_sc_hd__dfrtp_1 | tt_dvth_p30 | 72 | 666 | 1732 | 179 | 1 | 390 |
| sky130_fd_sc_hd__dfxbp_1 | tt_dvth_p30 | 48 | 419 | 707 | 126 | 1 | 209 |
| sky130_fd_sc_hd__edfxtp_1 | tt_dvth_p30 | 120 | 1207 | 1376 | 173 | 1 | 412 |
| sky130_fd_sc_hd__sdfxtp_4 | tt_dvth_p30 | 156 | 1468 | 2060 | 226 | 1 | 804 |
