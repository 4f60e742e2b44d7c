# kavth

kavth fits the threshold-voltage model of the BSIM3v3 chapter (Chapter 3, Threshold Voltage Model) to the sky130 devices in ngspice, and uses it to explain how sequential cells and ring oscillators move when Vth moves. Every number comes from our own ngspice runs on the kit's combined device models (libs.tech/combined/sky130.lib.spice). No table is copied from a shipped Liberty, and a run that fails gives no value.

What is built today:

- Id-Vgs sweeps of nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt, pfet_01v8_hvt and special_nfet_01v8 at tt and 25 C, with Vth extracted by four definitions of the chapter (section 3.5), and the series gate source that moves Vth compared with delvto (reports/vth_definitions.md).
- The three cells the rings are made of (sky130_fd_sc_hd__dlxtp_1, sky130_fd_sc_hd__dlclkp_2 and sky130_fd_sc_hd__inv_1) at tt, 1.8 V and 25 C, characterised on the C-only extracted netlists that `signoff extract` writes, in liberty/kavth_sc_hd__tt_025C_1v80.lib (reports/ring_cells.md).
- The writer of shifted cell netlists (kavth.cell.netlist), checked in ngspice on one transistor of every model.
- The cost of each stage in library parses, analyses, CPU and wall time (reports/performance.md).

- The binning checker: Eq. 3.5.5, the Vth steps at every shared edge of the kit's bins and the curvature inside each bin, for the six models (reports/binning.md).

The fit, the Vth bridge, the rings, the shifted library and the other four cells are not built yet, and each stands as a row in signoff/pending.

## Commands

Both commands set up a fresh machine (a virtual environment in .venv with the pinned packages of pyproject.toml) before they run.

| command | what it does | time on 2 cores (reports/ci.md) |
|---|---|---|
| `./kavth.sh main` | runs `signoff extract signoff/kavth.toml` and `kavth all`: the device sweeps on CI's plan, Vth extraction, the shift comparison, the binning checker, the three ring cells and build/liberty/kavth_sc_hd__tt_025C_1v80.lib | 129 s |
| `./kavth.sh test` | runs the unit tests (pytest); arguments go to pytest | 140 s, with the install |

After `./kavth.sh main`, `signoff run signoff/kavth.toml` judges the library, and only a last line of SIGNOFF PASS is signed off. CI (.ci/run) runs the tests, checks the key classes of signoff/pending, runs the main job and signoff, and then prints signoff/pending and the time of each step.

### Stages

Each stage is a subcommand of `.venv/bin/kavth`, reads what earlier stages wrote under build/ and can be run alone.

