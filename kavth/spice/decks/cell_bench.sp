* kavth {cell} bench, {scenario} ({process}, {vdd} V, {temp} C)
.lib {library} {process}
.temp {temp}
.option {options}
* netlist sha256 {netlist_hash}
.include {netlist}
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
{sources}
xdut {ports} {cell}
{loads}
.end
