Design review
=============

The first plan (R1 to R12) was read against the requirements before any design work, and its cases
were worked through with small ngspice decks at tt and 25 C on the combined sky130 models and the
kit's schematic cell netlists. Each finding below has its failing case, its severity, the fix (or
the reason for none) and the test or run that covers it. A finding whose part is not built yet
points at its row in signoff/pending, and the fix stands in the part's description until the part is
built.

First review (R1 to R12)
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - An 11-stage ring moves about 0.15% per mV, so recovering 30 mV within 5 mV from absolute
       frequency needs a prediction right within 0.7%.
     - serious
     - The gated inversion solves the predicted ratio f/f0 against the same ring's direct nominal
       run. The absolute inversion is only reported. Ring runs use a 1 ps maximum step.
     - kavth ring (reports/rings.md): the relative inversion recovers the planted +30 mV as +30.12 mV
       on the latch ring and +29.95 mV on the clock-gate ring, while the absolute inversion, only
       reported, gives +26.67 and +30.28 mV. tests/test_ring_predict.py recovers a planted shift
       from readings 7% off the prediction in absolute terms, and fails a reading just outside the
       bridge's range.
   * - R2
     - A PMOS shift of the wrong polarity in the netlist writer reaches the bridge, the shifted
       Liberty and the rings alike, so they all agree.
     - serious
     - A shift check through the writer on one transistor of every model (+30 mV within 0.5 mV
       each), and the bridge and rings judged on the change from nominal.
     - tests/test_shift.py runs kavth.cell.netlist's shifted copy of tests/cases/shift_models.spice
       in ngspice and holds every device's signed cc change to +30 mV within 0.5 mV. The
       pmos_polarity fault of signoff/kavth.toml plants the wrong PMOS orientation, which that test
       catches because each PMOS then moves by about -30 mV. On a patched copy of the tree the
       bridge's direction check (tests/test_bridge.py::test_directions_of_inv_1, where the PMOS axis
       speeds the rise up) and its change against a plain ngspice deck (test_against_batch_deck)
       fail as well, with five more tests named in the patch. The rings are judged on their change
       from nominal, which the writer's fault moves in the direct runs and the prediction alike, so
       the device-level check is the one that catches it.
   * - R3
     - The fit absorbs both planted fit faults (ETA0 scaled by 1000, Vbs sign flipped) with small
       unseen errors.
     - serious
     - Unseen errors from the fit card as read back, and body-effect and DIBL slopes against
       two-point extractions.
     - The vbs_sign and dibl_units faults of signoff/kavth.toml, caught by
       tests/test_fit.py::test_refit_of_ci_bins_holds_the_card. Under vbs_sign the K1 of each of the
       five models whose cc fit the card publishes falls to 0.020 to 0.053 of the regression, and
       under dibl_units the read-back gate error reaches 142 to 872 V and the DIBL slope ratio lies
       between -1480 and 9720. These are the runs on patched copies of the tree that each patch's
       first lines report; the clean figures are in reports/fit.md.
   * - R4
     - Vbs given as a positive reverse-bias magnitude makes sqrt(Phis - Vbs) NaN at 0.9 V.
     - serious
     - The chapter's convention, PMOS mirrored into the NMOS frame.
     - tests/test_sweep.py: cc rises by more than 20 mV from Vbs = 0 to -0.8 V on both polarities in
       ngspice sweeps, and a PMOS sweep read back through the product's reader lands in the NMOS
       frame with its cc magnitude unchanged.
   * - R5
     - One smooth expression per flavour leaves 35 to 39 mV, and an empty card would pass the gate.
     - serious
     - Six scopes (A to F) fitted on the training points, the one with the least worst error on the
       selection set published (the simpler on a tie) and judged on the gate set, and an empty card
       fails.
     - reports/fit.md gives the floor of every scope for six models and four definitions (scope A
       leaves 22.9 to 121.1 mV on the gate set). The card publishes 22 fits within 10 mV, and the 2
       that miss stand on signoff/pending with their measured error. tests/test_fit.py fails an
       empty card and a model that is neither in the card nor on the list.
   * - R6
     - delvto moves short PMOS by 26 to 27.5 mV instead of 30 mV, and an alter or a reset can leave
       a cached result labelled with the wrong state.
     - serious
     - Every shift is a gate shift on the transistor's own gate: at first a series voltage source,
       now its Norton form (a 10 ohm resistor with a dV/10 ohm current source across it), because
       ngspice holds a voltage source's branch current to the leakage runs' abstol of 1e-16 A, and a
       shifted dlxtp_1 leakage state then took about 20 minutes in a run whose record is not in the
       repository. The cache key holds the rendered deck, every alter since load, the ngspice
       version, the model library's hash and the measurement. A reset is refused by the circuit
       layer and counts as a library parse in the session.
     - Cache part: tests/test_cache.py (key changes with deck, alter, library hash, temperature and
       measurement; an interrupted write leaves no entry) and tests/test_session.py (reset refused;
       a failed run leaves no entry). Shift part: tests/test_shift.py (the written gate shift, +30
       mV within 0.5 mV on every model), the delvto comparison in reports/vth_definitions.md, where
       delvto moves the cc threshold by 25.91 to 30.70 mV, and tests/test_second_simulation.py,
       which repeats that comparison on pfet_01v8_lvt in a plain ngspice batch deck.
   * - R7
     - The chapter's binning example gives 0.780 V for its printed inputs, not 0.672 V.
     - serious
     - Test 0.672 V with PVTH0 = 0.003 and 0.780 V for the printed inputs, with both binunit
       settings. kavth.device.binning evaluates Eq. 3.5.5 with binunit 1 (um) or 2 (m) and refuses
       any other setting.
     - tests/test_binning.py: test_worked_value (0.672 V with PVTH0 = 0.003, the reason in one line)
       and test_printed_inputs (0.780 V), each with binunit 1 and 2, the same worked value through a
       card, a case read in the wrong unit that misses, and binunit 0, 1.5, 3 and -1 refused. The
       checker applies the equation to every shared edge of the six models in reports/binning.md.
   * - R8
     - A reduced 4 by 4 grid misses by up to 20% between points.
     - serious
     - The bridge stores changes from nominal and applies them to the full tables, checked off the
       grid.
     - kavth.cell.bridge stores changes from nominal on a reduced grid (the kit's first, third,
       fifth and last index points), adds midpoints where the bilinear change at the +60 mV knots
       misses half the change gate's bound (2.5% and 0.25 ps, at most 5 rounds), and applies the
       change to the full nominal tables. Its gates, which fail the stage when missed, compare the
       interpolated delay and change with direct runs at two points off both grids for eight shifts,
       and the +30/+30 mV model with the shifted library at every grid point (reports/bridge.md, all
       eight cells). An earlier bridge run with the refinement at the gate's own bound and 3 rounds,
       whose record is not in the repository, had dfrtp_1 RESET_B->Q and edfxtp_1 CLK->Q missing the
       change gate by up to 6% of the change. At half the bound they pass in the run of
       reports/bridge.md. tests/test_bridge.py interpolates a table whose corners all differ off the
       grid in both axes and in the last shift interval, in closed form. The same concern for the
       nominal tables is handled by adding midpoints until bilinear interpolation is within 2.5% and
       1 ps, and signoff's point between grid points passes on every arc of both libraries
       (reports/cells.md).
   * - R9
     - Default reltol moves dgm_peak by 5.5 mV.
     - serious
     - Sweep decks at reltol 1e-5, least-squares peak, and a 1 mV against 0.5 mV step test.
     - tests/test_sweep.py (dgm_peak on nfet_01v8 at L = 2 um from 1 mV and 0.5 mV sweeps within 1
       mV, and against the peak of the device's own gm derivative within 2 mV) and
       tests/test_extract.py (peak picker with unequal shoulders in both orders and a noisy spike).
   * - R10
     - dlxtp_1 passes D to Q while GATE is high, so a clock-to-output rule on GATE falling fails
       every setup below 1.8 ns and the search returns its bracket.
     - serious
     - For the latch's closing edge a point passes when Q takes the new value and still holds it
       after GATE has closed and D has gone back, with the D to Q delay within 10% of relaxed. Every
       search runs its relaxed and tight ends first and raises unless the first passes and the
       second fails.
     - tests/test_second_simulation.py (setup and hold of dlxtp_1 at one point against independent
       batch decks) and signoff's arcs check, which finds the cell working at each setup and
       disturbed 30% short of it.
   * - R11
     - Six cells at two corners on two cores need about 19 minutes for constraint searches alone.
     - moderate
     - CI characterises the ring cells only, and prints each step's time. At a shifted scenario
       every constraint search starts from the nominal result of the same table entry, 20 ps either
       side. Each end moves out by 20 ps until the relaxed end passes and the tight end fails (20
       moves at most, then the full bracket), and regula falsi on the pushout margin narrows the
       bracket to 0.5 ps within 20 runs, halving wherever a run gives no margin. Bisection stays at
       the nominal scenario.
     - .ci/run prints each step's time, and reports/ci.md holds the step times of a two-core run on
       a clean clone. tests/test_search.py runs the shifted search on made-up rules with a known
       threshold: the first runs at the start plus and minus 20 ps, each end just inside and just
       past the first bracket and the widening count, convergence with no margin, a linear margin
       and a margin that is flat where it passes and steep where it fails, the narrowing count just
       inside and just past, and a rule that passes at both ends and one that fails at both ends.
       Its ngspice case takes one dlxtp_1 setup at +30 mV in 9 runs, within 0.5 ps of a full
       bisection of the same netlist in 15 runs. In the flops' characterisation of
       reports/performance.md the 396 searches at tt_dvth_p30 took 3760 runs (9.5 a search), where
       the bisections of the same searches at tt took 6318 (16.0 a search). The four flops are not
       recharacterised in CI: both libraries carry them from liberty/, and signoff judges their
       committed tables against its own runs at both corners. In the same report the slowest flop,
       sdfxtp_4, took 453 s at tt and 312 s at tt_dvth_p30 on 8 cores, and 983 s and 804 s on 2
       cores.
   * - R12
     - The shifted configuration reads build/netlists/tt_dvth_p30 while the writer wrote
       build/netlists/dvth_p30.
     - minor
     - One name for scenario and corner. The netlists stage writes build/netlists/SCENARIO/CELL.sp
       under the scenario's own name, signoff/kavth-shift.toml names its corner tt_dvth_p30, and the
       shifted library's operating conditions carry the same name.
     - tests/test_scenario.py (test_shifted_scenario_of_the_project) and
       `signoff run signoff/kavth-shift.toml`, which simulates build/netlists/{corner}/{cell}.sp at
       corner tt_dvth_p30 for all eight cells.

Second review (S1 to S5)
------------------------

These cases come from a reading of the plan, and every figure in them (about 54 mV of NMOS shift in
S1, 20.6 mV in S3, about 8% in S4) comes from that reading. No simulation was run for them, except
where the last column names a run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Nothing reads the fit card but the report, so a ring under 0.2 V of reverse body bias (about
       54 mV on NMOS and a different figure on PMOS) has no prediction, and the bridge shifts both
       polarities equally.
     - serious
     - The bridge derives dVn and dVp from the fit card for a stated bias, characterises NMOS and
       PMOS shifts separately, and one unequal-pair ring prediction is gated against a direct run.
     - kavth.cell.bridge runs an NMOS axis, a PMOS axis and their diagonal, and models
       a pair as the two axes plus the interaction on the shared part; its gates include the unequal
       pair +30/+10 mV against a direct run of every bridged arc (reports/bridge.md). The scenario
       tt_vnb_m300 takes each NMOS's dV from the fit card and holds it to a direct extraction (card
       within 0.4 to 1.5 mV of direct on the five distinct devices, reports/scenarios.md), and the
       ring cells at their W-weighted mean dVn miss the bridge's change gate on 13 of 36 figures
       (arc rows of signoff/pending). The ring prediction under tt_vnb_m300, read at those means,
       gives the direct change of a ring whose gate sources carry the directly extracted dV within
       1.2% (latch) and 1.7% (clock gate) of the change (reports/rings.md).
   * - S2
     - A dlclkp_2 ring can power up with stage 1 holding 0 while CLK is high, which is a consistent
       dead state, and an initial condition in the bench hides it.
     - serious
     - The clock-gate ring carries a start control that holds stage 1's CLK low until every latch
       has loaded GATE, with its load in the prediction, and a start-up run from the dead state.
     - The and2_1 with START on its B input holds stage 1's CLK low; its delay is part of every
       predicted period. kavth ring runs the dead state both ways: with START high from t = 0 the
       ring stays still for 30 ns, and with START low for 2 ns it runs at 288.13 MHz
       (reports/rings.md). tests/test_ring_bench.py fails a ring that runs when it must stay still and
       one that stays still when it must run.
   * - S3
     - Unseen lengths are mid-bin, while the fit misses most at the bin ends (20.6 mV at L = 0.200
       um from the line through the ends).
     - serious
     - Gate lengths sit at 2, 30, 70 and 98% and selection lengths at 5 and 95% of each bin in 1/L,
       scope C adds a per-bin 1/Leff^2 term on VTH0, and a definition that still misses goes on the
       pending list.
     - kavth/plans/sky130.toml (tests/test_sweep_plan.py holds every length to its place) and the
       full-plan run of reports/fit.md.
   * - S4
     - With K1 falling from 0.54 to 0.06 under the flipped Vbs sign, the fitted Vth change over 0.2
       V is still within about 8% of the device's, inside the slope check's factor of 1.5.
     - serious
     - K1 from the card will also be compared within a factor of 1.5 with a separately coded
       regression of extracted Vth on sqrt(Phis - Vbs) and Vbs.
     - tests/test_fit.py (the K1 check just past 1.5 in both directions and with the wrong sign) and
       the vbs_sign fault of signoff/kavth.toml (K1 ratios of 0.020 to 0.053 on the patched copy).
   * - S5
     - With GATE falling just before CLK rises, dlclkp_2 can put a runt pulse on GCLK that ends low,
       which a rule judging the final value passes.
     - serious
     - Where the right answer is no output transition, the output must stay within 10% of the supply
       from its rail for the whole cycle (recipes.judge). This applies to dlclkp_2 GATE setup and
       hold, dfrtp_1 RESET_B removal, and edfxtp_1 DE setup and hold with DE low, where the output
       must keep its stored level.
     - tests/test_second_simulation.py scans points below the characterised dlclkp_2 setup in
       independent batch decks, finds a runt, and checks that our rule fails it while a final-value
       rule would pass it; its flop decks hold Q within 10% of its rail with RESET_B released 1 ps
       past kavth's removal and with DE falling 1 ps earlier than kavth's DE setup asks, and find Q
       moved inside each. tests/test_rules.py holds the no-transition rule just inside and just past
       its rail margin on recorded waveforms.

