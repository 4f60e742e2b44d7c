# Reads one chain's SDF into a fresh session, lists what it left unannotated, and times the chain again.
source [file join [file dirname [info script]] chain.tcl]

read_chain
read_sdf $sdf
puts "kavth annotated"
report_annotated_delay -report_unannotated
report_annotated_check -report_unannotated
puts "kavth end"
report_chain
