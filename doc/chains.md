# Timed chains

We cut each ring open at its inverter's input and time the result as a chain. The chain keeps the
ring's instances and nets: xinv (inv_1), xstart (and2_1 with B held high), then xstage1 to xstage11
(dlxtp_1 D to Q, or dlclkp_2 CLK to GCLK). One more inv_1, xload, sits on the last stage's output as
its load, so stage 11 sees the same pin it drives in the ring. OpenSTA times the chain from the
written Liberty, ngspice runs the same chain as a transient, and the two delays must agree within
the specification's 10% for a whole timed path. OpenSTA also writes SDF for every timed chain and
reads it back.

kavth.ring.chain holds the chains (CHAINS) and writes their SPICE, Verilog and SDC, kavth.ring.opensta
runs the scripts under sta/ and reads what they print, kavth.ring.timed holds the transient and the
comparisons, and kavth.ring.chain_stage is the `kavth chains` stage.

| net | driven by | loads |
|---|---|---|
| in | the input (a source or an input port) | xinv A |
| n12 | xinv Y | xstart A |
| n0 | xstart X | xstage1 D or CLK |
| nK (K = 1 to 10) | xstageK Q or GCLK | xstageK+1 D or CLK |
| n11 | xstage11 Q or GCLK | xload A (and the output port n11 in Verilog, with no load) |
| nload | xload Y | nothing |

Wires carry no capacitance in either tool, as in the rings, so each net's load is the next pin.

## OpenSTA

A chain is written as a structural Verilog module (latch_chain or clock_gate_chain) with the
stages' constant pins on 1'b1 and the supplies left to the Liberty's pg_pins. The SDC sets the input
slew to 40 ps (20% to 80%), a load of 0 on the output port and an input delay of 1 ns.

The latch chain needs a clock. With GATE on a constant, OpenSTA leaves the latches' D to Q arcs out
of its graph, and with every GATE on 1'b1 it finds no path from in to n11 at all. So every GATE is on one clock port, gate, with a
period of 20 ns and a high phase of 10 ns, and the input is launched 1 ns after the rising edge. The
edge then reaches each latch's D while the latch is open, and OpenSTA carries it on by time
borrowing. It reports the path in pieces, one ending at each stage's D and a last one at the
output. Each piece after the first must start at the previous piece's endpoint with exactly that
arrival given to the startpoint. A piece that starts from GATE opening instead would mean that the
chain's edge was lost, and the stage stops there. The clock-gate chain needs no clock, because CLK
to GCLK is a combinational arc, so its path is one unconstrained piece from in to n11.

We use the maximum path only. At an open latch the earliest arrival at Q comes from GATE, not from D.

The scripts are run as `sta -no_init -no_splash -threads 1 -exit SETTINGS.tcl`, where the settings
file sets liberty, library_name, verilog, top, sdc, endpoints and sdf and then sources the script.

| script | does |
|---|---|
| sta/chain.tcl | the procedures both scripts share: read the chain, and report the max path to every endpoint for each input edge, between `kavth path EDGE ENDPOINT` and `kavth end` |
| sta/time_chain.tcl | times the chain, then writes SDF with `write_sdf -digits 6 -no_timestamp` and puts a comment naming itself on the file's second line |
| sta/read_sdf.tcl | reads the chain and the SDF in a new process, reports what was left unannotated, and times the chain again |

Every line OpenSTA prints is read. A line holding the word warning or error, a missing path, a
violated slack or a line of no known form stops the stage with the line quoted, as do a nonzero
exit and a run longer than 300 s.

## Transient

Each chain runs once on each netlist set: the extracted cells (build/extracted) for the nominal
library and build/netlists/tt_dvth_p30 for the shifted one. In the transient every GATE and the
and2_1's B sit on VPWR. The input starts high, so that every clock gate starts with CLK low and its
latch loads GATE. If CLK started high, the latch's state would be left to the operating point, and
it could land in the ring's dead state. The input falls at 0.5 ns and rises one ring period later
(6.42 ns for the latch chain, 3.47 ns for the clock-gate chain). The run stops one more period
after that. Each edge is a straight ramp of 40 ps between 20% and 80%, built by the cell benches'
PWL writer from the library's own thresholds. The deck sets `.temp 25`, 1.8 V, the characterisation's
solver options and a 1 ps maximum step, and the run is one job of the pool, cached by its deck.

A run fails when it does not start from the input high and every other net low (within 10% of the
supply), or when any net, in the window of an input edge, crosses 50% other than once in its
expected direction, crosses back, or does not reach within 10% of its rail before the next edge.

## Checks

| check | limit |
|---|---|
| OpenSTA's delay, in to n11 at 50%, against the transient's, each chain, library and input edge | 10% of the transient's |
| SDF read back: no warning or error, every cell arc, net arc and timing check annotated | none unannotated |
| chain delay timed again from the SDF against the first timing | 1 ps |

The per-stage comparison takes each instance's delay from OpenSTA's arrivals at its input and
output pins and from the transient's 50% crossings at the same nets. It is reported, not gated.

The four SDF samples under sta/sdf (latch_tt.sdf, latch_tt_dvth_p30.sdf, clock_gate_tt.sdf and
clock_gate_tt_dvth_p30.sdf) are copies of a run's files, made with `kavth chains --samples
sta/sdf`. tests/test_chains.py reads each back with the committed libraries.

The tests hold xinv's OpenSTA fall delay for a rising input to a bilinear lookup of inv_1's
cell_fall table coded in the test, at the 40 ps input slew and the and2_1 A pin's fall capacitance (both off
the table's grid). They agree within 1e-4, and cell_rise at the same point is 72% larger, so a
swapped edge or a factor of 2 fails. An SDF with one arc made 50 ps slower moves the read-back delay
by exactly 50 ps, which shows that the read-back times the annotated values and not the library's.

## Calling the stage

`kavth chains [--out FILE] [--samples DIR]` reads build/liberty (both libraries), build/extracted
and build/netlists/tt_dvth_p30, and writes build/chains: each chain's chain.v and chain.sdc, a folder
for each library with the OpenSTA settings, logs and SDF, the chain netlists under netlists/, and
chains.json. The report goes to build/chains/chains.md unless `--out` names another file
(`--out reports/chains.md` refreshes the committed one). `kavth all` runs it after the ring stage.
The stage fails, after writing its report, when any delay or read-back check misses.
