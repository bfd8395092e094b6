# The routed block instantiates every SARF cell (each named cell at least once,
# under its own master, not swapped or removed by the flow).
#   tclsh scripts/block_cells.tcl <routed netlist.v> <label> <cell ...> [-damage]
# -damage (negative control): the first SARF instance is checked as if the
# flow had swapped it for sg13g2_buf_1.
source [file join [file dirname [info script]] common.tcl]
set damage [expr {[lindex $argv end] eq "-damage"}]
if {$damage} { set argv [lrange $argv 0 end-1] }
set cells [lassign $argv netlist label]
if {![file readable $netlist]} { fail cells "$label: $netlist: no such netlist" }
set fh [open $netlist]; set v [read $fh]; close $fh
if {$damage} {
    if {![regexp -indices -line {^\s*(sarf_\S+)\s+\S+\s*\(} $v -> m]} { fail cells "$label: no SARF instance to damage" }
    set v [string replace $v {*}$m sg13g2_buf_1]
}
set counts [dict create]
foreach {- m} [regexp -all -inline -line {^\s*(sarf_\S+)\s+\S+\s*\(} $v] { dict incr counts $m }
set missing [lmap c $cells {expr {[dict exists $counts $c] ? [continue] : $c}}]
verdict cells $label [expr {[llength $cells] && ![llength $missing]}] \
    "[dict size $counts] of [llength $cells] SARF cells placed[expr {[llength $missing] ? ", missing: [join $missing { }]" : ""}]"