Review of the changed plan (T1 to T5)
-------------------------------------

These cases come from a reading of the plan as it was changed after the first cells landed. Their
figures were computed from the kit's cards and from `signoff help`, not from a run of this project,
except where the last column names one.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - The planted fit faults never run in CI, which only reads the committed card.
     - serious
     - CI refits the least L bin of every model at the card's scopes, writes and reads back the
       refit, gates it, runs the three parameter checks on it and compares it with the committed
       card (kavth fit, in kavth all).
     - The vbs_sign and dibl_units faults of signoff/kavth.toml run the refit test on patched
       copies, and .ci/run runs the refit in its main job. Every check of a published cc fit gates.
       With Phis held at the surface potential and the sweep split by count alone, the refit gives
       the same card on one and on two workers, and K1 moves by 0.36% under 1e-10 V of round-off
       (tests/test_fit.py). A free Phis had let it move from 0.68 to 0.11 under the same round-off,
       in a run whose record is not in the repository.
   * - T2
     - The unequal-pair ring row takes dV from the card on both sides, so a card whose body effect
       is wrong at the cells' sizes passes.
     - serious
     - The scenario stage holds the card's dV to a direct extraction, and the ring's direct run uses
       the direct dV.
     - Scenario part: kavth scenario holds the card's dV of every distinct NMOS of the eight cells
       to a direct extraction within 10% or 2 mV (reports/scenarios.md), and tests/test_scenario.py
       holds the check just inside and just past each bound. Ring part: the unequal-pair ring gate of
       kavth ring starts its prediction from the card's dV and its direct run from netlists at the
       directly extracted dV (build/netlists/tt_vnb_m300_direct).
   * - T3
     - Miss rows measured on the full plan cannot be compared by CI's plan.
     - moderate
     - A miss row starts with the plan it was measured on, and only runs of that plan compare it.
     - tests/test_pending.py (rows of another plan are left alone, and a count or error that differs
       fails). kavth extract and kavth fit --full compare their rows on every full run, kavth
       binning those of plan binning on every run with --full and those of plan binning-ci on CI's
       sample, and kavth scenario its arc rows of plan scenario on every run.
   * - T4
     - The pending key classes reject ring, arc and signoff's own rows.
     - moderate
     - Ring and arc classes, and rows in signoff's own form, are allowed. gate: and check: rows
       fail.
     - tests/test_pending.py, and the pending key classes step of .ci/run.
   * - T5
     - The fit's scope is chosen on the points that gate it.
     - moderate
     - The selection set chooses the scope, and the gate set (every other unseen point, the cells'
       own sizes and the random points) judges it. Since U1 the selection lengths sit at 5 and 95%
       of each bin.
     - tests/test_sweep_plan.py::test_split_of_every_point and tests/test_fit.py. reports/fit.md
       gives both sets' errors for every scope.

