# kavth

kavth fits the threshold-voltage model of the BSIM3v3 chapter (Chapter 3, Threshold Voltage Model) to the sky130 devices in ngspice, and uses it to explain how sequential cells and ring oscillators move when Vth moves. Every number comes from our own ngspice runs on the kit's combined device models (libs.tech/combined/sky130.lib.spice). No table is copied from a shipped Liberty, and a run that fails gives no value.

What is built today:

- Id-Vgs sweeps of nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt, pfet_01v8_hvt and special_nfet_01v8 at tt and 25 C, with Vth extracted by four definitions of the chapter (section 3.5), and the gate shift that moves Vth compared with delvto (reports/vth_definitions.md).
- The BSIM3v3 threshold fit of the six models and four definitions, its fit card models/fitcard.json, its unseen-point gate and three parameter checks (reports/fit.md).
- The binning checker: Eq. 3.5.5, the Vth steps at every shared edge of the kit's bins and the curvature inside each bin, for the six models (reports/binning.md).
- Eight cells at tt, 1.8 V and 25 C, characterised on the C-only extracted netlists that `signoff extract` writes: the four the rings are made of (sky130_fd_sc_hd__dlxtp_1, dlclkp_2, inv_1 and the rings' start gate and2_1) and four flops (dfrtp_1, sdfxtp_4, dfxbp_1, edfxtp_1), in liberty/kavth_sc_hd__tt_025C_1v80.lib. The same eight at tt_dvth_p30, every transistor's abs(Vth) raised by 30 mV through the shifted netlist writer (kavth.cell.netlist), in liberty/kavth_sc_hd__tt_025C_1v80_dvth_p30.lib (reports/cells.md).
- The bridge: every delay and slew arc of the eight cells over an NMOS shift, a PMOS shift and both, with its gates against direct runs and the shifted library, its sensitivity table and its worst-case and best-case reports (reports/bridge.md).
- The body-bias scenario tt_vnb_m300: each NMOS transistor's dV from the fit card, held to a direct extraction, per-instance shifted netlists, and the ring cells' bridge against direct runs with every instance at its own dV (reports/scenarios.md). The committed card leaves the cc fit of special_nfet_01v8 out, so today the stage refuses those transistors by name and fails after the direct extraction.
- The cost of each stage in library parses, analyses, CPU and wall time (reports/performance.md).

The rings, the timed chain, SDF and the Yosys mapping are not built yet, and each stands as a row in signoff/pending with the fit's and the extraction's measured misses, as does the body-bias scenario until it passes on the committed card.

## Commands

Both commands set up a fresh machine (a virtual environment in .venv with the pinned packages of pyproject.toml) before they run.

| command | what it does | time on 2 cores (reports/ci.md) |
|---|---|---|
| `./kavth.sh main` | runs `signoff extract signoff/kavth.toml` and `kavth all`: the device sweeps on CI's plan, Vth extraction, CI's refit, the shift comparison, the binning checker, the shifted netlists, the four ring cells at tt and tt_dvth_p30, both libraries (carrying the flops from liberty/), the bridge of the ring cells and the body-bias scenario | 1668 s |
| `./kavth.sh test` | runs the unit tests (pytest); arguments go to pytest | 411 s, with the install |

After `./kavth.sh main`, `signoff run signoff/kavth.toml` judges the nominal library and `signoff run signoff/kavth-shift.toml` the shifted one, and only a last line of SIGNOFF PASS is signed off. CI (.ci/run) runs the tests, checks the key classes of signoff/pending, runs the main job and both signoff configurations whole, and then prints signoff/pending and the time of each step.

### Stages

Each stage is a subcommand of `.venv/bin/kavth`, reads what earlier stages wrote under build/ and can be run alone.

| subcommand | what it does |
|---|---|
| `sweep [--full]` | Id-Vgs curves of every model (CI's plan, or the whole plan) into build/sweep |
| `extract` | the four Vth definitions into build/extract/vth.csv; fails unless its points without a value match the extract rows of signoff/pending for the plan just swept |
| `plan` | writes kavth/plans/sky130.toml from the kit's bins and the cells' transistor sizes |
| `fit [--full]` | CI's refit of the least L bins and its gate, or with `--full` the whole card from the full sweep |
| `shift` | the series gate source against delvto, one device per flavour |
| `binning [--out FILE]` | Vth steps at the kit's bin edges and the curvature inside each bin |
| `netlists [CELLS] [--scenario NAME]` | shifted cell netlists into build/netlists/SCENARIO and the shift of every transistor into build/scenarios/SCENARIO.json (for a body-bias scenario, each transistor's own dV from the fit card) |
| `characterise [CELLS] [--scenario NAME]` | tables of the cells (the ring cells by default, `all` for every cell) into build/char/SCENARIO |
| `liberty [CELLS] [--scenario NAME] [--out FILE] [--carry]` | the Liberty of those cells, refusing a record whose netlist has changed; with `--carry`, every other library cell copied from the committed liberty/ |
| `bridge [CELLS] [--out FILE]` | delay and slew over the NMOS axis, the PMOS axis and their diagonal, its gates and its report (build/bridge) |
| `scenario [NAME] [--out FILE] [--card FILE]` | a body-bias scenario (by default tt_vnb_m300): the card's dV of every transistor of the eight cells, its direct check, the per-instance netlists and the ring cells against the bridge, with its report (build/scenarios) |
| `all [--full] [CELLS]` | the stages above in order; `all all` is the full build of every cell at both scenarios, which makes the committed libraries |
| `report cells`, `report devices`, `report fit`, `report performance` | regenerate reports/cells.md (after both signoff runs), reports/vth_definitions.md (after `sweep --full`, `extract` and `shift`), reports/fit.md with one error histogram per model and definition in build/plots (after `fit --full`), and reports/performance.md (from build/cost) |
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

kavth/plans/sky130.toml lists L, W, Vds and Vbs for six models (the five flavours and sky130_fd_pr__special_nfet_01v8, which the cells use) and is written by `kavth plan` from the kit's bins (kavth.device.cards reads every card the combined tt corner includes) and from the transistor sizes of the eight cells in the kit's cell netlist. Every kit L bin from the least length to 8 um holds training lengths at 10, 50 and 90% of the bin in 1/L, selection lengths at 5 and 95% and gate lengths at 2, 30, 70 and 98%, so no length sits on a bin edge. Every W bin from the least width to the 3 to 5 um bin holds training widths at 10 and 90% of the bin in 1/W, and a bin that holds a cell's width a third at its geometric middle. Training Vds is 0.05, 0.1, 0.3, 0.6, 0.9, 1.35 and 1.8 V and training Vbs 0, -0.4, -0.8 and -1.2 V. The plan also holds 10 random points for every fitted bin and definition (L uniform in 1/L, W uniform in the bin, Vbs uniform over the plan's range, Vds uniform in the definition's own band), drawn by `kavth plan` with a seed taken from the model, the bin's edges and the definition. A point's split is what the fit may use it for:

| split | points |
|---|---|
| train | training lengths at a training Vds and Vbs |
| selection | selection lengths at every bias, and training lengths at Vds = 0.45 V or Vbs = -0.6 V, used only to choose the fit's scope |
| gate | gate lengths, training lengths at another unseen Vds or Vbs, every transistor size of the eight cells at every bias, and the random points |

CI's plan (`ci`) is the least L bin of every model at the widths of the cells' W bins, with the cells' own sizes, the random points of those bins and every bias of the full plan. A flavour's devices are split into jobs of at most 1000 devices by count alone, never by the number of workers, because a device's curve moves by round-off with the circuit it shares and the fit's optimum once moved with it. Each job parses the model library once (about 4 s). One circuit holds every device of a job, each with its own drain and body source, and one DC sweep of the shared gate from 0 to 1.8 V in 1 mV steps gives all their curves (reltol 1e-5, abstol 1e-14, gmin 1e-15). Voltages follow the chapter: Vbs is body minus source and negative under reverse bias for NMOS, and PMOS curves are mirrored into the NMOS frame before anything else reads them.

| definition | Vth | used at |
|---|---|---|
| cc | Vgs where Id = 0.1 uA x W/L (drawn sizes) | every Vds |
| gm_ext | tangent at the gm peak extrapolated to Id = 0, minus Vds/2 | abs(Vds) <= 0.1 V |
| dgm_peak | Vgs at the peak of dgm/dVgs | abs(Vds) <= 0.1 V |
| sqrt_sat | tangent to sqrt(Id) at its steepest, extrapolated to zero | abs(Vds) >= 0.9 V |

Peaks are found by a least-squares parabola over 10 mV either side of the highest sample, because three samples lock onto a single noisy step. A curve that never reaches the cc current, or whose peak cannot be placed, gives that point no value and is listed in build/extract/failures.csv. The stage then fails unless the count of such points, by flavour and definition, equals a row of signoff/pending measured on the same plan (for example extract:sqrt_sat/pfet_01v8 on the full plan). A sweep that holds NaN stops the stage.

Every Vth shift in kavth is a gate shift (the inner gate of an NMOS is its outer gate less dVn, and of a PMOS its outer gate plus dVp), because the kit's transistor subcircuits take no delvto from their instance line. `kavth shift` compares it with an alter of the inner device's delvto on one device per flavour.

## The threshold fit

kavth.device.fit fits the threshold expression of the chapter (section 3.4: body effect with K1 and K2, lateral doping NLX, narrow width K3, K3B and W0, roll-off, and DIBL linear in Vds) to each model and definition, in the chapter's voltage frame. Phis is held at the chapter's surface potential 2 Vtm ln(NCH/ni), with NCH the card's ndep (1.7e17 cm^-3 on every card, 0.836 V at 25 C), because a free Phis trades against K1 inside one L bin and the fitted K1 then moved with round-off. Six parameters that enter nonlinearly (NLX, DVT1, DVT2, DSUB, a length offset and W0) are varied by lmfit from fixed starting points, and the parameters that enter linearly are solved by ridged least squares inside every residual. Because the kit's models are binned, the fit tries a ladder of scopes and publishes the one with the least worst error on the selection set, the simpler one on a tie.

| scope | adds |
|---|---|
| A | one set of parameters for the whole model |
| B | VTH0 binned per kit bin by Eq. 3.5.5 |
| C | K1, K2, ETA0 and ETAB binned, and a 1/Leff^2 term on VTH0 in each bin (beyond the chapter) |
| D | the cc definition's own Vds term, n vt ln(1/(1 - exp(-Vds/vt))) (cc only, beyond the chapter) |
| E | a Vds^2 DIBL term in each bin (beyond the chapter) |
| F | 1/Leff^2 terms on K1, K2 and ETA0 in each bin (beyond the chapter) |

The published scope is then judged on the gate set, and a fit whose worst gate error passes 10 mV is left out of models/fitcard.json and stands on signoff/pending with that error. Every figure of the card is computed from the card as written and read back. `kavth fit --full` writes the card, build/fit (floor, errors, misses and checks) and tests/cases/fit_ci_vth.csv (CI's points cut from the full run, for the refit test), and fails unless its misses equal the definition rows of plan full on signoff/pending. In CI, `kavth fit` refits the least L bin of every model at the card's scopes, holds the refit to 10 mV on its gate set and to within 10 mV of the committed card, and runs three checks at one named device per model, each within a factor of 1.5: the body-effect slope and the DIBL slope against two-point values from the sweep, and K1 against a separately coded regression of extracted Vth on sqrt(Phis - Vbs) and Vbs. A fit the card leaves out is neither refitted nor used by any later stage.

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

### Flops

A flop holds an arbitrary value at the operating point, so every flop run first stores a known one with a clock pulse and only then moves the pins under test. The CLK to Q arc (and CLK to Q_N on dfxbp_1) stores 0, sets D while CLK is low and measures the output on the next two rising edges, once each way. Where the other inputs leave a choice, each output edge is measured in every side state the arc allows, and each table takes its greatest value over them (delay, slew and energy alike), because the slowest state changes along the grid and its own slew would jump there.

| arc | side states |
|---|---|
| sdfxtp_4 CLK to Q | D with SCE low and SCD at 0 and at 1, SCD with SCE high and D at 0 and at 1 |
| dfrtp_1 RESET_B to Q (clear) | 1 stored, with CLK and D at every level |
| every other flop arc | one (RESET_B high, DE high) |

A constrained point passes when the output takes the value it must store, reaches its rail and stays there, with its delay at most 10% above the relaxed delay. Where no transition is right, the output must stay within 10% of the supply from its rail from the end of the storing pulse to the end of the run.

| constraint | bench | right answer |
|---|---|---|
| D, SCD setup | the pin moves x before CLK rises, with the opposite value stored | Q takes it |
| D, SCD hold | the pin moves x after CLK rises, with its new value stored | Q takes the value the pin had at the edge |
| RESET_B recovery | RESET_B is released x before CLK rises, with D high | Q takes 1 |
| RESET_B removal | RESET_B is released x after CLK rises, with D high | Q stays at 0 (no transition) |
| SCE, DE setup and hold | the select pin moves x before (setup) or after (hold) the edge, searched storing 1 and storing 0, the worse written | Q takes what the select level at the edge passes, where the other input and the stored value carry the opposite; DE low passes nothing, so Q keeps its value (no transition) |
| CLK high, CLK low | a pulse of width x that must store D, searched with D at 1 and at 0, the worse written | Q takes D at the rising edge |
| RESET_B low | a pulse of width x with 1 stored, searched with CLK low and high, the worse written | Q clears and stays clear |

The leakage states of a flop are every level of its inputs with either value stored (RESET_B low allows 0 only), 12 states on dfrtp_1, 32 on sdfxtp_4, 8 on dfxbp_1 and 16 on edfxtp_1. Capacitance and input energy are taken with 0 stored and CLK low, so the output holds. A flop input's energy window stays open 6 ns after its ramp, because a node that settles through a device in subthreshold draws a current that falls as 1/t.

### Committed libraries and CI's sample

liberty/ holds both libraries with all eight cells, each made by a full build, `.venv/bin/kavth all all` (every cell at both scenarios, both libraries and the bridge), and copied from build/liberty. CI runs `kavth all`, which characterises only the ring cells and writes libraries that carry the flops from liberty/: each carried cell group is copied as it stands, with the templates it names, and a carried cell missing from the committed library stops the stage. `kavth liberty --carry` does the same for one library. [[rebuilt]] then holds CI's ring cells to the committed ones within 1%, and signoff judges the committed tables of the flops against its own fresh runs at both corners. After a change that moves a flop's tables, run the full build and commit both libraries.

## Shifted netlists and the shifted library

A uniform scenario of kavth/plans/scenarios.toml names a corner and a shift per polarity, and tt_dvth_p30 raises abs(Vth) of every transistor by 30 mV. `kavth netlists` writes each cell's extracted netlist with every transistor's gate moved to an internal net, a 10 ohm resistor from the external gate to it and a current source of dV/10 ohm across the resistor, so the internal gate sits dVn below the external one on an NMOS and dVp above it on a PMOS. This is the Norton form of a series gate source: ngspice holds a voltage source's branch current to abstol, which at the leakage runs' 1e-16 A cost about 20 minutes a state on dlxtp_1. A gate draws only displacement current, so the resistor adds at most that current times 10 ohm (1.8 mV for a few ps while 1 fF charges in 10 ps). At 1 ohm the 30 mA loops defeat KLU against the leakage runs' 1e-15 S gmin: in plain decks of and2_1 its operating point failed gmin stepping, with KLU and gear (as kavth runs) a 200 us leakage run did not end in 2 minutes, with KLU alone its leakage came out 5 times the 10 and 100 ohm figures, and in kavth an sdfxtp_4 run stopped with a time step too small. tests/test_second_simulation.py holds the leakage of and2_1 at +30 mV through these sources to a plain deck with series voltage sources. The shift also raises leakage rather than lowering it there (3.14 against 2.72 pW with both inputs low), because a gate offset moves the gate-drain voltage that drives the off devices' GIDL as well as the threshold. Every written netlist is compared card by card with the extracted one, and tests/test_shift.py finds the cc threshold of every model moved by +30 mV within 0.5 mV through the writer. The shifted library is characterised on these netlists, each constraint search starting from its nominal result, and signoff/kavth-shift.toml simulates the same netlists at corner tt_dvth_p30.

## Delay over Vth (the bridge)

kavth.cell.bridge loads each cell's netlist with its gate shifts written at 0 mV, once per worker, and moves the current sources by `alter`: the NMOS axis (PMOS at 0 mV), the PMOS axis and their diagonal, at knots of -40, -20, 0, +20, +40 and +60 mV. At each point of a reduced slew and load grid it stores the change of every delay and slew from the same circuit's 0 mV knot, and a shifted table is the full nominal table plus that change, PCHIP along the shift and bilinear over slew and load. A pair of shifts is N(dVn) + P(dVp) + X(c): the two axes, and the interaction X = D - N - P measured on the diagonal D, taken at the shift both polarities share (c is the smaller magnitude with their sign when both have the same sign, and 0 otherwise). The gates, which fail the stage when missed:

| gate | points | bound |
|---|---|---|
| against direct runs | dVn, dVp of (+10, 0), (+30, 0), (+50, 0), (0, +10), (0, +30), (0, +50), (+30, +30) and (+30, +10) mV, at two slew and load points off both grids, every delay table | delay within 5% or 2 ps of the direct run, and change within 5% of the direct change or 0.5 ps, whichever is larger |
| against the shifted library | (+30, +30) mV at every grid point of the tt_dvth_p30 tables | the same |
| direction | +20 mV on each axis | each axis slows the arc; at the largest load the PMOS axis slows the rise more than the NMOS axis and the NMOS axis the fall more than the PMOS axis |

Slews are compared and reported but not gated. reports/bridge.md holds the sensitivity in ps per mV per arc, edge and polarity, the worst-case and best-case change at +30 mV, the gates' least margins with their points, and the cost.

## The body-bias scenario

tt_vnb_m300 puts the NMOS body (VNB) 0.3 V below VGND and leaves the PMOS body (VPB) at VPWR. kavth does not bias the body in the cell benches. It turns the bias into a threshold shift per transistor through the fit card, because that is the link between the fit and the cells. Each NMOS gets dV = Vth(Vbs = -0.3 V) - Vth(Vbs = 0) from the card's cc record of its own model at its own L and W, at Vds = VDD (1.8 V). Every PMOS gets dV = 0 without a lookup, since its bias does not move. A transistor whose model has no published cc fit, or whose size lies in none of the record's bins, stops the stage with its cell, instance and reason, and no other record stands in for it. `kavth scenario` then runs these checks, which fail the stage when missed:

| check | points | bound |
|---|---|---|
| card dV against direct dV | every distinct NMOS (model, L, W) of the eight extracted cells, swept in one circuit at Vds = 1.8 V with the body at -0.3 V and at 0 V, cc as in the device sweeps | 10% of the direct dV or 2 mV, whichever is larger |
| ring cells against the bridge | every delay arc of dlxtp_1, dlclkp_2, inv_1 and and2_1, at the bridge's report point and its two gate points | the bridge's change at the cell's W-weighted mean dVn (NMOS axis, dVp = 0) within 5% of the direct change or 0.5 ps, whichever is larger |

The direct run of the second check is the bridge's own circuit, loaded once per worker, with every gate current source set to its instance's own dV from the card. The spread of dV over the cell's NMOS is reported beside it. The stage writes build/scenarios/tt_vnb_m300.json (the dV of every transistor by instance name, and each cell's mean dVn and dVp and its spread), the per-instance netlists build/netlists/tt_vnb_m300/CELL.sp of all eight cells, build/scenarios/tt_vnb_m300_run.json and the report, and `kavth scenario --out reports/scenarios.md` refreshes the committed one. A run of the cells with the body really biased is not built.

## Planted faults

Each fault of the specification is a patch in tests/faults/ that signoff applies to a copy of the project and its build, which must then fail a check through a value outside its tolerance: signoff's own check after a rebuild (`./kavth.sh run STAGE` runs one stage after the set-up), or a named test of ours.

| fault | patch | caught by |
|---|---|---|
| latch_length | transistor X4 of dlxtp_1 (the D side of the D to Q path) at twice its drawn length in our benches | signoff's arcs check after the nominal dlxtp_1 and the library are rebuilt, because signoff simulates its own extraction of the real layout |
| pmos_polarity | the shifted netlist writer gives the PMOS gate shift the NMOS orientation | tests/test_shift.py, where each PMOS cc threshold then moves by about -30 mV instead of +30 mV; on a patched copy the bridge's direction check (tests/test_bridge.py::test_directions_of_inv_1) and its change against a plain ngspice deck fail too |
| vbs_sign | the fit's body-effect term takes sqrt(Phis + Vbs) | the refit's K1 check (tests/test_fit.py), where K1 falls to -0.20 to 0.28 of the regression |
| dibl_units | the card reader takes ETA0 in mV/V as V/V | the refit's read-back gate error and its DIBL slope check |

## Results

signoff/kavth.toml judges the nominal library on signoff's own extraction and signoff/kavth-shift.toml the shifted library on our shifted netlists. The cell figures, with the worst arc of each cell at both corners, are in reports/cells.md, the bridge in reports/bridge.md, the device figures in reports/vth_definitions.md, the fit in reports/fit.md, the bin edges in reports/binning.md, the cost of each stage in reports/performance.md and CI's step times on two cores in reports/ci.md, each with the run that made it.

The written Liberty uses ns for time, pF for capacitance, V, mA, kohm, and nW for leakage power. Internal energy tables hold pJ (the energy in J divided by the capacitive unit, as Liberty expects with these units).

## Layout

| path | contents |
|---|---|
| kavth/spice/ | libngspice session, deck templates, cache, pool |
| kavth/device/ | model cards, sweeps, Vth extraction, the fit and its card, the shift convention (polarity and gate-offset sign, in shift.py) and the shift comparison; nothing here imports kavth.cell |
| kavth/cell/ | benches, recipes, characterisation, shifted netlists, the bridge, Liberty writer |
| kavth/plans/ | the sweep plan (sky130.toml), the cells with their ports and logic (cells.toml), the Vth scenarios (scenarios.toml) and their reader (scenarios.py), which cell/ uses |
| kavth/scenario.py | each transistor's shift under a scenario, the card's body-bias dV, its direct check and the ring cells against the bridge; it uses both device/ and cell/ |
| liberty/ | the committed libraries, nominal and tt_dvth_p30, of all eight cells (generated by the full build into build/liberty and copied here) |
| signoff/ | configuration, the locked limits, pending |
| tests/ | tests; tests/cases/ inputs we wrote, tests/fixtures/ files taken from elsewhere |
| doc/design_review.rst | the design review table |
