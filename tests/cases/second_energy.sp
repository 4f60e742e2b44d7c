* second simulation: sky130_fd_sc_hd__inv_1 internal energy with its own windows and leakage
.lib {library} tt
.temp 25
.option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16
.include {netlist}

* 500 ps input, 10 fF load
vvpwr_mid vpwr_mid 0 1.8
vvpb_mid vpb_mid 0 1.8
va_mid a_mid 0 {mid_a}
xmid a_mid 0 0 vpb_mid vpwr_mid y_mid sky130_fd_sc_hd__inv_1
cy_mid y_mid 0 {mid_load}

* largest kit slew, smallest kit load
vvpwr_slow vpwr_slow 0 1.8
vvpb_slow vpb_slow 0 1.8
va_slow a_slow 0 {slow_a}
xslow a_slow 0 0 vpb_slow vpwr_slow y_slow sky130_fd_sc_hd__inv_1
cy_slow y_slow 0 {slow_load}

* end states held still, for leakage
vvpwr_high vpwr_high 0 1.8
vvpb_high vpb_high 0 1.8
va_high a_high 0 1.8
xhigh a_high 0 0 vpb_high vpwr_high y_high sky130_fd_sc_hd__inv_1

vvpwr_low vpwr_low 0 1.8
vvpb_low vpb_low 0 1.8
va_low a_low 0 0
xlow a_low 0 0 vpb_low vpwr_low y_low sky130_fd_sc_hd__inv_1

.control
tran 0.1p {stop} 0 {max_step}
meas tran mid_rise_vpwr integ i(vvpwr_mid) from={mid_rise_start} to={mid_rise_end}
meas tran mid_rise_vpb integ i(vvpb_mid) from={mid_rise_start} to={mid_rise_end}
meas tran mid_fall_vpwr integ i(vvpwr_mid) from={mid_fall_start} to={mid_fall_end}
meas tran mid_fall_vpb integ i(vvpb_mid) from={mid_fall_start} to={mid_fall_end}
meas tran slow_rise_vpwr integ i(vvpwr_slow) from={slow_rise_start} to={slow_rise_end}
meas tran slow_rise_vpb integ i(vvpb_slow) from={slow_rise_start} to={slow_rise_end}
meas tran slow_fall_vpwr integ i(vvpwr_slow) from={slow_fall_start} to={slow_fall_end}
meas tran slow_fall_vpb integ i(vvpb_slow) from={slow_fall_start} to={slow_fall_end}

* supply current where each window closes
meas tran mid_rise_last find i(vvpwr_mid) at={mid_rise_end}
meas tran mid_fall_last find i(vvpwr_mid) at={mid_fall_end}
meas tran slow_rise_last find i(vvpwr_slow) at={slow_rise_end}
meas tran slow_fall_last find i(vvpwr_slow) at={slow_fall_end}

* picoampere leakage needs a small gmin and abstol
option gmin=1e-15 abstol=1e-16
op
print i(vvpwr_high) i(vvpb_high) v(y_high)
print i(vvpwr_low) i(vvpb_low) v(y_low)
.endc
.end