| subcommand | what it does |
|---|---|
| `sweep [--full]` | Id-Vgs curves of every model (CI's plan, or the whole plan) into build/sweep |
| `extract` | the four Vth definitions into build/extract/vth.csv; fails unless its points without a value match the extract rows of signoff/pending for the plan just swept |
| `plan` | writes kavth/plans/sky130.toml from the kit's bins and the cells' transistor sizes |
| `shift` | the series gate source against delvto, one device per flavour |
| `binning [--out FILE]` | Vth steps at the kit's bin edges and the curvature inside each bin |
| `characterise [CELLS] [--scenario NAME]` | tables of the cells (the ring cells by default) into build/char/SCENARIO |
| `liberty [CELLS] [--scenario NAME] [--out FILE]` | the Liberty of those cells, refusing a record whose netlist has changed |
| `all [--full]` | the stages above in order |
| `report cells`, `report devices`, `report performance` | regenerate reports/ring_cells.md (after `signoff run signoff/kavth.toml`), reports/vth_definitions.md (after `sweep --full`, `extract` and `shift`) and reports/performance.md (from build/cost) |
| `pending` | fails when a row of signoff/pending has a key of no known class |

A scenario is a name from kavth/plans/scenarios.toml, and a name that is not there stops the stage. To characterise one cell and write it alone:

```
.venv/bin/kavth characterise sky130_fd_sc_hd__inv_1
.venv/bin/kavth liberty sky130_fd_sc_hd__inv_1 --out build/liberty/inv_1.lib
```

Two environment variables change how kavth runs. KAVTH_CORES sets the number of worker processes (by default the cores the process may run on), and KAVTH_LIBNGSPICE gives the path of libngspice.so where ctypes does not find it.

### What build/ holds

| folder | contents |
|---|---|
| build/extracted | C-only extracted cell netlists from `signoff extract` |
| build/sweep, build/extract | Id-Vgs curves, thresholds, the points without a value and the shift comparison |
| build/binning | edge steps, in-bin departures and the binning report |
| build/char/SCENARIO | one characterisation record a cell, with the hash of the netlist it was made from |
| build/liberty | the written libraries |
| build/cache | every ngspice result, keyed by deck and circuit state, each entry with its own checksum; damaged entries are moved to build/cache/quarantine |
| build/cost | parses, analyses and CPU of each stage |
| build/run | one folder a worker process |
| build/signoff | signoff's report.json and logs |

## Tools the project needs

| tool | use |
|---|---|
| ngspice 45 and libngspice | every simulation (libngspice through ctypes) |
| `signoff` | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| OpenSTA (`sta`), Yosys | read the written Liberty (inside signoff and in the Liberty tests) |
| Magic | extraction of the cells' layout (inside `signoff extract`) |
| the sky130A kit under $PDK_ROOT | device models, the cells' layout, LEF areas and the thresholds of the tt Liberty header |

kavth.sh checks that these are on the machine and stops when one is missing. The Python packages are NumPy, SciPy, lmfit, pandas, matplotlib, pytest and liberty-parser, pinned in pyproject.toml. InSpice is not used, because the ctypes binding is all kavth needs.

## How the devices are swept

kavth/plans/sky130.toml lists L, W, Vds and Vbs for six models (the five flavours and sky130_fd_pr__special_nfet_01v8, which the cells use) and is written by `kavth plan` from the kit's bins (kavth.device.cards reads every card the combined tt corner includes) and from the transistor sizes of the eight cells in the kit's cell netlist. Every kit L bin from the least length to 8 um holds training lengths at 10, 50 and 90% of the bin in 1/L, selection lengths at 30 and 70% and gate lengths at 2 and 98%, so no length sits on a bin edge. Each W bin of the cells' range, and each bin that holds a cell's width, gets a training width at its geometric middle, and one wide device sits in the 3 to 5 um bin. A point's split is what the fit may use it for:

| split | points |
|---|---|
| train | training lengths at a training Vds and Vbs |
| selection | selection lengths at every bias, used only to choose the fit's scope |
| gate | gate lengths, training lengths at an unseen Vds or Vbs, and every transistor size of the eight cells at every bias |

CI's plan (`ci`) is the least L bin of every model at the widths of the cells' W bins, with the cells' own sizes and every bias of the full plan. A flavour's devices are split over the workers in runs of at least 250 devices, because each job parses the model library once (about 4 s). One circuit holds every device of a job, each with its own drain and body source, and one DC sweep of the shared gate from 0 to 1.8 V in 1 mV steps gives all their curves (reltol 1e-5, abstol 1e-14, gmin 1e-15). Voltages follow the chapter: Vbs is body minus source and negative under reverse bias for NMOS, and PMOS curves are mirrored into the NMOS frame before anything else reads them.

| definition | Vth | used at |
|---|---|---|
| cc | Vgs where Id = 0.1 uA x W/L (drawn sizes) | every Vds |
| gm_ext | tangent at the gm peak extrapolated to Id = 0, minus Vds/2 | abs(Vds) <= 0.1 V |
| dgm_peak | Vgs at the peak of dgm/dVgs | abs(Vds) <= 0.1 V |
| sqrt_sat | tangent to sqrt(Id) at its steepest, extrapolated to zero | abs(Vds) >= 0.9 V |

Peaks are found by a least-squares parabola over 10 mV either side of the highest sample, because three samples lock onto a single noisy step. A curve that never reaches the cc current, or whose peak cannot be placed, gives that point no value and is listed in build/extract/failures.csv. The stage then fails unless the count of such points, by flavour and definition, equals a row of signoff/pending measured on the same plan (for example extract:sqrt_sat/pfet_01v8 on the full plan). A sweep that holds NaN stops the stage.

Every Vth shift in kavth is a series gate source (the inner gate of an NMOS is its outer gate less dVn, and of a PMOS its outer gate plus dVp), because the kit's transistor subcircuits take no delvto from their instance line. `kavth shift` compares it with an alter of the inner device's delvto on one device per flavour.

## Bin edges

`.venv/bin/kavth binning` checks the kit's bins, and `kavth all` runs it after `shift`. For the five flavours and special_nfet_01v8 it places two devices at every edge that two bins share, 0.05% of the edge size below and above it, with the other size at the geometric middle of the range both bins cover. It takes cc and gm_ext at Vds = 0.05 and 1.8 V and Vbs = 0 and -1.2 V, and puts each step beside the one that Eq. 3.5.5 predicts from the two cards' VTH0, LVTH0, WVTH0 and PVTH0 with each card's own Leff and Weff. Inside every bin it simulates seven more lengths, evenly spread in 1/L, and reports the largest departure of the threshold from the straight line in 1/Leff between the two edge values. Each model is one circuit with one library parse, so the stage is six jobs, and it took 262 s on two cores (`taskset -c 0,1`, KAVTH_CORES=2, cold cache, with the other six cores busy).

| file | contents |
|---|---|
| build/binning/findings.csv | every edge step and in-bin departure, largest first |
| build/binning/failures.csv | every threshold that could not be taken, with its device and the reason |
| build/binning/run.json | command, date, ngspice version, kit, and the edges, bins and devices of each model |
| build/binning/binning.md | the report, or the file given with `--out` |

Steps and departures are findings, not failures. The stage fails when a card's size range or VTH0 terms are missing or do not evaluate, or when the thresholds it cannot take differ from the extract rows of plan binning in signoff/pending. `kavth binning --out reports/binning.md` refreshes the committed report.

## How a cell is characterised

kavth/spice holds the simulator layer. A cell's circuit is the deck template kavth/spice/decks/cell_bench.sp with the cell, its supplies, a PWL source per input and a load per output. Each cell gets its own long-lived worker processes, and each worker loads the circuit once (one parse of the model library) and then runs its share of the cell's transients and searches by `alter` and `option`. The cells run side by side on shares of the cores, so a build of three cells on 8 cores parses the library 8 times. A worker never moves on to another circuit, because ngspice parses every further library load in one process more slowly than the last.

Each analysis is cached under build/cache. The key holds the rendered deck (which carries the netlist's own hash), the circuit's state when the analysis ran (the last command sent to each source, load and option since the deck was loaded), the ngspice version, the model library's hash and the source of every kavth module the measurement reaches. Every entry carries the SHA-256 of its content, and an entry that does not parse or does not match is named on the console, moved aside and simulated again. Failed runs are never cached.

Delay and slew thresholds are read from the header of the kit's tt Liberty (50% for delay, 20% and 80% for slew, derate 1.0). Input edges are straight ramps, which is also what signoff drives. The tables start from the kit's own index points. Midpoints between index points are then simulated and a point is added where bilinear interpolation misses by more than 2.5% and 1 ps, which is half the arc bound, because signoff's point between grid points can sit where the errors of both axes add.

| figure | bench |
|---|---|
| delay and transition | the related pin toggles twice with the other inputs held; dlxtp_1 GATE to Q sets D while GATE is low |
| setup and hold | bisection (20 steps at most, stopping at 0.5 ps); the relaxed end must pass and the tight end fail before it starts |
| pulse width | the same search on the pulse's 50% width; a pulse narrower than its ramps is a runt with the same 50% crossings |
| capacitance | charge from the pin's source over the swing, at the kit's second slew point |
| leakage | supply current of each state after 200 us with gmin = 1e-15, read twice to show it has settled |
| internal energy | supply energy over the edge's window, less the leakage of the state the window ends in and, on a rising output, C V^2 |

An energy window opens where the input ramp starts and closes 1.5 ns plus 6e4 s/F times the load after the ramp has ended. At its end the supply current must have fallen to 1e-3 of its peak plus 1 nA and the output must sit within 10% of a rail, or the point fails. Neighbouring slew rows of an energy table may differ by at most twice the steeper neighbouring slope times the slew step, plus 0.5 fJ, so a window that closes inside a slow ramp fails the build.

The pass rules are the part an engineer has to know. A flop-style point passes when the output reaches its new value with its delay at most 10% above the relaxed delay. For dlxtp_1 D against GATE falling, Q must still hold the new value after GATE has closed and D has gone back, and its D to Q delay must stay within 10%. Where the right answer is no output transition (dlclkp_2 with GATE low at the CLK edge, or a latch that must hold), the output must stay within 10% of the supply from its rail for the whole cycle, so a runt pulse on GCLK fails.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project, which must then fail a check through a value outside its tolerance: signoff's own check after `./kavth.sh main`, or a named test of ours. The other two faults of the specification come with the parts they test and stand in signoff/pending until then.

| fault | patch | caught by |
|---|---|---|
| latch_length | transistor X4 of dlxtp_1 (the D side of the D to Q path) at twice its drawn length in our benches | signoff's arcs check, which simulates signoff's own extraction of the real layout |
| pmos_polarity | the shifted netlist writer gives PMOS series gate sources the NMOS orientation | tests/test_shift.py, where each PMOS cc threshold then moves by about -30 mV instead of +30 mV |

## Results

signoff/kavth.toml judges the nominal library at tt on signoff's own extraction. The cell figures are in reports/ring_cells.md, the device figures in reports/vth_definitions.md, the cost of each stage in reports/performance.md and CI's step times on two cores in reports/ci.md, each with the run that made it.

The written Liberty uses ns for time, pF for capacitance, V, mA, kohm, and nW for leakage power. Internal energy tables hold pJ (the energy in J divided by the capacitive unit, as Liberty expects with these units).

## Layout

| path | contents |
|---|---|
| kavth/spice/ | libngspice session, deck templates, cache, pool |
| kavth/device/ | model cards, sweeps, Vth extraction, shift comparison |
| kavth/cell/ | benches, recipes, characterisation, shifted netlists, Liberty writer |
| kavth/plans/ | the sweep plan (sky130.toml), the cells with their ports and logic (cells.toml) and the Vth scenarios (scenarios.toml) |
| liberty/ | the committed Liberty sample (generated by `./kavth.sh main`) |
| signoff/ | configuration, the locked limits, pending |
| tests/ | tests; tests/cases/ inputs we wrote, tests/fixtures/ files taken from elsewhere |
| doc/design_review.rst | the design review table |
