# Prints the cells whose description lists a bench (for the Makefile).
#   tclsh benches/cells.tcl <bench>
source [file join [file dirname [info script]] lib.tcl]
puts [join [cells_with [lindex $argv 0]]]
