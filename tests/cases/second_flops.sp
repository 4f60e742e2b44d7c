* second simulation: recovery, removal, DE setup, SCE setup and Q_N delay of the flops
.lib {library} tt
.temp 25
.option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16
{netlists}
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8

{benches}

.control
tran 0.1p {stop} 0 {max_step}
{measures}
.endc
.end
