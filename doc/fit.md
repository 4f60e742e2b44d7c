# Threshold fit

kavth.device.fit fits the threshold expression of the BSIM3v3 chapter (section 3.4) to every model
and definition of the device sweeps, in the chapter's voltage frame. The chapter's expression has the
body effect with K1 and K2, lateral doping NLX, the narrow-width terms K3, K3B and W0, roll-off, and
DIBL linear in Vds, and the higher scopes add terms beyond the chapter. The result is the fit card models/fitcard.json, which the body-bias scenario reads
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

## Expression

A record of models/fitcard.json gives Vth by one expression in the chapter's NMOS frame (Chapter 3,
Threshold Voltage Model, section 3.4). Vbs is body minus source, negative under reverse bias, and Vds
is positive. PMOS curves are mirrored before extraction, so a PMOS record takes the same signs and
its Vth is abs(Vth). Voltages are in V and sizes in um, and each key's suffix gives its unit
(V_per_V is V/V, um2 is um^2, none is a pure number).

L and W are the instance's drawn sizes. The record shortens L by its own fitted dl_um, not by the
kit's, and has no width offset. Every binned term P follows Eq. 3.5.5 with an extra 1/Leff^2 term
where the scope has one.

```
Leff = L - dl_um        Weff = W
P    = P0 + PL/Leff + PW/Weff + PP/(Leff Weff) + PL2/Leff^2

Vth  = VTH0 + K1 (sqrt(Phis - Vbs) - sqrt(Phis)) - K2 Vbs
     + K1 (sqrt(1 + NLX/Leff) - 1) sqrt(Phis)
     + (K3 + K3B Vbs) TOX/(Weff + W0) Phis
     - DVT0_VBI (exp(-DVT1 Leff/(2 lt)) + 2 exp(-DVT1 Leff/lt))
     - (ETA0 + ETAB Vbs) (exp(-DSUB Leff/(2 lt0)) + 2 exp(-DSUB Leff/lt0)) Vds
     - ETA2 Vds^2
     + CC vt ln(1/(1 - exp(-Vds/vt)))

lt   = sqrt(3 TOX Xdep) (1 + DVT2 Vbs)      Xdep  = sqrt(2 eps_si (Phis - Vbs)/(q NDEP))
lt0  = sqrt(3 TOX Xdep0)                    Xdep0 = sqrt(2 eps_si Phis/(q NDEP))
eps_si = 11.7 eps_0, vt = kT/q at 25 C (25.693 mV), TOX and Xdep in um
```

DVT0_VBI is DVT0 (Vbi - Phis) fitted as one number, so neither DVT0 nor Vbi is known alone. Phis is
taken as written in the record. The binned K1 multiplies the NLX term as well as the body term, and
the 1/Leff^2 term of ETA0 sits inside the DIBL exponentials like the rest of ETA0. ETA2 multiplies
Vds^2 alone, without the exponentials, and is subtracted. CC stands where the cc definition's
subthreshold term has n. We hold Phis - Vbs at 0.01 V or more and 1 + DVT2 Vbs at 0.05 or more,
which no Vbs from 0 to -1.2 V reaches.

| scope | binned by Eq. 3.5.5 | with a 1/Leff^2 term |
|---|---|---|
| A | none | none |
| B | VTH0 | none |
| C, D | VTH0, K1, K2, ETA0, ETAB | VTH0 |
| E | as C, and ETA2 | VTH0 |
| F | as E | VTH0, K1, K2, ETA0 |

NLX, DVT1, DVT2, DSUB, dl, W0, K3, K3B and DVT0_VBI are global to the record, and so is CC, which a
cc record has from scope D on (the other definitions go from C to E). A global term is P0 alone.

A record picks its bin by the drawn L and W, not by Leff. It takes the first of its bins with
lmin <= L < lmax and wmin <= W < wmax (edges from the bin's l_um and w_um, less 1e-9 um), so a size
on a shared edge belongs to the bin that starts there, and the record's greatest L and W are open.
The record holds only the kit bins that had training points, and a size outside them is refused.
The coefficients are in um (binunit 1), while the kit's cards set binunit 2.

| key | where it enters |
|---|---|
| constants.tox_nm | TOX (nm, so TOX = tox_nm/1000 um) |
| constants.ndep_per_cm3 | NDEP |
| constants.phis_V | Phis |
| dl_um, nlx_um, w0_um | Leff, NLX, W0 |
| dvt1_none, dvt2_per_V, dsub_none | DVT1, DVT2, DSUB |
| dvt0_vbi_V | DVT0_VBI |
| k3_V_per_V, k3b_per_V | K3, K3B |
| cc_vds_V_per_V | CC |
| vth0_V, k1_sqrt_V, k2_V_per_V, eta0_V_per_V, etab_per_V, eta2_per_V | P0 of VTH0, K1, K2, ETA0, ETAB, ETA2 |
| lP_um_U, wP_um_U, pP_um2_U, P_l2_um2_U (for P_U above) | PL, PW, PP and PL2 of P |

Global parameters sit under global and binned ones under each bin's parameters, each with a value
and a standard error, and only the value enters Vth. For example VTH0 of a bin at scope F is vth0_V
+ lvth0_um_V/Leff + wvth0_um_V/Weff + pvth0_um2_V/(Leff Weff) + vth0_l2_um2_V/Leff^2.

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
