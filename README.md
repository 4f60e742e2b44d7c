# kavth

kavth fits the threshold-voltage model of the BSIM3v3 chapter (Chapter 3, Threshold Voltage Model)
to the sky130 devices in ngspice, and uses the fit to explain how sequential cells and ring
oscillators move when Vth moves. It sweeps six transistor models, extracts Vth by four of the
chapter's definitions, fits the chapter's expression, checks the kit's bin edges, characterises
eight cells at nominal and at +30 mV of abs(Vth), and measures each delay's change with Vth. Every
number comes from our own ngspice runs on the kit's combined device models
(libs.tech/combined/sky130.lib.spice). No table is copied from a shipped Liberty, and a run that
fails gives no value.

Two ring oscillators (dlxtp_1 and dlclkp_2 stages) are predicted from the library and the bridge,
run directly, and a reading is turned back into an equivalent Vth shift (reports/rings.md). The
rings are also cut open into timed chains, which OpenSTA times with both written libraries against
a transient of the same chain, and OpenSTA writes SDF for each chain and reads it back. A small
register bank is mapped by Yosys onto both libraries and timed by OpenSTA. What is not built yet
stands as a row in signoff/pending, beside the measured misses of the extraction, the fit and the
body-bias scenario.

## Commands

Both commands set up the machine first (a virtual environment in .venv with the pinned packages of
pyproject.toml).

| command | what it does | time on 2 cores (reports/ci.md) |
|---|---|---|
| `./kavth.sh main` | `signoff extract signoff/kavth.toml`, then `kavth all`: every stage on CI's plan and the four ring cells, with the flops and the ring cells' constraint tables carried from liberty/ | 2417 s |
| `./kavth.sh test` | the unit tests (pytest); arguments go to pytest | 492 s, with the install |

After `./kavth.sh main`, `signoff run signoff/kavth.toml` judges the nominal library and
`signoff run signoff/kavth-shift.toml` the shifted one. CI (.ci/run) runs the tests, checks the key
classes of signoff/pending, runs the main job and both signoff configurations whole, and then prints
signoff/pending and the time of each step.

## Stages

Each stage is a subcommand of `.venv/bin/kavth`. It reads what earlier stages wrote under build/ and
can be run alone. A scenario is a name from kavth/plans/scenarios.toml.

| subcommand | what it does |
|---|---|
| `plan` | writes kavth/plans/sky130.toml from the kit's bins and the cells' transistor sizes |
| `sweep [--full]` | Id-Vgs curves of every model on CI's plan, or the whole plan, into build/sweep |
| `extract` | the four Vth definitions into build/extract/vth.csv |
| `fit [--full]` | CI's refit of the least L bins and its gate, or the whole card from the full sweep |
| `shift` | the gate shift against delvto, one device per model |
| `binning [--full] [--out FILE]` | Vth steps at the kit's bin edges and the curvature inside each bin, on CI's sample of the least L bins or on every bin |
| `netlists [CELLS] [--scenario NAME]` | shifted cell netlists into build/netlists/SCENARIO, and each transistor's shift into build/scenarios/SCENARIO.json |
| `characterise [CELLS] [--scenario NAME] [--carry]` | tables of the cells (the ring cells by default, `all` for every cell) into build/char/SCENARIO; `--carry` takes the constraint tables from liberty/ and searches only the kit's index points afresh |
| `liberty [CELLS] [--scenario NAME] [--out FILE] [--carry]` | the Liberty of those cells; `--carry` copies every other cell from liberty/ |
| `bridge [CELLS] [--out FILE]` | delay and slew over the NMOS axis, the PMOS axis and their diagonal, with its gates |
| `scenario [NAME] [--out FILE] [--card FILE]` | the body-bias scenario tt_vnb_m300 from the fit card, with its checks |
| `ring [--out FILE] [--write-case FILE] [--body-study]` | both rings predicted and run directly, the planted shift recovered, the dead-state benches, and with `--body-study` (or `all --full`) both rings with VNB at -0.3 V |
| `chains [--out FILE] [--samples DIR]` | the rings cut open, timed by OpenSTA against a transient, their SDF read back |
| `mapping [--out FILE]` | the register bank of synth/ mapped by Yosys onto both libraries, checked and timed |
| `all [--full] [CELLS]` | the stages above in order, the mapping last; `--full` sweeps and fits the full plan, checks every bin edge and runs the body-bias study; `all all` builds every cell at both scenarios and makes the committed libraries |
| `report cells`, `report devices`, `report fit`, `report performance` | regenerate reports/cells.md, vth_definitions.md, fit.md and performance.md from build/ |
| `report plots [--out FOLDER]` | the error histograms of the fit, both libraries and the bridge, into reports/plots |
| `pending` | fails when a row of signoff/pending has a key of no known class |

## Outputs

| output | contents |
|---|---|
| liberty/kavth_sc_hd__tt_025C_1v80.lib | eight cells at tt, 1.8 V and 25 C |
| liberty/kavth_sc_hd__tt_025C_1v80_dvth_p30.lib | the same cells with every abs(Vth) raised by 30 mV |
| models/fitcard.json | the fit card: scope, bins, parameters with units and errors, per model and definition |
| reports/ | short reports, each naming the run that made it |
| sta/sdf/ | one SDF sample for each chain and library, written by OpenSTA through sta/time_chain.tcl |

