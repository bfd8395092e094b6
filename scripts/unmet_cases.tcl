# The unmet list's gate on its fixture (tests/cases/unmet/): every limit at
# its value and one step past it on each side, every source found and not
# found; the printed list must be expected.txt line for line.  With -refuse
# the fixture's list must refuse (exit 1) and an all-met spec must not.
#   tclsh scripts/unmet_cases.tcl <case dir>
source [file join [file dirname [info script]] common.tcl]
set dir [lindex $argv 0]
set unmet [file join [file dirname [info script]] unmet.tcl]
foreach f {spec.tcl spec_met.tcl expected.txt results/expected.txt} {
    if {![file readable $dir/$f]} { fail unmet "$dir/$f: no such fixture" }
}
proc run {args} {
    set rc [catch {exec tclsh {*}$args 2>@1} out]
    return [list [expr {$rc ? ([lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : 127) : 0}] $out]
}
set bad {}
lassign [run $unmet $dir/spec.tcl $dir/results] rc out
set fh [open $dir/expected.txt]; set want [string trim [read $fh]]; close $fh
if {$rc != 0} { lappend bad "the list exited $rc" }
set got [split [string trim $out] \n]; set want [split $want \n]
foreach g $got w $want { if {$g ne $w} { lappend bad "printed '$g', expected '$w'"; break } }
lassign [run $unmet $dir/spec.tcl $dir/results -refuse] rc out
if {$rc != 1 || ![string match "*release refused: * rows*" $out]} { lappend bad "-refuse with unmet rows exited $rc" }
lassign [run $unmet $dir/spec_met.tcl $dir/results -refuse] rc out
if {$rc != 0 || [string trim $out] ne "== unmet (0)"} { lappend bad "-refuse with every row met exited $rc: $out" }
verdict unmet cases [expr {![llength $bad]}] [expr {[llength $bad] ? [join $bad {; }] : "[llength $want] lines as expected (each limit at its value met, one step past it unmet), refused with rows, not refused with none"}]
