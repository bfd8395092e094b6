# A Liberty file against the converged reference (characterize.tcl
# -numerics reference, the same benches at tight tolerances, small steps and
# a fine bisection): every constraint entry (setup, hold, recovery,
# removal, min_pulse_width) within 5 ps, every internal-power entry within
# 3 % of the reference value (of a tenth of its table's largest magnitude
# where the entry is smaller: a near-zero energy has no useful relative
# error), for every cell the reference holds.
#   tclsh scripts/reference_check.tcl <lib> <reference lib ...> [-label <label>]
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] liberty.tcl]
set label ""
set i [lsearch $argv -label]
if {$i >= 0} { set label [lindex $argv $i+1]; set argv [lreplace $argv $i $i+1] }
set refs [lassign $argv libfile]
set TIME_TOL 0.005   ;# ns (the libraries' time unit is checked below)
set POWER_TOL 0.03

proc read_lib {f} {
    if {![file readable $f]} { fail refcheck "$f: no such Liberty file" }
    set fh [open $f]; set t [read $fh]; close $fh
    if {[catch {lib_parse $t} tree]} { fail refcheck "$f: $tree" }
    set lib [lindex [lib_groups $tree library] 0]
    if {[lib_attr [lindex $lib 3] time_unit] ne "1ns"} { fail refcheck "$f: time_unit is not 1ns" }
    return [lindex $lib 3]
}
# every table of a cell: {pin related timing_type/power group} -> values
proc tables {body cn} {
    set c [lindex [lib_groups $body cell $cn] 0]
    if {$c eq ""} { return {} }
    set out [dict create]
    foreach p [lib_groups [lindex $c 3] pin] {
        set pn [lindex $p 2]
        foreach t [lib_groups [lindex $p 3] timing] {
            set tb [lindex $t 3]
            set tt [lib_attr $tb timing_type]
            if {![regexp {^(setup|hold|recovery|removal|min_pulse_width)} $tt]} continue
            foreach g {rise_constraint fall_constraint} {
                set tab [lindex [lib_groups $tb $g] 0]
                if {$tab ne ""} { dict set out [list $pn [lib_attr $tb related_pin] $tt $g] [list time [lib_table $tab]] }
            }
        }
        foreach w [lib_groups [lindex $p 3] internal_power] {
            set wb [lindex $w 3]
            foreach g {rise_power fall_power power} {
                set tab [lindex [lib_groups $wb $g] 0]
                if {$tab ne ""} { dict set out [list $pn [lib_attr $wb related_pin] [lib_attr $wb when] $g] [list power [lib_table $tab]] }
            }
        }
    }
    return $out
}
proc values {t} { return [concat {*}[dict get $t values]] }

set lib [read_lib $libfile]
set bad {}; set n 0; set worst(time) {0 ""}; set worst(power) {0 ""}
foreach rf $refs {
    set ref [read_lib $rf]
    foreach c [lib_groups $ref cell] {
        set cn [lindex $c 2]
        set want [tables $ref $cn]
        set got [tables $lib $cn]
        if {![dict size $got]} { lappend bad "$cn: not in $libfile"; continue }
        dict for {k w} $want {
            lassign $w kind wt
            if {![dict exists $got $k]} { lappend bad "$cn [join $k /]: no such table"; continue }
            set gv [values [lindex [dict get $got $k] 1]]
            set wv [values $wt]
            if {[llength $gv] != [llength $wv]} { lappend bad "$cn [join $k /]: [llength $gv] entries, reference [llength $wv]"; continue }
            set big 0.0
            foreach v $wv { set big [expr {max($big, abs($v))}] }
            set e 0
            foreach g $gv v $wv {
                incr n
                if {$kind eq "time"} {
                    set err [expr {abs($g - $v)}]; set lim $TIME_TOL
                    set what "[format %.1f [expr {($g - $v) * 1000}]] ps"
                } else {
                    set err [expr {abs($g - $v)}]; set lim [expr {$POWER_TOL * max(abs($v), 0.1 * $big)}]
                    set what "[format %+.2f [expr {100.0 * ($g - $v) / max(abs($v), 0.1 * $big)}]] %"
                }
                set rel [expr {$err / $lim}]
                if {$rel > [lindex $worst($kind) 0]} { set worst($kind) [list $rel "$cn [join $k /] entry $e: $g against $v ($what)"] }
                if {$err > $lim} { lappend bad "$cn [join $k /] entry $e: $g against reference $v ($what)" }
                incr e
            }
        }
    }
}
if {$n == 0} { fail refcheck "no entry compared" }
set tail "$n entries; worst constraint [lindex $worst(time) 1]; worst power [lindex $worst(power) 1]"
verdict refcheck "[file rootname [file tail $libfile]]$label" [expr {![llength $bad]}] \
    [expr {[llength $bad] ? "[llength $bad] entries past 5 ps / 3 %: [join [lrange $bad 0 4] {; }]; $tail" : "every entry within 5 ps / 3 % of the reference: $tail"}]
