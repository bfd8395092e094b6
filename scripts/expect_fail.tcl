# Runs a check on a damaged input and succeeds only when the check fails it
# with a FAIL verdict (exit 1); a crashed check (exit 2) is not a catch.
#   tclsh scripts/expect_fail.tcl <check> <what was damaged> <command ...>
set check [lindex $argv 0]
set what [lindex $argv 1]
set rc [catch {exec {*}[lrange $argv 2 end] 2>@1} out]
# exec adds this line itself when the child exits non-zero.
set out [string trim [string map {"child process exited abnormally" ""} $out]]
set line [lindex [split $out \n] end]
if {$rc && [lindex $::errorCode 0] eq "CHILDSTATUS" && [lindex $::errorCode 2] == 1 && [string match "* FAIL *" $line]} {
    regexp { FAIL (.*)$} $line -> why
    puts "caught $what by $check: $why"
    exit 0
}
puts "MISSED $what by $check: $out"
exit 1
