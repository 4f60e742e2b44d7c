# CI step times on two cores

`bash .ci/run` on a clean clone of main at commit 4a41e53, with HOME set to an empty folder and the run held to two cores by `taskset -c 0,1` (so kavth used two workers), on 2026-12-22. It ended with exit 0 and the last signoff line `SIGNOFF PASS kavth: 6 passed; not applicable: lock, spec, goals`. The lock is not applicable there only because no shared/ folder sits beside the clone.

| step | time (s) |
|---|---|
| install and unit tests (400 tests) | 140 |
| pending key classes | 0 |
| main job (signoff extract, devices, ring cells, Liberty) | 129 |
| signoff run kavth, of which the two fault builds took 147 s | 153 |
| whole run | 422 |

The cost of the main job's stages in parses, analyses and CPU is in reports/performance.md.
