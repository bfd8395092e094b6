# One Liberty file from several of one corner, each holding its own cells
# (the reference is characterized cell by cell, in parallel): the first
# file's header, then every file's cell groups in cell-name order.
#   tclsh scripts/merge_lib.tcl <out.lib> <lib ...>
source [file join [file dirname [info script]] common.tcl]
set libs [lassign $argv out]
set head ""; set cells [dict create]
foreach f $libs {
    if {![file readable $f]} { fail merge_lib "$f: no such Liberty file" }
    set fh [open $f]; set t [read $fh]; close $fh
    set i [string first "\n  cell (" $t]
    if {$i < 0} { fail merge_lib "$f: no cell" }
    if {$head eq ""} { set head [string range $t 0 $i] }
    set body [string range $t [expr {$i + 1}] [string last "\n\}" $t]]
    # split the body at each cell's opening line
    set starts [lmap m [regexp -all -inline -indices {(?n)^  cell \(} $body] { lindex $m 0 }]
    lappend starts [string length $body]
    for {set k 0} {$k < [llength $starts] - 1} {incr k} {
        set c [string range $body [lindex $starts $k] [expr {[lindex $starts $k+1] - 1}]]
        regexp {^  cell \(([^)]+)\)} $c -> name
        if {[dict exists $cells $name]} { fail merge_lib "$name is in two files" }
        dict set cells $name [string trimright $c]\n
    }
}
set fh [open $out w]
puts -nonewline $fh $head
foreach name [lsort [dict keys $cells]] { puts -nonewline $fh [dict get $cells $name] }
puts $fh "\}"
close $fh
