* kavth shift mechanisms on {model}, {process}, {temp} C
.lib {library} {process}
.temp {temp}
.option {options}
vgate gate 0 0
vshift gate gint 0
xm0 d0 gint 0 0 {model} w={w} l={l}
vd0 d0 0 {vds}
.end
