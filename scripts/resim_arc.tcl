# Re-simulates one delay arc of a cell with a bench of its own and compares
# it with the Liberty table, interpolated at a point between grid points.
#   tclsh scripts/resim_arc.tcl <lib> <description.tcl> <netlist.spice> <corner> <work dir> [-damage <out.lib>]
#
# Independent of the characterizer: the stimulus is the description's own
# vectors, replayed up to the first step where one input (with its
# complement, if any) changes alone and the first output follows; that edge
# gets the table's slew, the output the table's load.  The arc is the
# Liberty timing group of that output related to that input, the table
# cell_rise or cell_fall by the output's direction.  Passes within 10 %.
# -damage writes a copy of the Liberty file with that table halved (the
# negative control) instead of checking.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] liberty.tcl]
set damage ""
if {[lindex $argv end-1] eq "-damage"} { set damage [lindex $argv end]; set argv [lrange $argv 0 end-2] }
lassign $argv libfile desc netlist cornername work
set tool resim
array set cell [read_description $tool $desc]
set cn $cell(name)
set kit [kit_root $tool]
lassign [corner $tool $cornername] section vdd temp
foreach f [list $libfile $netlist] { if {![file readable $f]} { fail $tool "$cn: $f: no such file" } }
set lib [read_library $tool $libfile]
set cg [lindex [lib_groups [lindex $lib 3] cell $cn] 0]
if {$cg eq ""} { fail $tool "$cn $cornername: no cell $cn in $libfile" }
if {![info exists cell(complement)]} { set cell(complement) {} }
set partner [dict create]
foreach {s m} $cell(complement) { dict set partner $s $m; dict set partner $m $s }

# the step: the first where the first output changes and one input (with
# its complement) changes, or several do and, by the Liberty function of the
# output, exactly one of them alone would change it
set out [lindex $cell(outputs) 0]
set pg [lindex [lib_groups [lindex $cg 3] pin $out] 0]
set func [lib_attr [lindex $pg 3] function]
proc feval {f vals} {
    array set v $vals
    regsub -all {[A-Za-z_][A-Za-z0-9_]*} $f {$v(&)} t
    if {[catch {expr "([string map {& && | || * && + ||} $t]) ? 1 : 0"} r]} { return "" }
    return $r
}
proc alone {prev p} {
    # the function's value with only p (and its complement) moved from prev
    global partner
    set a [dict merge $prev [dict create $p [expr {![dict get $prev $p]}]]]
    if {[dict exists $partner $p]} { dict set a [dict get $partner $p] [expr {![dict get $prev $p]}] }
    return $a
}
set prev [dict create]; set prevout ""; set k 0; set found 0
foreach {ins outs} $cell(vectors) {
    set changed {}
    dict for {p v} $ins { if {[dict exists $prev $p] && [dict get $prev $p] != $v} { lappend changed $p } }
    set o [expr {[dict exists $outs $out] ? [dict get $outs $out] : "x"}]
    if {$k > 0 && $prevout in {0 1} && $o in {0 1} && $o != $prevout && [llength $changed] >= 1} {
        set rel [lindex $changed 0]
        set others [lsearch -all -inline -not -exact $changed $rel]
        if {[llength $others] == 0 || ([llength $others] == 1 && [dict exists $partner $rel] && [lindex $others 0] eq [dict get $partner $rel])} {
            set found 1; set relup [dict get $ins $rel]; set outup $o
            break
        }
        # several inputs moved: the one that alone changes the output
        set movers {}
        set f0 [feval $func $prev]
        if {$f0 ne ""} {
            foreach p $changed {
                if {[dict exists $partner $p] && [dict get $partner $p] in $movers} continue
                set f1 [feval $func [alone $prev $p]]
                if {$f1 ne "" && $f1 != $f0} { lappend movers $p }
            }
        }
        if {[llength $movers] == 1} {
            set rel [lindex $movers 0]; set found 1; set relup [dict get $ins $rel]; set outup $o
            break
        }
    }
    set prev [dict merge $prev $ins]; set prevout $o
    incr k
}
if {!$found} { fail $tool "$cn: no vector step where one input alone makes $out change" }
set step $k
set table [expr {$outup ? "cell_rise" : "cell_fall"}]
# its timing group in the Liberty file
set tg ""
foreach t [lib_groups [lindex $pg 3] timing] {
    set ty [lib_attr [lindex $t 3] timing_type combinational]
    if {[lib_attr [lindex $t 3] related_pin] eq $rel && ![string match *three_state_disable $ty] && [llength [lib_groups [lindex $t 3] $table]]} { set tg $t; break }
}
if {$tg eq ""} { fail $tool "$cn $cornername: $libfile has no $table of $out related to $rel" }
set tab [lib_table [lindex [lib_groups [lindex $tg 3] $table] 0]]
# a point between grid points, inside the grid: midway in the third cell
set i1 [dict get $tab index_1]; set i2 [dict get $tab index_2]
set slew [expr {([lindex $i1 2] + [lindex $i1 3]) / 2.0}]
set load [expr {([lindex $i2 2] + [lindex $i2 3]) / 2.0}]
set want [lib_interp $tab $slew $load]

