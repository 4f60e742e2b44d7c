# Simulation cost

Each table is one `kavth all` from a cold cache on this machine, with ngspice on one thread a worker, kit sky130A, generated on 2026-12-22 by `kavth report performance` from the cost records the stages wrote.

CPU is the sum over the parent and every job. ngspice solves in the worker's own thread, so its time is in the job's CPU. The last column is CPU per analysis over ngspice's solve time per analysis, so 1.0 would mean that no time went anywhere but solving. A characterisation worker parses the model library once for its cell, and the cells run side by side on shares of the workers. The sweep and the shift comparison are one library parse a flavour for very little solving on CI's reduced plan, which is why their ratio is high.

## 2 cores

`kavth all` on 2 cores, started 2026-12-22 22:37 (cost records in build/cost-2).

| stage | jobs | workers | library parses | analyses | parse CPU (s) | solve CPU (s) | worker start-up CPU (s) | total CPU (s) | wall (s) | CPU / solve |
|---|---|---|---|---|---|---|---|---|---|---|
| sweep | 5 | 5 | 5 | 5 | 20.8 | 2.7 | 2.5 | 26.6 | 17 | 9.71 |
| shift | 5 | 5 | 5 | 15 | 19.7 | 0.4 | 3.4 | 23.7 | 15 | 58.85 |
| characterise-tt | 313 | 3 | 3 | 2209 | 12.8 | 153.3 | 1.4 | 174.3 | 88 | 1.14 |

## 8 cores

`kavth all` on 8 cores, started 2026-12-22 22:39 (cost records in build/cost-8).

| stage | jobs | workers | library parses | analyses | parse CPU (s) | solve CPU (s) | worker start-up CPU (s) | total CPU (s) | wall (s) | CPU / solve |
|---|---|---|---|---|---|---|---|---|---|---|
| sweep | 5 | 5 | 5 | 5 | 24.1 | 3.1 | 4.2 | 32.1 | 8 | 10.33 |
| shift | 5 | 5 | 5 | 15 | 20.3 | 0.5 | 4.8 | 25.8 | 6 | 56.21 |
| characterise-tt | 313 | 8 | 8 | 2209 | 34.6 | 148.8 | 5.5 | 195.8 | 32 | 1.32 |
