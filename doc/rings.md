# Rings

We build two ring oscillators from the cell netlists and run them directly in ngspice. Each ring is
11 identical stages, one inv_1 for the single inversion, and one and2_1 between the inverter and
stage 1 whose B input is the start signal START. The latch ring's stage is dlxtp_1 (D to Q, GATE
tied to VPWR, so the latch is a buffer), and the clock-gate ring's stage is dlclkp_2 (CLK to GCLK,
GATE tied to VPWR). The wires carry only the pins' capacitance, as in the extracted cells, so each
net's load is exactly the input pin of the next instance. On silicon START must be held low until the
supply has settled and then raised. With START tied high, the clock-gate ring can power up in its
dead state and stay there.

| ring | stage | stage input, output | tied | nominal period (extracted netlists) |
|---|---|---|---|---|
| latch | sky130_fd_sc_hd__dlxtp_1 | D, Q | GATE on VPWR | 6.42 ns |
| clock_gate | sky130_fd_sc_hd__dlclkp_2 | CLK, GCLK | GATE on VPWR | 3.47 ns |

kavth.ring.netlist holds the rings (RINGS) and writes their netlists, and kavth.ring.bench runs
them.

## Loop and netlist

The loop is walked in this order. Net n0 is stage 1's input, nK is stage K's output, and n12 is the
inverter's output.

| instance | cell | input pin, net | output pin, net |
|---|---|---|---|
| xstage1 | stage | CLK or D, n0 | GCLK or Q, n1 |
| xstageK (K = 2 to 11) | stage | CLK or D, nK-1 | GCLK or Q, nK |
| xinv | inv_1 | A, n11 | Y, n12 |
| xstart | and2_1 | A, n12 | X, n0 |

START drives only the and2_1's B pin. The supplies are the nets vpwr, vpb, vgnd and vnb, so that a
body run can move VNB or VPB alone.

`write_ring(ring, netlists, out)` takes one netlist for each cell ({cell: path}) and writes a
top-level block: each cell's subcircuit copied as given, under a comment with its file name and
SHA-256, and then the 13 instances. Every instance of a cell uses the same subcircuit, and nothing
carries m=, so a shifted netlist (build/netlists/SCENARIO/CELL.sp, uniform or per instance) is used
exactly as the cells were characterised. The block holds no source. A cell with no netlist, a
missing file, a netlist that defines another cell, a transistor with m= and ports the ring cannot
wire all stop the writer with the ring and the cell named.

## Direct runs

A direct run is one job in the pool: one circuit load, one library parse, one transient, with its
own worker process and run folder. The deck (kavth/spice/decks/ring_bench.sp) sets `.temp 25`, the
tt corner's 1.8 V on VPWR and VPB, VGND and VNB at 0 V, and the characterisation's own solver and
tolerances (KLU, gear, reltol 1e-3), so that the rings and the library simulate alike. START is a DC
source at 1.8 V from t = 0.

The run starts from an initial condition given by `.ic`, not by `uic`. ngspice holds the `.ic`
nodes during the operating point and releases them when the transient starts, so every internal
node of the cells begins consistent with its inputs. The default state is all_low: every stage's
input and output low and the inverter's output high. The and2_1 then drives n0 high against the
held value, and the first edge leaves as soon as the transient starts. With the clock gate's CLK low
in every stage, each latch loads GATE, so this state is never the dead one.

| setting | value |
|---|---|
| length | 12 expected periods (`tran 0.1p STOP 0 1p`), the expected period being the ring's nominal one unless the caller gives its own |
| maximum step | 1 ps at every shift |
| measured node | n0, rising crossings of 50% of the supply |
| frequency | inverse of the mean of periods 4 to 9 |

A run fails, naming the ring and the label, when any of these holds:

- It has fewer than 9 full periods after START is high.
- One of periods 4 to 9 has other than one falling 50% crossing, or does not pass both 10% and 90%
  of the supply (a runt or a glitch).
- Periods 4 to 9 spread by more than 1% of their mean, so the ring has not settled.
- Their mean is not within a factor of 1.5 of the expected period (a ring carrying three edges, or a
  wrong expectation).
- ngspice reports the run as failed.

