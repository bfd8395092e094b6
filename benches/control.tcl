# Negative control of bench 1: a flop without a retention loop must lose a
# stored value within the hold at one corner at least.  Runs bench 1 at each
# corner; prints one line per corner and "caught ..." when some corner FAILs
# it (a crash is not a catch), "MISSED ..." otherwise.
#   tclsh benches/control.tcl <cell> <gate cell> <fo4 dir> <work dir> <corner ...>
source [file join [file dirname [info script]] lib.tcl]
set corners [lassign $argv name gate fo4dir work]
set caught {}
foreach k $corners {
    set rc [catch {exec tclsh [file join $::benchdir retention.tcl] \
        [file join $::repo cells $name $name.tcl] [file join $::repo build $name ${name}_pex.spice] \
        [file join $::repo cells $gate $gate.tcl] [file join $::repo build $gate ${gate}_pex.spice] \
        $k [file join $fo4dir $k.txt] [file join $work $name-$k] $name/no-loop 2>@1} out]
    set out [string trim [string map {"child process exited abnormally" ""} $out]]
    set line [lindex [split $out \n] end]
    if {$rc && [lindex $::errorCode 0] eq "CHILDSTATUS" && [lindex $::errorCode 2] == 1 && [string match "* FAIL *" $line]} {
        regexp { FAIL (.*)$} $line -> why
        lappend caught "$k: $why"
    } elseif {$rc} {
        puts "MISSED $name/no-loop by retention: bench 1 did not run at $k: $out"; exit 1
    } else {
        puts "note: $name/no-loop kept its data at $k ([regsub {^.* PASS } $line {}])"
    }
}
if {![llength $caught]} { puts "MISSED $name/no-loop by retention: no corner lost data"; exit 1 }
puts "caught $name/no-loop by retention: [join $caught {; }]"
