# OpenSTA: the mapped register bank timed with one written library (paths from the environment)
read_liberty $env(KAVTH_LIBERTY)
read_verilog $env(KAVTH_NETLIST)
link_design register_bank

# constraints
create_clock -name clk -period 10 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_delay 1.0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 1.0 -clock clk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
check_setup -verbose

# paths
report_checks -path_delay max -group_path_count 2 -digits 4
report_checks -path_delay min -group_path_count 2 -digits 4

# figures for kavth.mapping, one line each
foreach kind {max min} {
    foreach path [find_timing_paths -path_delay $kind -group_path_count 1 -sort_by_slack] {
        puts "kavth path $kind [get_full_name [get_property $path startpoint]] [get_full_name [get_property $path endpoint]] [get_property $path slack]"
    }
}
foreach {name endpoint} [list status_flop/D [get_pins status_flop/D] enable_bank\[0\] [get_ports {enable_bank[0]}]] {
    set points [get_property [find_timing_paths -to $endpoint -path_delay max] points]
    puts "kavth arrival $name [get_property [lindex $points end] arrival]"
}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "kavth done"
