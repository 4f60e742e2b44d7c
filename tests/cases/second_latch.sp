* second simulation: sky130_fd_sc_hd__dlxtp_1 setup, hold and pulse width benches
.lib {library} tt
.temp 25
.option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16
.include {netlist}
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8

{benches}

.control
tran 0.1p {stop} 0 {max_step}
{measures}
.endc
.end
