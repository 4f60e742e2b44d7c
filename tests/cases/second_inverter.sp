* second simulation: sky130_fd_sc_hd__inv_1 input charge and supply energy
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

* supply energy
vvpwr_energy vpwr_energy 0 1.8
vvpb_energy vpb_energy 0 1.8
va_energy a_energy 0 {energy_a}
xenergy a_energy 0 0 vpb_energy vpwr_energy y_energy sky130_fd_sc_hd__inv_1
cy_energy y_energy 0 {energy_load}

.tran 0.1p {stop} 0 {max_step}

.meas tran charge_rise integ i(va_charge) from={charge_rise_start} to={charge_rise_end}
.meas tran charge_fall integ i(va_charge) from={charge_fall_start} to={charge_fall_end}

.meas tran vpwr_rise integ i(vvpwr_energy) from={energy_rise_start} to={energy_rise_end}
.meas tran vpb_rise integ i(vvpb_energy) from={energy_rise_start} to={energy_rise_end}
.meas tran vpwr_tail_rise avg i(vvpwr_energy) from={energy_rise_tail} to={energy_rise_end}
.meas tran vpb_tail_rise avg i(vvpb_energy) from={energy_rise_tail} to={energy_rise_end}

.meas tran vpwr_fall integ i(vvpwr_energy) from={energy_fall_start} to={energy_fall_end}
.meas tran vpb_fall integ i(vvpb_energy) from={energy_fall_start} to={energy_fall_end}
.meas tran vpwr_tail_fall avg i(vvpwr_energy) from={energy_fall_tail} to={energy_fall_end}
.meas tran vpb_tail_fall avg i(vvpb_energy) from={energy_fall_tail} to={energy_fall_end}
.end