Review of the second change (U1 to U3)
--------------------------------------

These cases come from a reading of the plan as it was changed after the bridge, the flops and the
fit landed. For them the scope rule was recomputed on the measured floor table, one nfet_01v8 device
was swept in Vds in ngspice, the latch chain was timed in OpenSTA and one latch ring was run. Their
figures come from those runs, except where the last column names a run of this project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - With selection lengths at 30 and 70% of each bin, between the training lengths, the least
       selection error picks scope F for pfet_01v8_hvt cc, whose 1/Leff^2 terms are exact through
       the three training lengths, and F misses the gate at 10.8 mV.
     - serious
     - Selection lengths at 5 and 95%, outside the training span like the gate's edge lengths, with
       the selection Vds 0.45 V and Vbs -0.6 V at the training lengths. Every PMOS gets dV = 0 under
       tt_vnb_m300 without a card lookup.
     - The full-plan run of reports/fit.md: 22 of 24 fits published, pfet_01v8_hvt cc at scope F
       within 8.2 mV on its gate set. The two that miss (pfet_01v8 cc at 10.9 mV and pfet_01v8_hvt
       sqrt_sat at 11.1 mV, both scope F with selection errors of 6.8 and 4.4 mV) stand on
       signoff/pending. tests/test_fit.py holds the scope rule with unequal errors in several orders
       and on a tie; tests/test_scenario.py finds no PMOS looked up.
   * - U2
     - A random gate draw over 0.05 to 1.8 V puts 46% of cc points between 0.1 and 0.9 V, where
       nothing was trained, and few gm_ext or dgm_peak points.
     - serious
     - Training Vds 0.3 and 0.6 V and a selection Vds of 0.45 V. The random points are drawn per
       fitted bin and definition, 10 each, with Vds inside the definition's own band and a seed
       taken from the model, the bin's edges and the definition, and are written into the plan.
     - tests/test_sweep_plan.py (counts per bin and definition, bands, no training value, a bin's
       points unchanged by another bin) and the full-plan run of reports/fit.md, whose gate sets
       hold the random points.
   * - U3
     - cell/characterise.py and cell/bridge.py import kavth.scenario, which imports the netlist
       writer, so the scenario layer crosses the cell layer.
     - minor
     - The scenario plan reader sits in kavth/plans/scenarios.py, below cell/. The card-driven dV
       and its direct check stay in kavth/scenario.py. The polarity rule and the gate-offset sign
       live in kavth/device/shift.py, and device/ imports nothing from cell/.
     - tests/test_scenario.py: test_cell_reads_scenarios_from_the_plans_reader holds characterise
       and bridge to kavth.plans.scenarios, and test_device_imports_nothing_from_cell reads every
       module under kavth/device with ast and finds no import of kavth.cell.

