Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan. Each finding below has its failing case, its severity, the fix (or the reason for none) and the test or run that covers it. A finding whose part is not built yet points at its row in signoff/pending, and the fix stands in the part's description until the part is built.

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
     - An 11-stage ring moves about 0.15% per mV, so recovering 30 mV within 5 mV from absolute frequency needs a prediction right within 0.7%.
     - serious
     - The gated inversion solves the predicted ratio f/f0 against the same ring's direct nominal run. The absolute inversion is only reported. Ring runs use a 1 ps maximum step.
     - Not built yet (pending row stage:ring).
   * - R2
     - A PMOS shift of the wrong polarity in the netlist writer reaches the bridge, the shifted Liberty and the rings alike, so they all agree.
     - serious
     - A shift check through the writer on one transistor of every model (+30 mV within 0.5 mV each), and the bridge and rings judged on the change from nominal.
     - tests/test_shift.py runs kavth.cell.netlist's shifted copy of tests/cases/shift_models.spice in ngspice and holds every device's signed cc change to +30 mV within 0.5 mV. The pmos_polarity fault of signoff/kavth.toml plants the wrong PMOS orientation, which that test catches because each PMOS then moves by about -30 mV. The bridge and ring part is not built yet (pending rows stage:bridge and stage:ring).
   * - R3
     - The fit absorbs both planted fit faults (ETA0 scaled by 1000, Vbs sign flipped) with small unseen errors.
     - serious
     - Unseen errors from the fit card as read back, and body-effect and DIBL slopes against two-point extractions.
     - Not built yet (pending rows stage:fit, fault:vbs-sign and fault:dibl-units).
   * - R4
     - Vbs given as a positive reverse-bias magnitude makes sqrt(Phis - Vbs) NaN at 0.9 V.
     - serious
     - The chapter's convention, PMOS mirrored into the NMOS frame.
     - tests/test_sweep.py: cc rises by more than 20 mV from Vbs = 0 to -0.8 V on both polarities in ngspice sweeps, and a PMOS sweep read back through the product's reader lands in the NMOS frame with its cc magnitude unchanged.
   * - R5
     - One smooth expression per flavour leaves 35 to 39 mV, and an empty card would pass the gate.
     - serious
     - Three scopes measured on the training points, the simplest within 10 mV published, and an empty card fails.
     - Not built yet (pending row stage:fit).
   * - R6
     - delvto moves short PMOS by 26 to 27.5 mV instead of 30 mV, and an alter or a reset can leave a cached result labelled with the wrong state.
     - serious
     - Every shift is a series gate source. The cache key holds the rendered deck, every alter since load, the ngspice version, the model library's hash and the measurement. A reset is refused by the circuit layer and counts as a library parse in the session.
     - Cache part: tests/test_cache.py (key changes with deck, alter, library hash, temperature and measurement; an interrupted write leaves no entry) and tests/test_session.py (reset refused; a failed run leaves no entry). Shift part: tests/test_shift.py (series gate source, +30 mV on every model), the delvto comparison in reports/vth_definitions.md, where delvto moves the cc threshold by 25.97 to 30.20 mV, and tests/test_second_simulation.py, which repeats that comparison on pfet_01v8_lvt in a plain ngspice batch deck.
   * - R7
     - The chapter's binning example gives 0.780 V for its printed inputs, not 0.672 V.
     - serious
     - Test 0.672 V with PVTH0 = 0.003 and 0.780 V for the printed inputs, with both binunit settings. kavth.device.binning evaluates Eq. 3.5.5 with binunit 1 (um) or 2 (m) and refuses any other setting.
     - tests/test_binning.py: test_worked_value (0.672 V with PVTH0 = 0.003, the reason in one line) and test_printed_inputs (0.780 V), each with binunit 1 and 2, the same worked value through a card, a case read in the wrong unit that misses, and binunit 0, 1.5, 3 and -1 refused. The checker applies the equation to every shared edge of the six models in reports/binning.md.
   * - R8
     - A reduced 4 by 4 grid misses by up to 20% between points.
     - serious
     - The bridge stores changes from nominal and applies them to the full tables, checked off the grid.
     - Not built yet (pending row stage:bridge). The same concern for the nominal tables is handled by adding midpoints until bilinear interpolation is within 2.5% and 1 ps, and signoff's point between grid points passes on every arc of the run in reports/ring_cells.md.
   * - R9
     - Default reltol moves dgm_peak by 5.5 mV.
     - serious
     - Sweep decks at reltol 1e-5, least-squares peak, and a 1 mV against 0.5 mV step test.
     - tests/test_sweep.py (dgm_peak on nfet_01v8 at L = 2 um from 1 mV and 0.5 mV sweeps within 1 mV, and against the peak of the device's own gm derivative within 2 mV) and tests/test_extract.py (peak picker with unequal shoulders in both orders and a noisy spike).
   * - R10
     - dlxtp_1 passes D to Q while GATE is high, so a clock-to-output rule on GATE falling fails every setup below 1.8 ns and the search returns its bracket.
     - serious
     - For the latch's closing edge a point passes when Q takes the new value and still holds it after GATE has closed and D has gone back, with the D to Q delay within 10% of relaxed. Every search runs its relaxed and tight ends first and raises unless the first passes and the second fails.
     - tests/test_second_simulation.py (setup and hold of dlxtp_1 at one point against independent batch decks) and signoff's arcs check, which finds the cell working at each setup and disturbed 30% short of it.
   * - R11
     - Six cells at two corners on two cores need about 19 minutes for constraint searches alone.
     - moderate
     - CI characterises the ring cells only, and prints each step's time.
     - .ci/run prints each step's time, and reports/ci.md holds the step times of a two-core run on a clean clone.
   * - R12
     - The shifted configuration reads build/netlists/tt_dvth_p30 while the writer wrote build/netlists/dvth_p30.
     - minor
     - One name for scenario and corner.
     - Not built yet (pending row liberty:tt_dvth_p30).

Second review (S1 to S5)
------------------------

These cases were found by reading the plan, and every figure in them (about 54 mV of NMOS shift in S1, 20.6 mV in S3, about 8% in S4) comes from that reading. None was simulated by the reviewers, and the project has not simulated them either, except where the last column names a run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Nothing reads the fit card but the report, so a ring under 0.2 V of reverse body bias (about 54 mV on NMOS and a different figure on PMOS) has no prediction, and the bridge shifts both polarities equally.
     - serious
     - The bridge will derive dVn and dVp from the fit card for a stated bias, characterise NMOS and PMOS shifts separately, and one unequal-pair ring prediction will be gated against a direct run.
     - Not built yet (pending rows stage:bridge and stage:ring).
   * - S2
     - A dlclkp_2 ring can power up with stage 1 holding 0 while CLK is high, which is a consistent dead state, and an initial condition in the bench hides it.
     - serious
     - The clock-gate ring will carry a start control that holds stage 1's CLK low until every latch has loaded GATE, with its load in the prediction, and a start-up run from the dead state.
     - Not built yet (pending row stage:ring).
   * - S3
     - Unseen lengths are mid-bin, while the fit misses most at the bin ends (20.6 mV at L = 0.200 um from the line through the ends).
     - serious
     - Unseen lengths will sit near both ends and the middle of each bin, a per-bin curvature term in 1/Leff will be tried, and a flavour that still misses goes on the pending list.
     - Not built yet (pending row stage:fit).
   * - S4
     - With K1 falling from 0.54 to 0.06 under the flipped Vbs sign, the fitted Vth change over 0.2 V is still within about 8% of the device's, inside the slope check's factor of 1.5.
     - serious
     - K1 from the card will also be compared within a factor of 1.5 with a separately coded regression of extracted Vth on sqrt(Phis - Vbs) and Vbs.
     - Not built yet (pending rows stage:fit and fault:vbs-sign).
   * - S5
     - With GATE falling just before CLK rises, dlclkp_2 can put a runt pulse on GCLK that ends low, which a rule judging the final value passes.
     - serious
     - Where the right answer is no output transition, the output must stay within 10% of the supply from its rail for the whole cycle (recipes.judge). This applies to dlclkp_2 GATE setup and hold now, and will apply to edfxtp_1 DE and dfrtp_1 removal when they are built.
     - tests/test_second_simulation.py scans points below the characterised setup in independent batch decks, finds a runt, and checks that our rule fails it while a final-value rule would pass it.
