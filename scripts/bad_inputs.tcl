# Bad input gives one clear line and a non-zero exit, and leaves no view
# that looks valid.  Each case runs the real script on a broken input.
#   tclsh scripts/bad_inputs.tcl <work dir>
source [file join [file dirname [info script]] common.tcl]
set kit [kit_root bad_inputs]
set work [file normalize [lindex $argv 0]]
file delete -force $work
file mkdir $work/cells/sarf_bad_1
set here [file dirname [file normalize [info script]]]
set magic [list magic -dnull -noconsole -rcfile [file join $kit libs.tech/magic/ihp-sg13g2.magicrc]]
set fh [open $work/cells/sarf_bad_1/sarf_bad_1.mag w]; puts $fh "this is not a layout"; close $fh

# name, command, message expected on its one line
set cases [list \
    "no PDK_ROOT" [list env -u PDK_ROOT tclsh $here/drc.tcl x.gds x $work/drc] {PDK_ROOT is not set} \
    "kit missing" [list env PDK_ROOT=$work/nokit tclsh $here/lvs.tcl a b c $work/lvs.out] {ihp-sg13g2 kit is not installed} \
    "layout missing" [list env CELL=sarf_none_1 SRC=$work/cells OUT=$work/out1 {*}$magic $here/views.tcl] {no such layout} \
    "layout unreadable" [list env CELL=sarf_bad_1 SRC=$work/cells/sarf_bad_1 OUT=$work/out2 {*}$magic $here/views.tcl] {^views: .*sarf_bad_1} \
]
set bad 0
foreach {what cmd message} $cases {
    set rc [catch {exec {*}$cmd 2>@1} out]
    set said [lsearch -inline -regexp [split $out \n] $message]
    if {$rc && $said ne ""} { puts "caught $what: $said" } else { puts "MISSED $what: exit [expr {$rc}], [lindex [split $out \n] end]"; incr bad }
}
foreach dir [list $work/out1 $work/out2] {
    if {[llength [glob -nocomplain $dir/*.gds $dir/*.lef $dir/*.spice]]} { puts "MISSED $dir: a view was left behind"; incr bad }
}
exit [expr {$bad > 0}]
