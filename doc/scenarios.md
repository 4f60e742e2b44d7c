# Body-bias scenario

tt_vnb_m300 puts the NMOS body (VNB) 0.3 V below VGND and leaves the PMOS body (VPB) at VPWR. We do
not bias the body in the cell benches. Instead the bias is turned into a threshold shift per
transistor through the fit card, because that is the link between the fit and the cells.

Each NMOS gets dV = Vth(Vbs = -0.3 V) - Vth(Vbs = 0) from the card's cc record of its own model at
its own L and W, at Vds = VDD (1.8 V). Every PMOS gets dV = 0 without a lookup, since its bias does
not move. A transistor whose model has no published cc fit, or whose size lies in none of the
record's bins, stops the stage with its cell, instance and reason, and no other record stands in for
it.

## Checks

`kavth scenario` runs these checks, which fail the stage when missed.

| check | points | bound |
|---|---|---|
| card dV against direct dV | every distinct NMOS (model, L, W) of the eight extracted cells, swept in one circuit at Vds = 1.8 V with the body at -0.3 V and at 0 V, cc as in the device sweeps | 10% of the direct dV or 2 mV, whichever is larger |
| ring cells against the bridge | every delay arc of dlxtp_1, dlclkp_2, inv_1 and and2_1, at the bridge's report point and its two gate points | the bridge's change at the cell's W-weighted mean dVn (NMOS axis, dVp = 0) within 5% of the direct change or 0.5 ps, whichever is larger |

The direct run of the second check is the bridge's own circuit, loaded once per worker, with every
gate current source set to its instance's own dV from the card. The spread of dV over the cell's
NMOS is reported beside it. An arc that misses the second check stands on signoff/pending as an arc
row of plan scenario, and the stage fails unless its misses equal those rows.

## Output

The stage writes build/scenarios/tt_vnb_m300.json (the dV of every transistor by instance name, and
each cell's mean dVn and dVp and its spread), the per-instance netlists
build/netlists/tt_vnb_m300/CELL.sp of all eight cells, build/scenarios/tt_vnb_m300_run.json and the
report. `kavth scenario --out reports/scenarios.md` refreshes the committed one. The cells are not
run with the body really biased. The rings are, in the body-bias study of `kavth ring`, which sets VNB
0.3 V below VGND with no gate sources and compares that change with the Vth-only prediction.
