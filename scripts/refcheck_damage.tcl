# A copy of a Liberty file with one entry moved, for the reference check's
# controls: the first setup_rising table's first entry moved by <amount> ns,
# or the first rise_power table's largest entry scaled by 1 + <amount>.
#   tclsh scripts/refcheck_damage.tcl <in.lib> <out.lib> constraint|power <amount>
source [file join [file dirname [info script]] common.tcl]
lassign $argv in out kind amount
set fh [open $in]; set t [read $fh]; close $fh
switch -- $kind {
    constraint { set at [string first "timing_type : setup_rising;" $t]; set table "_constraint (" }
    power      { set at [string first "internal_power ()" $t]; set table "rise_power (" }
    default    { fail refcheck "unknown damage $kind" }
}
if {$at < 0} { fail refcheck "$in: no table for $kind" }
set at [string first $table $t $at]
set v0 [string first "values (" $t $at]
set v1 [string first ");" $t $v0]
if {$at < 0 || $v0 < 0 || $v1 < 0} { fail refcheck "$in: no $table values" }
set vals [string range $t $v0 $v1]
set nums [regexp -all -inline -indices {[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?} $vals]
if {$kind eq "constraint"} {
    set pick [lindex $nums 0]
} else {
    set pick ""; set big -1
    foreach m $nums { set v [string range $vals {*}$m]; if {abs($v) > $big} { set big [expr {abs($v)}]; set pick $m } }
}
set v [string range $vals {*}$pick]
set new [expr {$kind eq "constraint" ? $v + $amount : $v * (1 + $amount)}]
set vals [string replace $vals {*}$pick [format %.8g $new]]
set t [string replace $t $v0 $v1 $vals]
set fh [open $out w]; puts -nonewline $fh $t; close $fh
puts "$kind: [format %.8g $v] -> [format %.8g $new]"
