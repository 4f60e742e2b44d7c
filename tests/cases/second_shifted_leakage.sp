* second simulation: leakage of sky130_fd_sc_hd__and2_1 with every abs(Vth) raised by 30 mV through
* series gate voltage sources, the form kavth's current sources stand in for
.lib {library} tt
.temp 25
.option klu method=gear gmin=1e-15 abstol=1e-16
.include {shifted}

* A and B low
vvpwr_low vpwr_low 0 1.8
vvpb_low vpb_low 0 1.8
va_low a_low 0 0
vb_low b_low 0 0
xlow a_low b_low 0 0 vpb_low vpwr_low x_low sky130_fd_sc_hd__and2_1

* A and B high
vvpwr_high vpwr_high 0 1.8
vvpb_high vpb_high 0 1.8
va_high a_high 0 1.8
vb_high b_high 0 1.8
xhigh a_high b_high 0 0 vpb_high vpwr_high x_high sky130_fd_sc_hd__and2_1

.control
op
print i(vvpwr_low) i(vvpb_low) v(x_low)
print i(vvpwr_high) i(vvpb_high) v(x_high)
.endc
.end
