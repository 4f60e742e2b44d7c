# Cell characterisation

We characterise eight cells at tt, 1.8 V and 25 C on the C-only extracted netlists that
`signoff extract signoff/kavth.toml` writes into build/extracted: the four the rings are made of
(sky130_fd_sc_hd__dlxtp_1, dlclkp_2, inv_1 and the rings' start gate and2_1) and four flops
(dfrtp_1, sdfxtp_4, dfxbp_1 and edfxtp_1). kavth never edits the extracted netlists. The records go
to build/char/SCENARIO, one a cell with the hash of the netlist it was made from, and the Liberty
writer refuses a record whose netlist has changed since.

## Tables

Delay and slew thresholds are read from the header of the kit's tt Liberty (50% for delay, 20% and
80% for slew, derate 1.0). Input edges are straight ramps, which is also what signoff drives. Every
table starts from the kit's own index points. Midpoints between index points are then simulated, and
a point is added where bilinear interpolation misses by more than 2.5% and 1 ps. That is half the
bound of 5% or 2 ps, because a point between grid points can sit where the errors of both axes add.
Delay, slew and energy tables refine for three rounds at most.

Setup, hold, recovery, removal and pulse-width tables gain points by the same rule, for six rounds at
most, because the pushout rule makes a flop's setup fall steeply and convexly with the clock slew.
On dfrtp_1 D (rise) it falls from 76 ps at 0.01 ns to 2 ps at 0.5 ns, and one interval cannot follow
that curve. A search between index points starts from the table
found so far, 5 ps either side, and the kit's own points are bisected over the whole bracket. The
tables of one timing group share their index, so a clock's high and low pulse widths are refined
together. reports/cells.md gives each table's points and its last round.

| figure | bench |
|---|---|
| delay and transition | the related pin toggles twice with the other inputs held; dlxtp_1 GATE to Q sets D while GATE is low |
| setup and hold | bisection (20 steps at most, stopping at 0.5 ps); the relaxed end must pass and the tight end fail before it starts; the output carries the kit's second load index of the cell's first delay table |
| pulse width | the same search on the pulse's 50% width; a pulse narrower than its ramps is a runt with the same 50% crossings |
| capacitance | charge from the pin's source over the swing, at the kit's second slew point |
| leakage | supply current of each state after 200 us with gmin = 1e-15, read twice to show it has settled |
| internal energy | supply energy over the edge's window, less the leakage of the state the window ends in and, on a rising output, C V^2 |

At the shifted scenario a search starts from the nominal result instead of bisecting (see Shifted
cell netlists, section Shifted library).

## Energy windows

An energy window opens where the input ramp starts and closes 1.5 ns plus 6e4 s/F times the load
after the ramp has ended, because the latches keep drawing supply current for a while after the
ramp. At the window's end the supply current must have fallen to 1e-3 of its peak plus 1 nA, and the
output must sit within 10% of a rail, or the point fails. Neighbouring slew rows of an energy table
may differ by at most twice the steeper neighbouring slope times the slew step, plus 0.5 fJ, so a
window that closes inside a slow ramp fails the build.

## Pass rules

A flop-style point passes when the output reaches its new value with its delay at most 10% above the
relaxed delay. For dlxtp_1 D against GATE falling, Q must still hold the new value after GATE has
closed and D has gone back, and its D to Q delay must stay within 10%. Where the right answer is no
output transition (dlclkp_2 with GATE low at the CLK edge, or a latch that must hold), the output
must stay within 10% of the supply from its rail for the whole cycle, so a runt pulse on GCLK fails.

## Flops

A flop holds an arbitrary value at the operating point, so every flop run first stores a known one
with a clock pulse and only then moves the pins under test. The CLK to Q arc (and CLK to Q_N on
dfxbp_1) stores 0, sets D while CLK is low and measures the output on the next two rising edges,
once each way. Where the other inputs leave a choice, each output edge is measured in every side
state the arc allows, and each table takes its greatest value over them (delay, slew and energy
alike). The slowest state changes along the grid, and its own slew would jump where it does.

