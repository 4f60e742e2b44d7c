* bridge check: sky130_fd_sc_hd__inv_1 as extracted, and with its NMOS or its PMOS gate moved by a source written in this deck
.lib {library} tt
.temp 25
.option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16
.include {netlist}
{shifted}

vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
va a 0 {a}
xnominal a 0 0 vpb vpwr y_nominal sky130_fd_sc_hd__inv_1
xdvn a 0 0 vpb vpwr y_dvn inv_1_dvn
xdvp a 0 0 vpb vpwr y_dvp inv_1_dvp
cy_nominal y_nominal 0 {load}
cy_dvn y_dvn 0 {load}
cy_dvp y_dvp 0 {load}

.tran 0.1p {stop} 0 {max_step}

* A rises first, so Y falls first
.meas tran nominal_fall trig v(a) val=0.9 rise=1 targ v(y_nominal) val=0.9 fall=1
.meas tran nominal_rise trig v(a) val=0.9 fall=1 targ v(y_nominal) val=0.9 rise=1
.meas tran dvn_fall trig v(a) val=0.9 rise=1 targ v(y_dvn) val=0.9 fall=1
.meas tran dvn_rise trig v(a) val=0.9 fall=1 targ v(y_dvn) val=0.9 rise=1
.meas tran dvp_fall trig v(a) val=0.9 rise=1 targ v(y_dvp) val=0.9 fall=1
.meas tran dvp_rise trig v(a) val=0.9 fall=1 targ v(y_dvp) val=0.9 rise=1
.end
