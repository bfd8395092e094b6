# The cells whose description sets cell(<key>) to something (for the
# Makefile: e.g. only cells with two inputs to swap get the swap control).
# A description that does not load is an error, never a cell left out.
#   tclsh scripts/described.tcl <key> <cell ...>
source [file join [file dirname [info script]] common.tcl]
set key [lindex $argv 0]
set out {}
foreach name [lrange $argv 1 end] {
    array unset cell
    array set cell [read_description described cells/$name/$name.tcl]
    if {[info exists cell($key)] && $cell($key) ne ""} { lappend out $name }
}
puts [join $out]