| arc | side states |
|---|---|
| sdfxtp_4 CLK to Q | D with SCE low and SCD at 0 and at 1, SCD with SCE high and D at 0 and at 1 |
| dfrtp_1 RESET_B to Q (clear) | 1 stored, with CLK and D at every level |
| every other flop arc | one (RESET_B high, DE high) |

A constrained point passes when the output takes the value it must store, reaches its rail and stays
there, with its delay at most 10% above the relaxed delay. Where no transition is right, the output
must stay within 10% of the supply from its rail from the end of the storing pulse to the end of the
run.

| constraint | bench | right answer |
|---|---|---|
| D, SCD setup | the pin moves x before CLK rises, with the opposite value stored | Q takes it |
| D, SCD hold | the pin moves x after CLK rises, with its new value stored | Q takes the value the pin had at the edge |
| RESET_B recovery | RESET_B is released x before CLK rises, with D high | Q takes 1 |
| RESET_B removal | RESET_B is released x after CLK rises, with D high | Q stays at 0 (no transition) |
| SCE, DE setup and hold | the select pin moves x before (setup) or after (hold) the edge, searched storing 1 and storing 0, the worse written | Q takes what the select level at the edge passes, where the other input and the stored value carry the opposite; DE low passes nothing, so Q keeps its value (no transition) |
| CLK high, CLK low | a pulse of width x that must store D, searched with D at 1 and at 0, the worse written | Q takes D at the rising edge |
| RESET_B low | a pulse of width x with 1 stored, searched with CLK low and high, the worse written | Q clears and stays clear |

The leakage states of a flop are every level of its inputs with either value stored (RESET_B low
allows 0 only): 12 states on dfrtp_1, 32 on sdfxtp_4, 8 on dfxbp_1 and 16 on edfxtp_1. Capacitance
and input energy are taken with 0 stored, CLK low and, on sdfxtp_4, SCE low, so the output holds. A
flop input's energy window stays open 6 ns after its ramp, because a node that settles through a
device in subthreshold draws a current that falls only as 1/t.

## Committed libraries and CI's sample

liberty/ holds both libraries with all eight cells. Each is made by a full build,
`.venv/bin/kavth all all` (every cell at both scenarios, both libraries and the bridge), and copied
from build/liberty. CI runs `kavth all`, which characterises only the ring cells and writes
libraries that carry the flops from liberty/. Each carried cell group is copied as it stands, with
the templates it names, and a carried cell missing from the committed library stops the stage.
`kavth liberty --carry` does the same for one library. signoff's [[rebuilt]] check then holds CI's
ring cells to the committed ones within 1%, and signoff judges the committed tables of the flops
against its own fresh runs at both corners. After a change that moves a flop's tables, run the full
build and commit both libraries.

The ring cells' constraint tables are carried as well. Refining those of dlxtp_1 and dlclkp_2 took
8,393 CPU seconds at both scenarios in the full build of reports/performance.md, about 70 minutes on
CI's two cores. CI searches them afresh at the kit's index points alone (`kavth characterise
--carry`), starting from the carried nominal table at the shifted scenario as the full build does,
and `kavth all` holds every such point to the committed table within 1% or 0.5 ps, the tolerance of
[[rebuilt]].

An arc whose model misses stands on signoff/pending as arc:CELL/SCENARIO/RELATED->PIN/TIMING_TYPE,
and the liberty stage leaves it out of that scenario's library and says so. Today that is sdfxtp_4's
SCE setup_rising in both libraries. At tt a batch deck 1 ps outside kavth's setup finds CLK to Q
0.1 ps past the pushout limit. The tt_dvth_p30 search starts from the tt value, so that arc is left
out with it although it was not measured. Between index points every other constraint table of both
libraries met the refinement rule at each probe of its last round, and tests/test_between_points.py
holds four points between index points to 5% or 2 ps against a fresh search.

Both libraries carry the kit's full cell names, pg_pin groups, an ff group on every flop, a latch
group on dlxtp_1, the clock_gating_integrated_cell attribute (latch_posedge) and a statetable on
dlclkp_2, and timing_type and timing_sense on every arc. reports/cells.md gives each cell's worst
arc against signoff's own runs at both corners.