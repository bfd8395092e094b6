# The kit's KLayout LVS (run_lvs.py, deep mode) of a routed block's GDS
# against its netlist.  run_lvs.py exits 0 whatever the outcome: the verdict
# is its summary's Status line.
#   tclsh scripts/block_lvs.tcl <block.gds> <netlist.cdl> <topcell> <run dir> [label]
source [file join [file dirname [info script]] common.tcl]
lassign $argv gds cdl top run label
if {$label eq ""} { set label $top }
set kit [kit_root lvs]
foreach f [list $gds $cdl] { if {![file readable $f]} { fail lvs "$label: $f: no such file" } }
file delete -force $run
file mkdir $run
set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set deck [file join $kit libs.tech/klayout/tech/lvs/run_lvs.py]
catch {exec $py $deck --layout=[file normalize $gds] --netlist=[file normalize $cdl] --topcell=$top \
    --run_dir=[file normalize $run] --run_mode=deep > $run/run_lvs.log 2>@1}
set fh [open $run/run_lvs.log]; set log [read $fh]; close $fh
if {![regexp -line {\|\s*Status\s*\|\s*(\S+)} $log -> status]} { fail lvs "$label: run_lvs.py printed no Status (see $run/run_lvs.log)" }
regexp -line {\|\s*Outcome\s*\|\s*(.*?)\s*\|\s*$} $log -> outcome
verdict lvs $label [expr {$status eq "PASS"}] "Status $status[expr {[info exists outcome] ? ", $outcome" : ""}] ($run)"
