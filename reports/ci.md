# CI step times on two cores

`bash .ci/run` on a clean clone of main at commit a900b3c, with HOME set to an empty folder and the run held to two cores by `taskset -c 0,1` (so kavth used two workers), on 2026-12-23 from 22:15 to 23:09, with nothing else running on the machine. It ended with exit 0. The last lines of the two signoff runs were `SIGNOFF PASS kavth: 7 passed; not applicable: spec, goals` and `SIGNOFF PASS kavth-shift: 5 passed; not applicable: reference, spec, goals, faults`.

| step | time (s) |
|---|---|
| install and unit tests (1203 passed, 3 strict xfails) | 492 |
| pending key classes | 2 |
| main job: signoff extract, CI's sweep (653 s), extraction, refit, shift comparison, binning on CI's sample (39 s), ring cells at tt (109 s) and tt_dvth_p30 (88 s), both libraries, bridge of the ring cells (800 s, 14244 transients), body-bias scenario (27 s), rings without the body-bias study (595 s), timed chains (44 s), mapping | 2417 |
| signoff run kavth, of which the four faults took 188 s | 229 |
| signoff run kavth-shift | 48 |
| whole run | 3188 |

The same stages varied from run to run on this machine. A run at commit 2fb8773 (binning on every edge, the rings with the body-bias study, each fault running every refit test) was stopped after its main job's ring stage, when it had taken sweep 810 s, binning 312 s, bridge 839 s and rings 724 s, and from those figures the whole run was projected at about 65 minutes. Those three items were then cut from CI, and the full binning and the body-bias study run only with `--full`. The rings still take more than the architecture's budget of 480 s.

The cost of each stage in parses, analyses and CPU is in reports/performance.md.
