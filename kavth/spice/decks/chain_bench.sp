* kavth {chain} chain on {scenario}, input {first} then {second} ({process}, {vdd} V, {temp} C)
.lib {library} {process}
.temp {temp}
.option {options}
* chain netlist sha256 {chain_hash}
.include {chain_netlist}
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
vin in 0 pwl({ramp})
.save {saved}
.end
