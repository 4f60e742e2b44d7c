# Shared by time_chain.tcl and read_sdf.tcl: reading a chain and reporting its paths.
# The caller's settings file sets liberty, verilog, top, sdc and endpoints before sourcing either.

proc read_chain {} {
    global liberty verilog top sdc
    read_liberty $liberty
    read_verilog $verilog
    link_design $top
    read_sdc $sdc
}

proc endpoint {name} {
    set found [get_ports -quiet $name]
    if {[llength $found]} {
        return $found
    }
    return [get_pins $name]
}

# One report for each endpoint and input edge. Every endpoint lies after the chain's one inverter,
# so it sees the edge opposite to the input's. The maximum is used, because at a transparent latch
# the minimum arrival comes from GATE opening, not from the chain's edge.
proc report_chain {} {
    global endpoints
    foreach edge {rise fall} {
        set opposite [expr {$edge eq "rise" ? "fall" : "rise"}]
        foreach name $endpoints {
            puts "kavth path $edge $name"
            report_checks -path_delay max -${opposite}_to [endpoint $name] -unconstrained \
                -fields {cap slew input_pins} -digits 6
            puts "kavth end"
        }
    }
}
