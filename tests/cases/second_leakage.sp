* second simulation: leakage of sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__dlxtp_1
.lib {library} tt
.temp 25
.option gmin=1e-15 abstol=1e-16
.include {inverter}
.include {latch}

* inv_1, A low
vvpwr_low vpwr_low 0 1.8
vvpb_low vpb_low 0 1.8
va_low a_low 0 0
xlow a_low 0 0 vpb_low vpwr_low y_low sky130_fd_sc_hd__inv_1

* inv_1, A high
vvpwr_high vpwr_high 0 1.8
vvpb_high vpb_high 0 1.8
va_high a_high 0 1.8
xhigh a_high 0 0 vpb_high vpwr_high y_high sky130_fd_sc_hd__inv_1

* dlxtp_1 transparent, D low
vvpwr_open vpwr_open 0 1.8
vvpb_open vpb_open 0 1.8
vd_open d_open 0 0
vgate_open gate_open 0 1.8
xopen d_open gate_open 0 0 vpb_open vpwr_open q_open sky130_fd_sc_hd__dlxtp_1

.control
op
print i(vvpwr_low) i(vvpb_low) v(y_low)
print i(vvpwr_high) i(vvpb_high) v(y_high)
print i(vvpwr_open) i(vvpb_open) v(q_open)
.endc
.end
