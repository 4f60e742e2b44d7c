# Times one kavth chain for both input edges, then writes its SDF with this script named in the header.
source [file join [file dirname [info script]] chain.tcl]

read_chain
report_chain

write_sdf -digits 6 -no_timestamp $sdf.part
set handle [open $sdf.part r]
set text [read $handle]
close $handle
set first [string first "\n" $text]
set handle [open $sdf w]
puts -nonewline $handle [string range $text 0 $first]
puts $handle "// Written by sta/time_chain.tcl (OpenSTA write_sdf) for $top with $library_name, run by kavth chains; regenerate it that way, never edit."
puts -nonewline $handle [string range $text [expr {$first + 1}] end]
close $handle
file delete $sdf.part
puts "kavth sdf $sdf"
