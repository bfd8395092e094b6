# Liberty reading shared by the characterizer and its checks: the kit's
# header (units, thresholds, operating conditions, table templates) and a
# small group parser for reading tables back.  Sourced, never run.

# Parses Liberty text into a nested list: each group is
#   {group <name> <args> <body>}   body: list of groups and attributes
#   {attr <name> <value>}          simple (name : value;)
#   {complex <name> <args>}        complex (name (args);)
proc lib_parse {text} {
    # join continuation lines, drop comments
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {\\\n} $text { } text
    set pos 0
    return [lib_parse_body $text pos]
}
proc lib_parse_body {text posvar} {
    upvar $posvar pos
    set out {}
    set n [string length $text]
    while {$pos < $n} {
        if {![regexp -start $pos -indices {\S} $text m]} { set pos $n; break }
        set pos [lindex $m 0]
        if {[string index $text $pos] eq "\}"} { incr pos; return $out }
        if {![regexp -start $pos -indices {[A-Za-z_][A-Za-z0-9_.]*} $text m] || [lindex $m 0] != $pos} {
            error "liberty: unexpected text at [string range $text $pos [expr {$pos+40}]]"
        }
        set name [string range $text $pos [lindex $m 1]]
        set pos [expr {[lindex $m 1] + 1}]
        regexp -start $pos -indices {\S} $text m
        set pos [lindex $m 0]
        set c [string index $text $pos]
        if {$c eq ":"} {
            set end [string first ";" $text $pos]
            set val [string trim [string range $text [expr {$pos+1}] [expr {$end-1}]]]
            set val [string trim $val {"}]
            lappend out [list attr $name $val]
            set pos [expr {$end + 1}]
        } elseif {$c eq "("} {
            set close [lib_close_paren $text $pos]
            set args [string range $text [expr {$pos+1}] [expr {$close-1}]]
            set pos [expr {$close + 1}]
            regexp -start $pos -indices {\S} $text m
            set pos [lindex $m 0]
            set c [string index $text $pos]
            if {$c eq "\{"} {
                incr pos
                set body [lib_parse_body $text pos]
                lappend out [list group $name [string trim $args] $body]
            } else {
                if {$c eq ";"} { incr pos }
                lappend out [list complex $name [string trim $args]]
            }
        } else {
            error "liberty: expected : or ( after $name"
        }
    }
    return $out
}
proc lib_close_paren {text pos} {
    set depth 0; set inq 0
    set n [string length $text]
    for {set i $pos} {$i < $n} {incr i} {
        set c [string index $text $i]
        if {$c eq "\""} { set inq [expr {!$inq}] }
        if {$inq} continue
        if {$c eq "("} { incr depth }
        if {$c eq ")"} { incr depth -1; if {$depth == 0} { return $i } }
    }
    error "liberty: unbalanced parenthesis"
}
# Groups of a given kind (and optional name argument) in a body.
proc lib_groups {body kind {arg *}} {
    set out {}
    foreach item $body {
        if {[lindex $item 0] eq "group" && [lindex $item 1] eq $kind
            && [string match $arg [string trim [lindex $item 2] {"}]]} { lappend out $item }
    }
    return $out
}
proc lib_attr {body name {default ""}} {
    foreach item $body {
        if {[lindex $item 0] eq "attr" && [lindex $item 1] eq $name} { return [lindex $item 2] }
    }
    return $default
}
proc lib_complex {body name} {
    foreach item $body {
        if {[lindex $item 0] eq "complex" && [lindex $item 1] eq $name} { return [lindex $item 2] }
    }
    return ""
}
# A quoted number list "a, b, c" (or several of them) -> Tcl list of numbers
proc lib_numbers {s} {
    return [regexp -all -inline {[-+0-9.eE]+} [string map {"\"" " " "," " "} $s]]
}
# A table group -> dict index_1 index_2 values(list of rows)
proc lib_table {group} {
    set body [lindex $group 3]
    set i1 [lib_numbers [lib_complex $body index_1]]
    set i2 [lib_numbers [lib_complex $body index_2]]
    set raw [lib_complex $body values]
    set rows {}
    foreach q [regexp -all -inline {"[^"]*"} $raw] { lappend rows [lib_numbers $q] }
    return [dict create index_1 $i1 index_2 $i2 values $rows]
}
# Bilinear interpolation in a 2-D table (x on index_1, y on index_2).
proc lib_interp {table x y} {
    set i1 [dict get $table index_1]; set i2 [dict get $table index_2]
    set v [dict get $table values]
    lassign [lib_bracket $i1 $x] a b fa
    lassign [lib_bracket $i2 $y] c d fc
    set v00 [lindex $v $a $c]; set v01 [lindex $v $a $d]
    set v10 [lindex $v $b $c]; set v11 [lindex $v $b $d]
    return [expr {(1-$fa)*((1-$fc)*$v00 + $fc*$v01) + $fa*((1-$fc)*$v10 + $fc*$v11)}]
}
proc lib_bracket {index x} {
    set n [llength $index]
    if {$n == 1} { return {0 0 0.0} }
    for {set k 0} {$k < $n-2} {incr k} { if {$x <= [lindex $index [expr {$k+1}]]} break }
    set lo [lindex $index $k]; set hi [lindex $index [expr {$k+1}]]
    return [list $k [expr {$k+1}] [expr {($x - $lo) / double($hi - $lo)}]]
}

# The kit's Liberty file for a corner.
proc kit_lib_file {kit cornername} {
    return [file join $kit libs.ref sg13g2_stdcell lib sg13g2_stdcell_$cornername.lib]
}
# The kit's library header, parsed (everything before its first cell).
proc kit_header {tool kit cornername} {
    set f [kit_lib_file $kit $cornername]
    if {![file readable $f]} { fail $tool "$f: the kit has no Liberty file for corner $cornername" }
    set fh [open $f]; set text [read $fh]; close $fh
    set start [string first "library" $text]
    set cut [string first "\n  cell (" $text]
    set head [string range $text $start $cut]
    append head "\n\}\n"
    set lib [lindex [lib_parse $head] 0]
    return $lib
}
# The kit's whole library, parsed (for reading its cells).
proc kit_library {tool kit cornername} {
    set f [kit_lib_file $kit $cornername]
    if {![file readable $f]} { fail $tool "$f: the kit has no Liberty file for corner $cornername" }
    set fh [open $f]; set text [read $fh]; close $fh
    return [lindex [lib_parse [string range $text [string first "library" $text] end]] 0]
}
proc read_library {tool file} {
    if {![file readable $file]} { fail $tool "$file: no such Liberty file" }
    set fh [open $file]; set text [read $fh]; close $fh
    if {[catch {lindex [lib_parse $text] 0} lib]} { fail $tool "$file: $lib" }
    return $lib
}
