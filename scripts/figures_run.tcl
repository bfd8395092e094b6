# Runs a bench for make report's figures: the figures file counts only when
# the bench ran to a verdict (exit 0 PASS, or exit 1 FAIL as a control
# must) and wrote it in this run; a crash (exit 2) or an old file fails.
#   tclsh scripts/figures_run.tcl <figures file> <command ...>
set figures [lindex $argv 0]
file delete -force $figures
set rc [catch {exec {*}[lrange $argv 1 end] >@stdout 2>@stderr}]
set status [expr {$rc ? ([lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : 127) : 0}]
if {$status > 1 || ![file exists $figures]} {
    puts stderr "figures: [lindex $argv 2] exited $status[expr {[file exists $figures] ? "" : " and wrote no $figures"}]"
    exit 2
}