Review of the corners plan (V1 to V5)
-------------------------------------

These cases come from a reading of the plan for the next release (kit profiles, the ss and ff
corners and the ihp-sg13g2 kit with PSP), checked with sg13g2 devices loaded through kavth's own
session, the hv devices swept to 3.3 V and pfet_01v8_hvt swept at ss. Those runs are not recorded in
the repository. None of these parts is built yet, so each row points at the part's row on
signoff/pending, and its fix stands in the kavth architecture (section Corners and the second kit)
until the part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - An sg13g2 deck with only psp103.osdi loaded prints "Unknown model type pspnqs103va", which
       the session treats as a failure, so every sg13g2 job stops.
     - blocks the kit
     - Load the four compiled models that signoff loads (psp103, psp103_nqs, mosvar, r3_cmc) and
       hash each into the cache key.
     - Not built: kit:sg13g2 on signoff/pending.
   * - V2
     - PSP has no W bins, so the sweep plan's width list is empty and the sg13g2 card has no
       training point.
     - blocks the kit's card
     - A band, an L by W rectangle that the profile cuts, plays a bin's part in the plan and the fit.
     - Not built: kit:sg13g2 on signoff/pending.
   * - V3
     - The ff nominal library misses the kit median and is left out, so the ff timed chains have
       no Liberty to read.
     - blocks a corner
     - Every corner's nominal library is written to build/liberty for the rings and chains, and
       withheld only from liberty/ and its signoff configuration.
     - Not built: corner:hvt-ff on signoff/pending.
   * - V4
     - At a 1.2 V stop the long sg13_hv_nmos has its gm peak above the sweep (1.31 V at L = 5 um),
       so gm_ext has no value.
     - loses a figure
     - Each swept device has its own stop in the profile (3.3 V for the hv devices).
     - Not built: kit:sg13g2 on signoff/pending.
   * - V5
     - The listed savings give back at most 665 of the 908 s that the tt sample must lose, and the
       new samples pass their budgets, so CI would take about 66 minutes.
     - fails the 60-minute limit
     - CI's bridge computes only the table cells that hold gate points and the rings' operating
       points, CI's sweep covers the cells' three models, and the sg13g2 bridge, rings and chains
       run in the full run.
     - Not built: corner:hvt-ss, corner:hvt-ff and kit:sg13g2 on signoff/pending. reports/ci.md
       gives the tt sample's measured time on two cores.

