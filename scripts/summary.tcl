# Reads every recorded result under build/results and prints one line per
# cell and check, the time spent per stage, and the closing count.  Exit 1
# when any check failed or any expected result is missing.
#   tclsh scripts/summary.tcl <results dir> <expected result files ...>
set dir [lindex $argv 0]
set expected [lrange $argv 1 end]
set passed 0; set failed 0; set failures {}
foreach f $expected {
    set stage [file tail [file dirname $f]]
    if {![file readable $f]} {
        set line "MISSING [file rootname [file tail $f]] ($stage): no result (its build step failed)"
        lappend out($stage) $line
        lappend failures $line
        incr failed
        continue
    }
    set fh [open $f]; set lines [split [string trim [read $fh]] \n]; close $fh
    # a result cut short (no status line) is a failure, never the last file's status
    if {![regexp {# status (\d+) seconds ([\d.]+)} [lindex $lines end] -> status secs]} {
        set line "UNREADABLE [file rootname [file tail $f]] ($stage): no status line (the check was cut short)"
        lappend out($stage) $line
        lappend failures $line
        incr failed
        continue
    }
    set time($stage) [expr {[info exists time($stage)] ? $time($stage) + $secs : $secs}]
    foreach l [lrange $lines 0 end-1] { lappend out($stage) $l }
    if {$status == 0} { incr passed } else { incr failed; lappend failures {*}[lrange $lines 0 end-1] }
}
foreach stage [lsort [array names out]] {
    puts "== $stage ([format %.1f [expr {[info exists time($stage)] ? $time($stage) : 0}]] s summed over its checks)"
    foreach l $out($stage) { puts "  $l" }
}
# the failed checks once more at the end, where a CI log's tail shows them
if {[llength $failures]} {
    puts "== failed checks"
    foreach l $failures { puts "  $l" }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
