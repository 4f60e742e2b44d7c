* kavth Id-Vgs sweep of {model}, {process}, {temp} C, {count} devices
.lib {library} {process}
.temp {temp}
.option {options}
vgate gate 0 0
{devices}
.end
