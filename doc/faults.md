# Planted faults

Each fault that the specification names is a patch in tests/faults/ and a [[fault]] entry of
signoff/kavth.toml. signoff applies the patch to a copy of the project and its build, and the copy
must then fail a check through a value outside its tolerance. The check is either signoff's own
after a rebuild (`./kavth.sh run STAGE` runs one stage after the set-up) or a named test of ours.
The first lines of every patch say that it is a deliberate test bug and list what it makes fail,
with the figures of the run on a patched copy.

| fault | patch | caught by |
|---|---|---|
| latch_length | transistor X4 of dlxtp_1 (the D side of the D to Q path) at twice its drawn length in our benches | signoff's arcs check after the nominal dlxtp_1 and the library are rebuilt, because signoff simulates its own extraction of the real layout |
| pmos_polarity | the gate-shift convention gives the PMOS shift the NMOS orientation | tests/test_shift.py, where each PMOS cc threshold moves by about -30 mV instead of +30 mV; the bridge's direction check and its change against a plain ngspice deck fail too |
| vbs_sign | the fit's body-effect term takes sqrt(Phis + Vbs) | the refit's k1 check (tests/test_fit.py), where K1 falls to 0.020 to 0.053 of the regression |
| dibl_units | the card reader takes ETA0 in mV/V as V/V | the refit's read-back gate error and its DIBL slope check |

The fit alone cannot catch vbs_sign, because it absorbs the flip and keeps its gate errors within 10
mV.

Two more patches test the ring predictor. They are not faults of the specification's list, so they
have no [[fault]] entry. tests/test_ring_stage.py applies each to a copy of kavth/ and runs the
ring gates on the committed case tests/cases/ring_case.json.

| patch | fault | caught by |
|---|---|---|
| ring_ignores_shift | the predictor returns the nominal table value at every shift | the change gate on both rings, while the +30 mV frequency row still passes |
| ring_pmos_sign | the predictor reads the bridge's PMOS axis with the wrong sign | the change gate on both rings |
