# The largest change per entry type between two Liberty files of the same
# cells (e.g. the committed file and a regenerated one): per table kind
# (cell_rise, rise_power, setup_rising rise_constraint, ...) and for pin
# capacitance and leakage, the largest absolute change and where.
#   tclsh scripts/lib_diff.tcl <old.lib> <new.lib>
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] liberty.tcl]
proc entries {f} {
    set fh [open $f]; set t [lib_parse [read $fh]]; close $fh
    set out [dict create]
    foreach c [lib_groups [lindex [lib_groups $t library] 0 3] cell] {
        set cn [lindex $c 2]; set cb [lindex $c 3]
        foreach l [lib_groups $cb leakage_power] { dict set out [list leakage $cn [lib_attr [lindex $l 3] when]] [lib_attr [lindex $l 3] value] }
        foreach p [lib_groups $cb pin] {
            set pn [lindex $p 2]; set pb [lindex $p 3]
            if {[lib_attr $pb capacitance] ne ""} { dict set out [list capacitance $cn $pn] [lib_attr $pb capacitance] }
            foreach g [concat [lib_groups $pb timing] [lib_groups $pb internal_power]] {
                set gb [lindex $g 3]
                set tag [expr {[lindex $g 1] eq "timing" ? [lib_attr $gb timing_type combinational] : "power"}]
                foreach tab [lsearch -all -inline -index 0 $gb group] {
                    set k 0
                    foreach v [concat {*}[dict get [lib_table $tab] values]] {
                        dict set out [list "$tag [lindex $tab 1]" $cn "$pn/[lib_attr $gb related_pin]/[lib_attr $gb when]" $k] $v
                        incr k
                    }
                }
            }
        }
    }
    return $out
}
lassign $argv fa fb
set a [entries $fa]; set b [entries $fb]
dict for {k va} $a {
    if {![dict exists $b $k]} continue
    set vb [dict get $b $k]
    set kind [lindex $k 0]
    set d [expr {abs($vb - $va)}]
    set r [expr {abs($va) > 0 ? $d / abs($va) : 0}]
    if {![info exists worst($kind)] || $d > [lindex $worst($kind) 0]} { set worst($kind) [list $d $r [lrange $k 1 end] $va $vb] }
}
foreach kind [lsort [array names worst]] {
    lassign $worst($kind) d r where va vb
    puts [format "%-40s %12.6g (%6.1f %%)  %s: %s -> %s" $kind $d [expr {100 * $r}] [join $where { }] $va $vb]
}
