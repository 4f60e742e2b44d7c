* kavth {ring} ring from {state}, START {start_form} ({process}, {vdd} V, {temp} C)
.lib {library} {process}
.temp {temp}
.option {options}
* ring netlist sha256 {ring_hash}
.include {ring_netlist}
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vpb}
vvgnd vgnd 0 0
vvnb vnb 0 {vnb}
vstart start 0 {start}
.ic {initial}
.save {saved}
.end
