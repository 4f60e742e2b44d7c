# CI step times on two cores

`bash .ci/run` on a clean clone of main at commit 152c7ec, with HOME set to an empty folder and the run held to two cores by `taskset -c 0,1` (so kavth used two workers), on 2026-12-23, with nothing else running on the machine. It ended with exit 0; the last lines of the two signoff runs were `SIGNOFF PASS kavth: 7 passed; not applicable: spec, goals` and `SIGNOFF PASS kavth-shift: 5 passed; not applicable: reference, spec, goals, faults`.

| step | time (s) |
|---|---|
| install and unit tests (892 passed, 2 strict xfails) | 411 |
| pending key classes | 1 |
| main job: signoff extract, CI's sweep (308 s), extraction, refit, shift comparison, binning (369 s), ring cells at tt (111 s) and tt_dvth_p30 (92 s), both libraries, bridge of the ring cells (743 s, 14244 transients, 4 library parses) | 1668 |
| signoff run kavth, of which the four faults took 149 s | 182 |
| signoff run kavth-shift | 35 |
| whole run | 2297 |

The cost of the main job's stages in parses, analyses and CPU is in reports/performance.md.
