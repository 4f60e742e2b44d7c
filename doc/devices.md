# Device sweeps and threshold extraction

We sweep six models at tt and 25 C: the five flavours (sky130_fd_pr__nfet_01v8, nfet_01v8_lvt,
pfet_01v8, pfet_01v8_lvt and pfet_01v8_hvt) and sky130_fd_pr__special_nfet_01v8, which the cells
use. Each flavour gets Id-Vgs curves over L, W, Vds and Vbs, and four threshold definitions of the
BSIM3v3 chapter (section 3.5) are taken from every curve. The fit, the binning checker and the
body-bias scenario all read these thresholds.

## The sweep plan

kavth/plans/sky130.toml lists L, W, Vds and Vbs for each model. `kavth plan` writes it from the
kit's bins (kavth.device.cards reads every card that the combined tt corner includes) and from the
transistor sizes of the eight cells in the kit's cell netlist, so we regenerate it rather than edit
it.

Every kit L bin from the least length up to 8 um holds lengths at fixed shares of the bin, measured
in 1/L from its long end. No length sits on a bin edge, because a length on an edge belongs to one
card only. The selection lengths lie outside the training span, as the gate's edge lengths do,
because a scope that is exact through the three training lengths looks best between them.

| lengths | share of the bin in 1/L |
|---|---|
| training | 10, 50 and 90% |
| selection | 5 and 95% |
| gate | 2, 30, 70 and 98% |

Every W bin from the least width up to the 3 to 5 um bin holds two training widths, at 10 and 90% of
the bin in 1/W. A W bin that holds a cell's width gets a third training width at its geometric
middle, because a fit through the two end widths errs most in the middle of the bin.

| bias | training | selection | gate |
|---|---|---|---|
| Vds (V) | 0.05, 0.1, 0.3, 0.6, 0.9, 1.35, 1.8 | 0.45 | 0.075, 1.2, 1.6 |
| Vbs (V) | 0, -0.4, -0.8, -1.2 | -0.6 | -0.2, -1.0 |

The plan also holds 10 random points for every fitted bin (an L bin by a W bin) and definition. L is
uniform in 1/L and W uniform in the bin, Vbs is uniform over the plan's range, and Vds is uniform in
the definition's own band (0.05 to 1.8 V for cc, 0.05 to 0.1 V for gm_ext and dgm_peak, 0.9 to 1.8 V
for sqrt_sat). No drawn value repeats a training value. `kavth plan` draws them with a seed taken
from the model, the bin's edges and the definition, so adding a bin leaves the other bins' points
alone, and writes them into the plan like every other list.

A point's split says what the fit may use it for.

| split | points |
|---|---|
| train | training lengths at a training Vds and Vbs |
| selection | selection lengths at every bias, and training lengths at Vds = 0.45 V or Vbs = -0.6 V; used only to choose the fit's scope |
| gate | gate lengths, training lengths at another unseen Vds or Vbs, every transistor size of the eight cells at every bias, and the random points |

CI's plan (`ci`) is the least L bin of every model, at the widths of the W bins below 1 um and of
the bins that hold a cell's width, with the cells' own sizes, the random points of those bins and
every bias of the full plan.

## Sweeps

One circuit holds every device of a job, each with its own drain and body source, and one DC sweep
of the shared gate from 0 to 1.8 V in 1 mV steps gives all their curves. Sweep decks set reltol =
1e-5, abstol = 1e-14 and gmin = 1e-15, because at the default reltol one sample of drain current can
be far enough off to move dgm_peak by several mV on a long device.

A flavour's devices are split into jobs of at most 1000 devices by count alone, never by the number
of workers. A device's curve moves by round-off with the circuit it shares, so a split that followed
the core count would give a different fit on another machine. Each job parses the model library
once.

Voltages follow the chapter. Vbs is body minus source and negative under reverse bias for NMOS, and
PMOS curves are mirrored into the NMOS frame (every terminal voltage and the current change sign)
before anything else reads them, so one expression serves both polarities.

## Four definitions

| definition | Vth | used at |
|---|---|---|
| cc | Vgs where Id = 0.1 uA x W/L (drawn sizes) | every Vds |
| gm_ext | tangent at the gm peak extrapolated to Id = 0, minus Vds/2 | abs(Vds) <= 0.1 V |
| dgm_peak | Vgs at the peak of dgm/dVgs | abs(Vds) <= 0.1 V |
| sqrt_sat | tangent to sqrt(Id) at its steepest, extrapolated to zero | abs(Vds) >= 0.9 V |

Peaks are found by a least-squares parabola over 10 mV either side of the highest sample, because
three samples lock onto a single noisy step.

A curve that never reaches the cc current, or whose peak cannot be placed, gives that point no
value, and the point is listed in build/extract/failures.csv. The extract stage then fails unless
the count of such points, by flavour and definition, equals a row of signoff/pending measured on the
same plan (for example extract:sqrt_sat/pfet_01v8 on the full plan). A sweep that holds NaN stops
the stage. reports/vth_definitions.md gives the four definitions side by side and the points without
a value.

## Shift comparison

`kavth shift` compares the gate shift that every Vth shift in kavth uses (see Shifted cell netlists)
with an alter of the inner device's delvto, on one device per model. An alter replaces the value, so
the kit's own delvto is read once before any alter and the shift is added to it. The comparison is
in reports/vth_definitions.md.