if {$damage ne ""} {
    # the same table, halved, in a copy of the file
    set fh [open $libfile]; set text [read $fh]; close $fh
    set cs [string first "cell ($cn)" $text]
    set ps [string first "pin ($out)" $text $cs]
    set pos $ps
    while {1} {
        set ts [string first "timing ()" $text $pos]
        if {$ts < 0} { fail $tool "$cn: cannot find the table to damage" }
        set te [string first "\n      \}\n" $text $ts]
        set grp [string range $text $ts $te]
        if {[regexp "related_pin : \"$rel\";" $grp] && ![string match *three_state_disable* $grp] && [string first "$table (" $grp] >= 0} break
        set pos [expr {$te + 1}]
    }
    set vs [string first "$table (" $text $ts]
    set va [string first "values (" $text $vs]
    set vb [string first ");" $text $va]
    set vals [string range $text $va $vb]
    regsub -all -- {-?[0-9]+\.?[0-9]*(?:[eE][-+]?[0-9]+)?} $vals {[format %.5g [expr {\0 / 2.0}]]} halved
    set halved [subst -nobackslashes -novariables $halved]
    set text [string replace $text $va $vb $halved]
    set fh [open $damage w]; puts -nonewline $fh $text; close $fh
    puts "resim: $damage: $cn $out $table related to $rel halved"
    exit 0
}

# the bench: the vectors up to that step, each held 'period'; edges of the
# table's slew (a linear ramp over the 20-80 % span / 0.6); the output loads
set lu [lib_attr [lindex $lib 3] time_unit]
set capu [lib_complex [lindex $lib 3] capacitive_load_unit]
if {$lu ne "1ns" || [string map {" " ""} $capu] ne "1,pf"} { fail $tool "$libfile: units $lu / $capu (expected 1ns, 1 pF)" }
set ramp [expr {$slew * 1e-9 / 0.6}]
set period [expr {3 * $ramp + 4e-9}]
foreach p $cell(inputs) { set level($p) ""; set pwl($p) "" }
set k 0
foreach {ins outs} $cell(vectors) {
    if {$k > $step} break
    set t [expr {$k * $period}]
    foreach p $cell(inputs) {
        if {![dict exists $ins $p]} continue
        set new [expr {[dict get $ins $p] ? $vdd : 0}]
        if {$level($p) eq ""} { set pwl($p) "0 $new"; set level($p) $new; continue }
        if {$new != $level($p)} {
            append pwl($p) " [expr {$t}] $level($p) [expr {$t + $ramp}] $new"
            set level($p) $new
        }
    }
    incr k
}
set t0 [expr {$step * $period}]
set fh [open $netlist]; set ntext [read $fh]; close $fh
if {![regexp -line "^\\.subckt\\s+$cn\\s+(.*)$" $ntext -> ports]} { fail $tool "$netlist has no subcircuit $cn" }
set deck "* resim $cn $rel -> $out at $cornername\n.lib cornerMOSlv.lib $section\n.include [file normalize $netlist]\n.temp $temp\n"
append deck "VVDD VDD 0 $vdd\nVVSS VSS 0 0\n"
foreach p $cell(inputs) {
    if {$pwl($p) eq ""} { set pwl($p) "0 0" }
    append deck "V$p $p 0 PWL($pwl($p))\n"
}
foreach o $cell(outputs) { append deck "C$o $o 0 [expr {$load}]p\n" }
append deck "XDUT $ports $cn\n"
append deck ".option method=gear reltol=1e-5\n.tran 2p [format %.6g [expr {$t0 + 0.97 * $period}]] 0 5p\n"
set rd [expr {$relup ? "RISE" : "FALL"}]; set od [expr {$outup ? "RISE" : "FALL"}]
append deck ".meas tran d TRIG v($rel) VAL=[expr {$vdd / 2}] $rd=1 TD=$t0 TARG v($out) VAL=[expr {$vdd / 2}] $od=1 TD=$t0\n.end\n"
file mkdir $work
set fh [open $work/resim.spice w]; puts -nonewline $fh $deck; close $fh
spiceinit $kit $work
set ::env(PDK) ihp-sg13g2
set here [pwd]; cd $work
# ngspice missing or killed, a run that stopped short, no delay: no verdict
if {[catch {exec ngspice -b resim.spice > resim.log 2>@1} err] && [lindex $::errorCode 0] ne "CHILDSTATUS"} {
    cd $here; fail $tool "$cn: ngspice did not run: $err"
}
cd $here
if {[ngspice_aborted $work/resim.log]} { fail $tool "$cn $cornername: ngspice stopped short (see $work/resim.log)" }
set fh [open $work/resim.log]; set log [read $fh]; close $fh
if {![regexp -line -nocase {^d\s*=\s*(\S+)} $log -> got]} { fail $tool "$cn $cornername: no delay measured (see $work/resim.log)" }
set got [expr {$got * 1e9}]
set err [expr {($got - $want) / $want}]
verdict resim "$cn $cornername" [expr {abs($err) <= 0.10}] \
    [format "%s->%s %s at %.4g ns, %.4g pF: simulated %.4g ns, table %.4g ns (%+.1f %%)" $rel $out $table $slew $load $got $want [expr {100 * $err}]]