Found while building (B1 to B6)
-------------------------------

These cases were met while the parts were built, not in a reading of the plan. Where no run is
named, the run that showed the case is not recorded in the repository.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - Gate shifts written at 1 ohm (a dV/1 ohm current source, 30 mA at +30 mV) form loops that
       defeat the operating point's stepping against the leakage runs' gmin of 1e-15 S. On
       2026-12-23, tests/cases/second_shifted_leakage.sp was run in batch ngspice (KLU, gear, gmin =
       1e-15, abstol = 1e-16) with and2_1 as kavth.cell.netlist writes it at +30 mV through 1, 10
       and 100 ohm in place of its series sources. At 1 ohm gmin stepping and source stepping failed
       and the operating point was reached only through a transient, and the VPWR current with both
       inputs low came out 30.7 fA against 5.52 fA at 10 ohm and 5.48 fA at 100 ohm.
     - serious
     - SHIFT_OHMS = 10 in kavth/cell/netlist.py. The resistor's drop from the gate's displacement
       current is given in the document Shifted cell netlists, section Gate shift.
     - tests/test_second_simulation.py::test_shifted_leakage_against_series_sources holds kavth's
       and2_1 leakage at +30 mV through the 10 ohm sources to the same deck with series voltage
       sources, and tests/test_shift.py holds the cc shift of every model through the writer to +30
       mV within 0.5 mV.
   * - B2
     - An energy window that closes soon after its input ramp cuts off current that the latches
       still draw: up to 0.4% of their peak supply current 0.6 ns after the ramp, and under 0.03%
       after 1.5 ns.
     - moderate
     - Every window stays open 1.5 ns plus 6e4 s/F times the load after its ramp (ENERGY_HOLD in
       kavth/cell/recipes.py), and a point fails unless the supply current at the window's end has
       fallen to 1e-3 of its peak plus 1 nA.
     - tests/test_energy.py (the latch windows hold each opening, and the settling rule just inside
       and just past its bound), and the settling rule on every energy point of every build.
   * - B3
     - A flop input's window closing 1.5 ns after its ramp is too short. On sdfxtp_4 SCD (3.1 uA of
       peak supply current at the kit's 0.65 ns slew) the current was still 4.5 nA 3 ns after the
       ramp, over the settling bound of 4.1 nA, and 2.5 nA at 6 ns, because the node settles through
       a device in subthreshold.
     - moderate
     - A flop input's window stays open 6 ns after its ramp (FLOP_INPUT_HOLD in
       kavth/cell/recipes.py).
     - The settling rule of B2 on every flop input's energy point, and signoff's arcs check, which
       holds each pin's rise plus fall energy to its own run within a factor of 1.35 at one grid
       point at both corners.
   * - B4
     - tests/test_binning.py::test_kit_cards_are_continuous_in_vth0_at_a_known_edge holds the two
       special_nfet_01v8 cards to meet at W = 0.39 um within 1e-9 V, a bound written before any
       measurement. The cards meet 1.15e-9 V apart.
     - minor
     - None. A failing case stays in, so the test keeps its bound as a strict xfail, which fails
       once the cards meet within it.
     - tests/test_binning.py (the strict xfail, and test_kit_vth0_step_by_hand, which computes the
       same step from the two cards' printed terms).
   * - B5
     - Constraint tables held the kit's three slews only. dfrtp_1 D setup interpolated 40.0 ps at
       CLK 0.25 ns, where the search finds 19.2 ps.
     - serious
     - Midpoints added by the delay tables' rule.
     - tests/test_between_points.py, tests/test_constraint_tables.py
   * - B6
     - Documents omitted START's power-up order, the card's expression, SCD's SCE level and the
       constraint load; another reading gave a dead ring or missed bound.
     - moderate
     - Each stated.
     - The written expression against kavth.device.fit.predict, 22 records, within 1.4e-12 mV.
