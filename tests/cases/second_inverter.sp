* second simulation: sky130_fd_sc_hd__inv_1 input charge
.lib {library} tt
.temp 25
.option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16
.include {netlist}

* input charge
vvpwr_charge vpwr_charge 0 1.8
vvpb_charge vpb_charge 0 1.8
va_charge a_charge 0 {charge_a}
xcharge a_charge 0 0 vpb_charge vpwr_charge y_charge sky130_fd_sc_hd__inv_1
cy_charge y_charge 0 {charge_load}

.tran 0.1p {stop} 0 {max_step}

.meas tran charge_rise integ i(va_charge) from={charge_rise_start} to={charge_rise_end}
.meas tran charge_fall integ i(va_charge) from={charge_fall_start} to={charge_fall_end}
.end
