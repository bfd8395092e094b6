# OpenSTA reads a Liberty file: passes when it prints no warning and no
# error and knows every cell of the description files given.
#   tclsh scripts/sta_lib.tcl <lib> <work dir> <description.tcl ...>
source [file join [file dirname [info script]] common.tcl]
set argv [lassign $argv lib work]
set name [file tail $lib]
if {![file readable $lib]} { fail sta "$lib: no such file" }
file mkdir $work
set cells {}
foreach d $argv { array set cell [read_description sta $d]; lappend cells $cell(name) }
set fh [open $work/read.tcl w]
puts $fh "read_liberty [file normalize $lib]"
foreach c $cells { puts $fh "if {\[llength \[get_lib_cells */$c\]\] != 1} { puts \"MISSING $c\" }" }
# the script's last line: sta got to the end of it
puts $fh "puts \"SARF sta: read done\""
close $fh
set rc [catch {exec sta -no_init -no_splash -exit $work/read.tcl 2>@1} out]
set fh [open $work/sta.log w]; puts $fh $out; close $fh
# sta not started or killed: no verdict
if {$rc && [lindex $::errorCode 0] ne "CHILDSTATUS"} { fail sta "$name: sta did not run: $out" }
# sta complaining is a FAIL; sta stopping short with no complaint is no verdict
set bad [lsearch -all -inline -regexp [split $out \n] {(?i)warning|error|MISSING}]
if {![llength $bad] && ($rc || ![string match "*SARF sta: read done*" $out])} { fail sta "$name: sta stopped with no complaint and did not finish (see $work/sta.log)" }
verdict sta $name [expr {[llength $bad] == 0}] \
    [expr {[llength $bad] ? "[llength $bad] complaints: [lindex $bad 0]" : "read with no warning, [llength $cells] cells"}]
