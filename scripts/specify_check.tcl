# The Verilog model's specify block against the Liberty file: the same delay
# paths (input -> output) and the same timing checks (setup, hold, recovery,
# removal of a pin to a clock).  Pulse-width checks are compared only when
# the model declares one ($width).
#   tclsh scripts/specify_check.tcl <lib> <model.v> <description.tcl>
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] liberty.tcl]
lassign $argv libfile vfile desc
array set cell [read_description specify $desc]
set cn $cell(name)
# a missing input or a statement it cannot read: no verdict
if {![file readable $vfile]} { fail specify "$cn: $vfile: no such file" }
set lib [read_library specify $libfile]
set cg [lindex [lib_groups [lindex $lib 3] cell $cn] 0]
if {$cg eq ""} { fail specify "$cn: no cell $cn in $libfile" }
# Liberty
set L {}
foreach pg [lib_groups [lindex $cg 3] pin] {
    set pin [string trim [lindex $pg 2] {"}]
    foreach t [lib_groups [lindex $pg 3] timing] {
        set rel [lib_attr [lindex $t 3] related_pin]
        set ty [lib_attr [lindex $t 3] timing_type combinational]
        switch -glob $ty {
            setup_* { lappend L "setup $pin $rel" }
            hold_* { lappend L "hold $pin $rel" }
            recovery_* { lappend L "recovery $pin $rel" }
            removal_* { lappend L "removal $pin $rel" }
            min_pulse_width { lappend L "width $pin" }
            default { lappend L "path $rel $pin" }
        }
    }
}
# Verilog
set fh [open $vfile]; set text [read $fh]; close $fh
if {![regexp {specify(.*?)endspecify} $text -> spec]} { fail specify "$cn: $vfile has no specify block" }
regsub -all {//[^\n]*} $spec {} spec
set V {}
set id {[A-Za-z_][A-Za-z0-9_]*}
foreach stmt [split $spec ";"] {
    set s [string trim [regsub -all {\s+} $stmt " "]]
    if {$s eq ""} continue
    set edge {(?:(?:posedge|negedge)\s+)?}
    if {[regexp "^(?:if\\s*\\(.*?\\)\\s*)?\\(\\s*$edge\($id\)\\s*\[=*\]>\\s*\\(?\\s*\($id\)" $s -> a b]} { lappend V "path $a $b"; continue }
    if {[regexp "^\\\$(setup|hold|setuphold|recovery|removal|recrem|width)\\s*\\(\\s*$edge\($id\)\\s*(?:,\\s*$edge\($id\))?" $s -> kind a b]} {
        switch $kind {
            setup { lappend V "setup $a $b" }
            hold { lappend V "hold $b $a" }
            setuphold { lappend V "setup $b $a" "hold $b $a" }
            recovery { lappend V "recovery $a $b" }
            removal { lappend V "removal $a $b" }
            recrem { lappend V "recovery $b $a" "removal $b $a" }
            width { lappend V "width $a" }
        }
        continue
    }
    fail specify "$cn: cannot read '$s' in $vfile"
}
set L [lsort -unique $L]; set V [lsort -unique $V]
if {![llength [lsearch -all $V "width *"]]} { set L [lsearch -all -inline -not $L "width *"] }
set onlyL {}; set onlyV {}
foreach x $L { if {$x ni $V} { lappend onlyL $x } }
foreach x $V { if {$x ni $L} { lappend onlyV $x } }
set ok [expr {![llength $onlyL] && ![llength $onlyV]}]
verdict specify $cn $ok [expr {$ok ? "[llength $L] arcs and checks as the Liberty's" : "Liberty only: [join $onlyL {, }]; Verilog only: [join $onlyV {, }]"}]