Every run is cached by its rendered deck (which carries the ring netlist's SHA-256, and the ring
netlist carries each cell's), the ngspice version, the model library's hash and the source of every
kavth module the measurement reaches. The label is left out of the key, so the same circuit under
another label costs nothing. A failed run is never cached.

`body = {"VNB": -0.3}` runs the ring with VNB 0.3 V below VGND. Each entry is a body's offset from
its own rail (VNB from VGND, VPB from VPWR). A body run takes the nominal netlists, and a netlist
carrying gate shifts is refused, since the study compares a real body bias with the shift it stands
for. The study is reported, not gated, so CI's `kavth all` leaves these two runs out to keep its
time. `kavth ring --body-study` and `kavth all --full` run them, and the committed report comes from
such a run.

## Dead-state bench

The clock-gate ring has a dead state. If stage 1's latch holds 0 while its CLK is high, its GCLK
stays low, every later GCLK is low, the inverter's output is high and the and2_1 holds CLK high.
Nothing moves. The bench sets exactly that state with `.ic` and runs two cases from it.

| case | START | length | must |
|---|---|---|---|
| dead_held | high from t = 0 | 30 ns | stay still: every loop node and stage 1's storage node within 10% of the supply of one rail for the whole run |
| dead_released | low until 2 ns, then high in 10 ps | 2 ns plus 12 expected periods | run: the checks of a direct run, on the crossings after 2 ns |

The released case lasts longer than 30 ns because 28 ns holds only about 8 periods of the extracted
clock-gate ring, and the frequency needs 9. Both cases also check that the run starts from the state
it was given (every set node within 10% of the supply of its level at t = 0), so a wrong node name
cannot pass as a still ring.

The latch ring has no dead state, because a transparent latch with GATE high is a buffer. Its bench
runs the ring from all_low, all_high and alternating (n0 low, n1 high, and so on, 11 edges at once)
with START high from t = 0, and each must run.

The bench judges every case before it reports, and raises with the ring and every failing case
named.

### Storage node

The kit's schematic calls the latch output of dlclkp_2 a_643_307#, and the extracted netlist keeps
the name without the #. We found it by tracing GCLK back through the extracted dlclkp_2 netlist
(build/extracted). GCLK is driven by an inverter (X7, X8, X12, X15) from a_957_369, and a_957_369 is a NAND of CLK and
a_643_307: two PMOS from VPWR gated by CLK (X13) and a_643_307 (X1), and two NMOS in series to VGND
gated by a_643_307 (X5) and CLK (X9). So GCLK = CLK & M with M on a_643_307. a_643_307 itself is an
inverter (X17, X20) of the latch node a_477_413, and feeds back into the latch through X18 and X19.
tests/test_ring_netlist.py checks that structure on the extracted fixture.

## Calling the benches

| call | returns |
|---|---|
| `RINGS[name].loop` | the 13 instances from xstage1 to xstart, each (name, cell, input, output, net_in, net_out) |
| `write_ring(ring, netlists, out)` | the path written |
| `direct_run(ring, netlists, label, periods=12, expected_period_s=None, body=None, state="all_low", cache_dir="build/cache", ...)` | one run's record (below) |
| `direct_runs(requests, cache_dir="build/cache", ...)` | the records of several runs side by side, in request order; a request is a dict of direct_run's arguments |
| `dead_state_bench(ring, netlists, label="dead state", expected_period_s=None, periods=12, cache_dir="build/cache", ...)` | each case's verdict, figures and cost, or an error naming every failing case |

A ring is a name of RINGS or a Ring. The record of a direct run holds these fields.

| field | contents |
|---|---|
| ring, label, state | what was run |
| frequency_hz, period_s | inverse of the mean of periods 4 to 9, and that mean |
| periods_s | every full period found, from the first rising crossing of the node |
| spread | largest departure of periods 4 to 9 from their mean, as a share of it |
| node | the measured node (n0) |
| periods, expected_period_s, stop_s, max_step_s | the run's length and step |
| body_v | VNB and VPB in V |
| stats | library parses, analyses, CPU seconds of parsing, of solving and of the whole job, wall seconds, whether the cache served it, the worker's process id |
| batch_wall_seconds | wall time of the whole batch the run was part of |

## Prediction and inversion

kavth.ring.predict walks the loop twice, once with a rising and once with a falling edge entering
stage 1. At every instance it reads the arc's delay and output slew from the nominal library
(build/liberty/kavth_sc_hd__tt_025C_1v80.lib) at the instance's own input slew and load, where the
load is the next instance's input capacitance for that edge. For a shift the bridge's change is
added, read along the NMOS and PMOS axes at the instance's own dVn and dVp. The input slew of each
instance is the output slew of the one before it, so the walk is repeated until no slew moves by
more than 0.01 ps, for at most 20 passes, and a ring that has not settled by then fails. The period
is the sum of all 26 delays. The and2_1 is timed from A with B high, and its delay is part of every
period.

Under tt_vnb_m300 every instance is read at its cell's W-weighted mean dVn from the fit card, with
dVp = 0. The ring's direct run for that case uses the netlists of build/netlists/tt_vnb_m300_direct,
in which every transistor carries its directly extracted dV, so a card whose body effect is wrong
cannot agree with itself.

The relative inversion solves the predicted f(dV)/f(0) = f/f0 for a uniform dV (both polarities) by
Brent's method over the bridge's knots (-40 to +60 mV). f0 is the same ring's nominal reading, in
the gates the direct nominal run and on silicon a reference ring or the same ring before stress. A
reading outside the range fails with its distance from it, and nothing is extrapolated. The absolute
inversion solves the predicted f(dV) = f with no f0 and is only reported.

| gate (CI fails on a miss) | bound |
|---|---|
| predicted frequency against the direct run, both rings at 0 and +30 mV | 10% |
| predicted relative change from nominal against the direct one, both rings at +30 mV | 10% of the change |
| planted +30 mV recovered by the relative inversion, both rings | 5 mV |
| tt_vnb_m300 relative change, card dVn through the bridge against the direct run at direct dV | 10% of the change |

The change gates are what catch a predictor that ignores the shift (the frequency is then only about
5% off, inside the first bound) or that reads the PMOS axis with the wrong sign.
tests/test_ring_stage.py applies each as a patch (tests/faults/ring_ignores_shift.patch and
ring_pmos_sign.patch) to a copy of the predictor and finds the change gate failing on both rings.

## Results

The figures of both rings, with the run that made them, are in reports/rings.md.
tests/test_ring_bench.py holds one clock-gate run of 10 periods to ngspice's own `meas` in the same
circuit. In a run of the same case outside the test (commit 455ba84), the mean of periods 4 to 9
agreed with `meas` to the 7 significant digits that `meas` returns, and the 4th rising crossing
within 1.4 fs.
