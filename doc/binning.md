# Bin edges

Each card of the kit serves one range of L and W, and Eq. 3.5.5 of the BSIM3v3 chapter gives its
binned VTH0 as VTH0 + LVTH0/Leff + WVTH0/Weff + PVTH0/(Leff Weff). `kavth binning` checks how
smoothly the threshold passes from one card to the next, and `kavth all` runs it after `shift`.

For the five flavours and special_nfet_01v8 the checker places two devices at every edge that two
bins share, 0.05% of the edge size below and above it, with the other size at the geometric middle
of the range both bins cover. It takes cc and gm_ext at Vds = 0.05 and 1.8 V and Vbs = 0 and
-1.2 V (gm_ext at 0.05 V only), and puts each simulated step beside the step that Eq. 3.5.5
predicts from the two cards' VTH0, LVTH0, WVTH0 and PVTH0, each card with its own Leff and Weff.
Inside every bin it simulates seven more lengths, evenly spread in 1/L, and reports the largest
departure of the threshold from the straight line in 1/Leff between the two edge values. Each model
is one circuit with one library parse, so the stage is six jobs.

The kit's cards set binunit = 2, so Leff and Weff enter the equation in metres there. The checker
evaluates the equation with binunit 1 (um) or 2 (m) and refuses any other setting.

| file | contents |
|---|---|
| build/binning/findings.csv | every edge step and in-bin departure, largest first |
| build/binning/failures.csv | every threshold that could not be taken, with its device and the reason |
| build/binning/run.json | command, date, ngspice version, kit, and the edges, bins and devices of each model |
| build/binning/binning.md | the report, or the file given with `--out` |

Steps and departures are findings, not failures. The stage fails when a card's size range or VTH0
terms are missing or do not evaluate, or when the thresholds it cannot take differ from the extract
rows of its plan in signoff/pending. `kavth binning --full --out reports/binning.md` runs every edge
and bin (plan binning, 8054 devices) and refreshes the committed report, which names its run and
gives the findings. `kavth binning` and CI's `kavth all` run a fixed sample instead (plan
binning-ci): the bins that start at each model's least L, which are the cells' bins, and every edge
one of them shares, 1182 devices. The sample keeps CI's time, and its own misses are compared with
rows of plan binning-ci, of which there are none today.
