* second simulation: sky130_fd_sc_hd__dlclkp_2 with GATE falling late before CLK rises
.lib {library} tt
.temp 25
.option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16
.include {netlist}
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8

{benches}

.tran 0.1p {stop} 0 {max_step}

{measures}
.end
