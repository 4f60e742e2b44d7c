# Shifted cell netlists

A Vth shift in kavth is a change of abs(Vth), dVn on every NMOS and dVp on every PMOS, and a
positive value makes both polarities slower. kavth/plans/scenarios.toml names each scenario. A
uniform scenario gives one shift per polarity (tt_dvth_p30 raises abs(Vth) of every transistor by 30
mV), and a body-bias scenario gives every transistor its own dV from the fit card (see Body-bias
scenario). The scenario's name is also the name of its signoff corner, so signoff's
`build/netlists/{corner}/{cell}.sp` finds what `kavth netlists` writes.

## Gate shift

The specification asks for delvto where the model accepts it. The kit wraps each transistor in a
subcircuit whose inner device already carries its own delvto, and the subcircuit takes no delvto
from its instance line. So on sky130 every shift, in device sweeps, cells and the bridge alike, is a
shift of the transistor's own gate.

`kavth netlists` writes each cell's extracted netlist with every transistor's gate moved to an
internal net, a 10 ohm resistor from the external gate to it, and a current source of dV/10 ohm
across the resistor.

| device | internal gate |
|---|---|
| NMOS | external gate - dVn |
| PMOS | external gate + dVp |

This is the Norton form of a series gate source. We avoid the voltage source itself because ngspice
holds its branch current to abstol, and at the leakage runs' 1e-16 A that makes each leakage state
take many minutes. A gate draws only displacement current, so the resistor adds at most that current
times 10 ohm (1.8 mV for a few ps while 1 fF charges by 1.8 V in 10 ps). The resistor is not made
smaller, because at 1 ohm the operating point's gmin and source stepping fail under the leakage
runs' gmin of 1e-15 S and the leakage comes out wrong (Design review, Found while building).

Every written netlist is compared card by card with the extracted one, and any other difference is
an error. tests/test_shift.py runs the writer on one transistor of every model the cells and the
sweeps use and finds each cc threshold moved by +30 mV within 0.5 mV.

## Shifted library

The shifted library kavth_sc_hd__tt_025C_1v80_dvth_p30 is characterised on these netlists, and
signoff/kavth-shift.toml simulates the same netlists at corner tt_dvth_p30. Each constraint search
at the shifted scenario starts from the nominal result of the same table entry with a bracket of 20
ps either side, widens an end by 20 ps at a time until the relaxed end passes and the tight end
fails, and then narrows by regula falsi to 0.5 ps.

A gate offset also raises the gate-drain voltage that drives the off devices' GIDL, which a true
threshold change would leave alone. The shifted library's leakage is therefore not a threshold-only
figure, and it rises rather than falls. For and2_1 with both inputs low the committed libraries give
3.14 pW at +30 mV against 2.72 pW at 0 mV. tests/test_second_simulation.py holds that leakage, taken
through kavth's current sources, to a plain deck with series voltage sources.