# OpenSTA reads a Liberty file: passes when it prints no warning and no
# error and knows every cell of the description files given.
#   tclsh scripts/sta_lib.tcl <lib> <work dir> <description.tcl ...>
source [file join [file dirname [info script]] common.tcl]
set argv [lassign $argv lib work]
set name [file tail $lib]
if {![file readable $lib]} { verdict sta $name 0 "$lib: no such file" }
file mkdir $work
set cells {}
foreach d $argv { array set cell [read_description sta $d]; lappend cells $cell(name) }
set fh [open $work/read.tcl w]
puts $fh "read_liberty [file normalize $lib]"
foreach c $cells { puts $fh "if {\[llength \[get_lib_cells */$c\]\] != 1} { puts \"MISSING $c\" }" }
close $fh
set rc [catch {exec sta -no_init -no_splash -exit $work/read.tcl 2>@1} out]
set fh [open $work/sta.log w]; puts $fh $out; close $fh
set bad [lsearch -all -inline -regexp [split $out \n] {(?i)warning|error|MISSING}]
if {$rc && ![llength $bad]} { set bad [list "sta exited with an error: [lindex [split $out \n] end]"] }
verdict sta $name [expr {[llength $bad] == 0}] \
    [expr {[llength $bad] ? "[llength $bad] complaints: [lindex $bad 0]" : "read with no warning, [llength $cells] cells"}]
