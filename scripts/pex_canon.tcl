# Puts a Magic parasitic netlist in a canonical form, so that one layout
# always gives the same bytes.  Magic's extresist numbers the sub-nodes of
# a net (VDD.t3, N2.n0) and orders elements by memory addresses, which
# differ from run to run and from folder to folder; ngspice orders its
# matrix by first appearance, so two such netlists of one layout give
# delays that differ in the fifth digit, and the Liberty files written from
# them are never equal twice.
# Here the sub-nodes are renamed by their place in the network (colour
# refinement: a node's class is its net, its kind, and the classes of the
# elements and nodes around it), two-terminal elements list their nodes in
# order, and the elements are sorted and renumbered.  R and C values are
# written to three significant digits: Magic sums them in an order that
# changes the sixth digit from run to run, and three digits are far finer
# than the extraction itself.  Nothing is added or removed.
#   source pex_canon.tcl; pex_canonical <in.spice> <out.spice>

# a SPICE value (with an optional scale suffix) to three significant digits
proc sig3 {v} {
    if {![regexp {^([-+0-9.eE]+)([a-zA-Z]*)$} $v -> num suf] || ![string is double -strict $num]} { return $v }
    if {$num == 0} { return "0$suf" }
    return "[format %.3g $num]$suf"
}
proc pex_refine {elems sub clsvar} {
    upvar $clsvar cls
    set nclass -1
    for {set round 0} {$round < 1000} {incr round} {
        foreach n $sub { set sig($n) {} }
        foreach e $elems {
            lassign $e kind ns val
            set i 0
            foreach n $ns {
                if {[info exists sig($n)]} {
                    set others {}
                    foreach m $ns { lappend others $cls($m) }
                    lappend sig($n) [list $kind $val [expr {$kind eq "X" ? $i : 0}] $others]
                }
                incr i
            }
        }
        foreach n $sub { set new($n) [list $cls($n) [lsort $sig($n)]] }
        # short names for the new classes, in sorted order
        set keys [lsort -unique [lmap n $sub { set new($n) }]]
        set idx [dict create]
        set k 0
        foreach key $keys { dict set idx $key [incr k] }
        foreach n $sub {
            regexp {^(.*)\.([tn])} [lindex $new($n) 0] -> net kk
            if {[string match "=*" $net]} { set net [string range $net 1 end] }
            set cls($n) "$net.$kk#[format %05d [dict get $idx $new($n)]]"
        }
        if {[llength $keys] == $nclass} break
        set nclass [llength $keys]
    }
}
proc pex_canonical {in out} {
    set fh [open $in]; set text [read $fh]; close $fh
    set head {}; set subckt ""; set elems {}; set tail {}
    foreach line [split $text \n] {
        if {[string match "+*" $line]} { error "$in: continuation lines are not expected" }
        if {[regexp -nocase {^\.subckt\s} $line]} { set subckt $line; continue }
        if {$subckt eq ""} { lappend head $line; continue }
        if {[regexp {^([XRC])\S*\s+(.*)$} $line -> kind rest]} {
            set f [regexp -all -inline {\S+} $rest]
            if {$kind eq "X"} {
                # X d g s b model params...
                lappend elems [list X [lrange $f 0 3] [join [lrange $f 4 end]]]
            } else {
                set val [lrange $f 2 end]
                if {[llength $val] == 1} { set val [list [sig3 [lindex $val 0]]] }
                lappend elems [list $kind [lsort [lrange $f 0 1]] [join $val]]
            }
            continue
        }
        lappend tail $line
    }
    if {$subckt eq ""} { error "$in: no .subckt line" }
    # nodes: a sub-node "<net>.<t|n><k>" gets a class; other names stay
    set nodes [dict create]
    foreach e $elems { foreach n [lindex $e 1] { dict set nodes $n 1 } }
    set sub {}
    foreach n [dict keys $nodes] {
        if {[regexp {^(.*)\.([tn])\d+$} $n -> net k]} { set cls($n) "$net.$k"; lappend sub $n } else { set cls($n) "=$n" }
    }
    # refinement: a node's class is refined by the sorted list of (element
    # kind, value, its terminal position, the classes at the other terminals);
    # where nodes stay alike (a symmetric part of a net), one of them is set
    # apart and the refinement runs again, until every node has a class of
    # its own.  Alike nodes are interchangeable, so which one is set apart
    # does not change the result.
    for {set split 0} {$split <= [llength $sub]} {incr split} {
        pex_refine $elems $sub cls
        set members [dict create]
        foreach n $sub { dict lappend members $cls($n) $n }
        set tied {}
        foreach key [lsort [dict keys $members]] {
            if {[llength [dict get $members $key]] > 1} { set tied [dict get $members $key]; break }
        }
        if {![llength $tied]} break
        set n [lindex $tied 0]
        set cls($n) "$cls($n)!"
    }
    # new names: per net and kind, numbered in class order
    set order [lsort -command {apply {{a b} { string compare $::_pc($a) $::_pc($b) }}} [lmap n $sub { set ::_pc($n) $cls($n); set n }]]
    array unset ::_pc
    set name [dict create]
    foreach n [dict keys $nodes] { dict set name $n $n }
    foreach n $order {
        regexp {^(.*)\.([tn])\d+$} $n -> net k
        if {![info exists count($net.$k)]} { set count($net.$k) 0 }
        dict set name $n "$net.$k$count($net.$k)"
        incr count($net.$k)
    }
    # elements: renamed, sorted within each kind, renumbered
    set lines [dict create X {} R {} C {}]
    foreach e $elems {
        lassign $e kind ns val
        set nn [lmap n $ns { dict get $name $n }]
        if {$kind ne "X"} { set nn [lsort $nn] }
        dict lappend lines $kind "[join $nn] $val"
    }
    set body {}
    foreach kind {X R C} {
        set k 0
        foreach l [lsort [dict get $lines $kind]] { lappend body "$kind$k $l"; incr k }
    }
    set fh [open $out w]
    puts -nonewline $fh [join [concat $head [list $subckt] $body $tail] \n]
    close $fh
}

if {[info exists argv0] && [file tail $argv0] eq "pex_canon.tcl"} { pex_canonical {*}$argv }