The written Liberty uses ns for time, pF for capacitance, V, mA, kohm, and nW for leakage power.
Internal energy tables hold pJ (the energy in J divided by the capacitive unit, as Liberty expects
with these units). Fit errors and Vth figures are in mV.

| report | contents |
|---|---|
| reports/vth_definitions.md | the four definitions side by side, points without a value, the gate shift against delvto |
| reports/fit.md | every scope's error, the published fits, what is left out, the parameter checks |
| reports/binning.md | the steps at the kit's bin edges and the departures inside each bin |
| reports/cells.md | the kit median and each cell's worst arc against signoff's runs at both corners |
| reports/bridge.md | sensitivity in ps per mV, the worst and best case at +30 mV, the gates' margins |
| reports/scenarios.md | tt_vnb_m300: the card's dV against direct extraction, and the ring cells against the bridge |
| reports/rings.md | the rings' frequencies, gates, inversions, sensitivity per mV, start-up and the body-bias study |
| reports/chains.md | OpenSTA against the transient for each chain and library, and the SDF read-back |
| reports/mapping.md | the mapped register bank's cells, checks and slacks |
| reports/plots/ | the error histograms that fit.md, cells.md and bridge.md link |
| reports/performance.md | library parses, analyses, CPU and wall time of each stage |
| reports/ci.md | CI's step times on two cores |

Everything else stays in build/, which git ignores: curves, thresholds, characterisation records,
the written libraries, the ngspice cache (build/cache), cost records (build/cost) and signoff's
report.json and logs (build/signoff).

## Tools the project needs

| tool | use |
|---|---|
| ngspice 45 and libngspice | every simulation (libngspice through ctypes) |
| `signoff` | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| OpenSTA (`sta`), Yosys | read the written Liberty, time the chains and the register bank, write and read SDF, map the bank |
| Magic | extraction of the cells' layout (inside `signoff extract`) |
| the sky130A kit under $PDK_ROOT | device models, the cells' layout, LEF areas and the thresholds of the tt Liberty header |

kavth.sh checks that these are on the machine and stops when one is missing. The Python packages are
NumPy, SciPy, lmfit, pandas, matplotlib, pytest and liberty-parser, pinned in pyproject.toml, and
Pillow, which matplotlib needs anyway and which writes the histograms' small PNG files. InSpice is
not used, because the ctypes binding is all kavth needs.

## Environment

| variable | effect |
|---|---|
| KAVTH_CORES | the number of worker processes, a whole number of 1 or more (unset or empty: the cores the process may run on); any other value is refused before a stage runs |
| KAVTH_LIBNGSPICE | the path of libngspice.so where ctypes does not find it |

The model library's hash, which every cache key holds, is computed by kavth in every process. Cell
names given to a stage must be cells of kavth/plans/cells.toml, and any other name stops the command
at once with the nearest names from the kit's LEF. Each stage first checks that it can write its
folders under build/, and names the folder it cannot write.

## Design notes

| document | subject |
|---|---|
| doc/simulation.md | sessions, jobs and the cache |
| doc/devices.md | the sweep plan, the sweeps and the four definitions |
| doc/fit.md | the threshold fit, its scopes and its parameter checks |
| doc/binning.md | the bin-edge checker |
| doc/cells.md | how a cell is characterised, the flops, and the committed libraries against CI's sample |
| doc/shift.md | the gate shift and the shifted library |
| doc/bridge.md | delay over Vth and its gates |
| doc/scenarios.md | the body-bias scenario |
| doc/rings.md | the ring netlists, direct runs, the dead-state bench, the prediction and the inversion |
| doc/chains.md | the timed chains, their OpenSTA scripts, the transient and the SDF read-back |
| doc/mapping.md | the register bank, its Yosys mapping and checks, and the error histograms |
| doc/faults.md | the planted faults |
| doc/design_review.rst | the design review table |

## Layout

| path | contents |
|---|---|
| kavth/spice/ | libngspice session, deck templates, cache, pool |
| kavth/device/ | model cards, sweeps, Vth extraction, the fit and its card, the binning checker, the shift convention |
| kavth/cell/ | benches, recipes, characterisation, shifted netlists, the bridge, the Liberty writer |
| kavth/plans/ | the sweep plan (sky130.toml), the cells (cells.toml), the scenarios (scenarios.toml) and their reader |
| kavth/scenario.py | each transistor's shift under a scenario and the body-bias checks |
| kavth/ring/ | the rings, their direct runs and prediction, and the timed chains cut from them |
| sta/ | OpenSTA scripts of the timed chains, and the committed SDF samples under sta/sdf |
| synth/ | the register bank, its Yosys script and its OpenSTA script |
| kavth/mapping.py, kavth/plots.py | the mapping stage and its checks; the error histograms |
| liberty/, models/, reports/ | committed outputs |
| signoff/ | configurations, the locked limits, pending |
| tests/ | tests; tests/cases/ holds inputs we wrote, tests/fixtures/ files taken from elsewhere, tests/faults/ the planted patches |
| doc/ | design notes and the design review |
