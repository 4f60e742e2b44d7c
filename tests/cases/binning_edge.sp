* second simulation: {model} on either side of a W bin edge
.lib {library} tt
.temp 25
.option reltol=1e-5 abstol=1e-14 gmin=1e-15
vgate gate 0 0
xbelow dbelow gate 0 0 {model} w={w_below} l={l}
vbelow dbelow 0 {vds}
xabove dabove gate 0 0 {model} w={w_above} l={l}
vabove dabove 0 {vds}
.control
dc vgate 0 {stop} {step}
meas dc below when i(vbelow)={current_below}
meas dc above when i(vabove)={current_above}
.endc
.end
