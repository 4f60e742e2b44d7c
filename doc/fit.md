# Threshold fit

kavth.device.fit fits the threshold expression of the BSIM3v3 chapter (section 3.4) to every model
and definition of the device sweeps, in the chapter's voltage frame. The expression has the body
effect with K1 and K2, lateral doping NLX, the narrow-width terms K3, K3B and W0, roll-off, and DIBL
linear in Vds. The result is the fit card models/fitcard.json, which the body-bias scenario reads
for the dV of every transistor.

## Parameters

Phis is not fitted. It is held at the chapter's surface potential 2 Vtm ln(NCH/ni), with NCH the
card's ndep (1.7e17 cm^-3 on every card, which gives 0.836 V at 25 C). A free Phis trades against K1
inside one L bin, and the fitted K1 then follows round-off in the thresholds.

Six parameters enter nonlinearly (NLX, DVT1, DVT2, DSUB, a length offset and W0). lmfit varies them
from a fixed list of starting points within bounds. The parameters that enter linearly are solved by
ridged least squares inside every residual, with a small fixed ridge on the DIBL coefficients. The
body-effect term stays finite for any Vbs the data hold, so a wrong sign gives a wrong value rather
than a crash. Parameter names carry their units (eta0 is in V/V).

Note that most published fits end with one or more nonlinear parameters on an end of its range, the
length offset on its upper end of 0.06 um in nearly all of them. Such a value is set by the range, and
its standard error in the card means nothing. The binned linear terms take up the rest, and the
gate set judges the card as written. reports/fit.md lists every parameter that ends on a bound.

## Scopes

The kit's models are binned and Vth curves inside a bin, so one smooth expression per model cannot
follow them. The fit therefore tries a ladder of scopes, each adding to the one before.

| scope | adds |
|---|---|
| A | one set of parameters for the whole model |
| B | VTH0 binned per kit bin by Eq. 3.5.5 |
| C | K1, K2, ETA0 and ETAB binned, and a 1/Leff^2 term on VTH0 in each bin (beyond the chapter) |
| D | the cc definition's own Vds term, n vt ln(1/(1 - exp(-Vds/vt))) (cc only, beyond the chapter) |
| E | a Vds^2 DIBL term in each bin (beyond the chapter) |
| F | 1/Leff^2 terms on K1, K2 and ETA0 in each bin (beyond the chapter) |

Every scope is fitted on the training points. The one with the least worst error on the selection
set is published, the simpler one on a tie. The published scope is then judged on the gate set, so
the published error is never the figure that chose it. A fit whose worst gate error passes 10 mV is
left out of models/fitcard.json and stands on signoff/pending with that error. The card names each
record's scope and marks every term that goes beyond the chapter.

Every figure of the card is computed from the card as written and read back, so a slip in writing or
reading a parameter shows up as an error in Vth. reports/fit.md gives the worst gate and selection
error of every scope for every model and definition, the published fits and what is left out.

## Full fit and CI's refit

`kavth fit --full` fits the full plan. It writes the card, build/fit (floor, errors, misses and
checks) and tests/cases/fit_ci_vth.csv, which holds CI's points cut from the full run for the refit
test. It fails unless its misses equal the definition rows of plan full on signoff/pending.

In CI, `kavth fit` refits the least L bin of every model at the scopes the card publishes. The refit
is written as a card, read back and held to 10 mV on its gate set and to within 10 mV of the
committed card. A fit that the card leaves out is neither refitted nor used by any later stage.

## Parameter checks

A good fit can still hide wrong parameters, because the fit can absorb a wrong term. Three checks
hold each published cc fit at one named device per model to a figure taken straight from the sweep,
each within a factor of 1.5.

| check | card | sweep |
|---|---|---|
| body_slope | dVth/dVbs at Vbs = 0, Vds = 0.05 V | (Vth(-0.2 V) - Vth(0)) / -0.2 V |
| dibl_slope | (Vth(1.8 V) - Vth(0.05 V)) / 1.75 V at Vbs = 0 | the same from the sweep |
| k1 | K1 at the device | K1 from a separately coded regression of Vth on sqrt(Phis - Vbs) and Vbs, Vbs = 0 to -1.2 V, Vds = 0.05 V |

The named devices lie in the bins that CI refits, so all three checks run on every landing. The k1
check is the one that catches a flipped Vbs sign, because a flipped fit still passes the gate and
the slope check.
