# Runs one check and records what it printed, its exit status and its time,
# so that make can run every check and the summary can judge them all.
#   tclsh scripts/record.tcl <result file> <command ...>
set result [lindex $argv 0]
set cmd [lrange $argv 1 end]
file mkdir [file dirname $result]
set t0 [clock milliseconds]
set rc [catch {exec {*}$cmd 2>@1} out]
set status [expr {$rc ? ([lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : 127) : 0}]
set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
set lines [lsearch -all -inline -regexp [split $out \n] {^(caught|MISSED|n/a|\S+\s+\S+.*\s(PASS|FAIL)\s)|^\S+: }]
if {![llength $lines]} { set lines [list "[lindex $cmd 1]: no verdict: [lindex [split $out \n] end]"] }
set fh [open $result w]
puts $fh [join $lines \n]
puts $fh "# status $status seconds $seconds"
close $fh
puts [join $lines \n]
