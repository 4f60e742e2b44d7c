# Delay over Vth (the bridge)

kavth.cell.bridge turns the characterised tables into delay and slew as functions of dVn and dVp. It
loads each cell's netlist with its gate shifts written at 0 mV, once per worker, and moves the
current sources by `alter` along three lines: the NMOS axis (PMOS at 0 mV), the PMOS axis and their
diagonal, at knots of -40, -20, 0, +20, +40 and +60 mV.

At each point of a reduced slew and load grid the bridge stores the change of every delay and slew
from the same circuit's 0 mV knot. A shifted table is the full nominal table plus that change, PCHIP
along the shift and bilinear over slew and load. We store changes rather than whole tables because
the reduced grid alone would miss the delay between its points by far more than the gates allow. The
reduced grid starts from the kit's first, third, fifth and last index points and gains midpoints
where the bilinear change at the +60 mV knots misses by more than 2.5% and 0.25 ps (half the change
gate's bound), for at most 5 rounds.

A pair of shifts is N(dVn) + P(dVp) + X(c). N and P are the two axes, and X = D - N - P is the
interaction measured on the diagonal D, taken at the shift both polarities share (c is the smaller
magnitude with their sign when both have the same sign, and 0 otherwise).

## Gates

The gates fail the stage when missed.

| gate | points | bound |
|---|---|---|
| against direct runs | dVn, dVp of (+10, 0), (+30, 0), (+50, 0), (0, +10), (0, +30), (0, +50), (+30, +30) and (+30, +10) mV, at two slew and load points off both grids, every delay table | delay within 5% or 2 ps of the direct run, and change within 5% of the direct change or 0.5 ps, whichever is larger |
| against the shifted library | (+30, +30) mV at every grid point of the tt_dvth_p30 tables | the same |
| direction | +20 mV on each axis | each axis slows the arc; at the largest load the PMOS axis slows the rise more than the NMOS axis, and the NMOS axis the fall more than the PMOS axis |

Slews are compared and reported but not gated. reports/bridge.md holds the sensitivity in ps per mV
for every arc, edge and polarity, the worst-case and best-case change at +30 mV, the gates' least
margins with their points, and the cost of its run.
