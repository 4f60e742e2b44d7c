* second simulation: series gate source and delvto on {model}
.lib {library} tt
.temp 25
.option reltol=1e-5 abstol=1e-14 gmin=1e-15
vgate gate 0 0
vshift gate gint 0
xm0 d0 gint 0 0 {model} w={w} l={l}
vd0 d0 0 {vds}
.control
dc vgate 0 {stop} {step}
meas dc nominal when i(vd0)={current}
alter vshift dc = {source}
dc vgate 0 {stop} {step}
meas dc by_source when i(vd0)={current}
alter vshift dc = 0
let kit = @m.xm0.m{model}[delvto]
print kit
let moved = kit + {delvto_change}
alter @m.xm0.m{model}[delvto] = $&moved
dc vgate 0 {stop} {step}
meas dc by_delvto when i(vd0)={current}
.endc
.end
