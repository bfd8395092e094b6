# A committed view must equal the one the build regenerates.
#   tclsh scripts/same_file.tcl <check name> <committed> <regenerated>
lassign $argv check committed fresh
foreach f [list $committed $fresh] {
    if {![file readable $f]} { puts "$check [file tail $committed] FAIL $f is missing"; exit 1 }
}
set a [open $committed]; set b [open $fresh]
set same [expr {[read $a] eq [read $b]}]
close $a; close $b
puts [format "%-10s %-22s %s %s" $check [file tail $committed] [expr {$same ? "PASS" : "FAIL"}] \
    [expr {$same ? "equals the regenerated one" : "differs from $fresh: run make and commit it"}]]
exit [expr {!$same}]
