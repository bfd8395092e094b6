# A planted fault from tests/cases: damage a copy of a cell as the case
# says and require each named check to catch it.
#   tclsh scripts/planted.tcl <case.tcl> <work dir>
lassign $argv casefile work
source $casefile
set fault [file rootname [file tail $casefile]]
catch {exec tclsh [file join [file dirname [info script]] negative.tcl] $case(cell) $case(damage) $work {*}$case(pins) 2>@1} out
puts $out
set missed {}
foreach check $case(must_catch) {
    if {![regexp -line "^caught \\S+ by $check:" $out]} { lappend missed $check }
}
if {[llength $missed]} { puts "MISSED $fault: not caught by [join $missed {, }]"; exit 1 }
puts "caught $fault ($case(cell) $case(damage) $case(pins)) by [join $case(must_catch) {, }]"
