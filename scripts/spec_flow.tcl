# The spec test: the timing values the flows really use (each structure's
# SDC as OpenSTA would read it, the flow's own variables as ORFS sets them,
# the derates and clock uncertainty of the STA scripts, the Liberty limits,
# and which parasitic rules go with which STA corner) compared with
# spec(flow) and spec(liberty) of spec.tcl.  Every mismatch is named.
#   tclsh scripts/spec_flow.tcl <spec.tcl> [<what>=<file> ...] [-label <label>]
# <what>=<file> reads <file> in place of the committed one (negative
# controls): sdc:<structure>, config:<structure>, lib:<corner>, sarfmk,
# sta:<script>.
source [file join [file dirname [info script]] common.tcl]
# make's own jobserver settings must not reach the makes run here
foreach v {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} { unset -nocomplain ::env($v) }
set label flow
set i [lsearch $argv -label]
if {$i >= 0} { set label [lindex $argv $i+1]; set argv [lreplace $argv $i $i+1] }
set over [dict create]
set specfile [lindex $argv 0]
foreach a [lrange $argv 1 end] {
    if {![regexp {^([^=]+)=(.+)$} $a -> k f]} { fail spec "bad argument '$a'" }
    if {![file readable $f]} { fail spec "$f: no such file" }
    dict set over $k $f
}
if {![file readable $specfile] || [catch {source $specfile} err]} { fail spec "$specfile: cannot read the spec" }
foreach k {flow liberty sta_scripts} { if {![info exists spec($k)]} { fail spec "$specfile: spec($k) is not set" } }
# a spec with nothing to compare would pass without a check
if {![dict size $spec(flow)]} { fail spec "$specfile: spec(flow) holds no structure" }
proc input {key default} { global over; return [expr {[dict exists $over $key] ? [dict get $over $key] : $default}] }
proc slurp {f} { if {![file readable $f]} { fail spec "$f: no such file" }; set fh [open $f]; set t [read $fh]; close $fh; return $t }
set bad {}
proc mismatch {what want got} {
    global bad
    lappend bad "$what: spec [expr {$want eq "" ? "none" : $want}], flow uses [expr {$got eq "" ? "none" : $got}]"
}

# Two values equal: numbers as numbers, lists element by element.
proc same {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} { return [expr {$a == $b}] }
    if {[llength $a] != [llength $b]} { return 0 }
    if {[llength $a] == 1 && [lindex $a 0] eq $a && [lindex $b 0] eq $b} { return [expr {$a eq $b}] }
    foreach x $a y $b { if {![same $x $y]} { return 0 } }
    return 1
}
# Two dicts equal key by key (order free); each difference is a mismatch.
proc compare {what want got} {
    foreach k [lsort -unique [concat [dict keys $want] [dict keys $got]]] {
        set w [expr {[dict exists $want $k] ? [dict get $want $k] : ""}]
        set g [expr {[dict exists $got $k] ? [dict get $got $k] : ""}]
        if {![same $w $g]} { mismatch "$what $k" [expr {$w eq "" ? "none" : $w}] $g }
    }
}

# --- SDC: evaluated in an interpreter that knows only the commands the
# spec speaks of; any other command is an error, so that no constraint the
# spec does not hold can enter unchecked.
proc sdc_options {arglist flags} {
    set opts [dict create]; set objs {}
    for {set i 0} {$i < [llength $arglist]} {incr i} {
        set a [lindex $arglist $i]
        if {[string match -* $a] && $a ni $flags} { dict set opts $a [lindex $arglist [incr i]] } \
        elseif {$a in $flags} { dict set opts $a 1 } else { lappend objs {*}$a }
    }
    return [list $opts $objs]
}
proc read_sdc {file} {
    set i [interp create -safe]
    foreach {cmd proc} {
        create_clock sdc_clock create_generated_clock sdc_gclock set_input_delay sdc_in set_output_delay sdc_out
        set_clock_groups sdc_groups set_clock_uncertainty sdc_uncertainty set_timing_derate sdc_derate
    } { interp alias $i $cmd {} $proc }
    foreach cmd {get_ports get_pins get_clocks} { interp alias $i $cmd {} sdc_objects }
    interp alias $i current_design {} sdc_design
    global sdc
    set sdc [dict create clocks {} input_delay {} output_delay {} groups {} uncertainty {} derate {}]
    if {[catch {$i eval [slurp $file]} err]} { fail spec "$file: $err" }
    interp delete $i
    return $sdc
}
proc sdc_objects {args} { return [lindex $args end] }
proc sdc_design {args} {}
proc sdc_clock {args} {
    lassign [sdc_options $args {-add}] o objs
    dict set ::sdc clocks [dict get $o -name] [list period [dict get $o -period]]
}
proc sdc_gclock {args} {
    lassign [sdc_options $args {-add -invert}] o objs
    dict set ::sdc clocks [dict get $o -name] [list source [dict get $o -source] divide_by [dict get $o -divide_by] pin $objs]
}
proc sdc_io {kind arglist} {
    lassign [sdc_options $arglist {-max -min -rise -fall -add_delay}] o objs
    set v [lindex $objs 0]
    foreach p [lrange $objs 1 end] { dict set ::sdc $kind $p [list [dict get $o -clock] $v] }
}
proc sdc_in {args} { sdc_io input_delay $args }
proc sdc_out {args} { sdc_io output_delay $args }
proc sdc_groups {args} {
    set kind {}
    foreach k {-asynchronous -logically_exclusive -physically_exclusive} { if {$k in $args} { set kind $k } }
    set g {}
    for {set k 0} {$k < [llength $args]} {incr k} { if {[lindex $args $k] eq "-group"} { lappend g [lindex $args [incr k]] } }
    dict set ::sdc groups [string trimleft $kind -] $g
}
proc sdc_uncertainty {args} { dict lappend ::sdc uncertainty $args }
proc sdc_derate {args} { derate_add $args }
# set_timing_derate [-early|-late] value: without either, both.
proc derate_add {arglist} {
    set v [lsearch -inline -regexp $arglist {^[\d.]+$}]
    set which {}
    foreach s {early late} { if {"-$s" in $arglist} { lappend which $s } }
    if {![llength $which]} { set which {early late} }
    foreach s $which { dict set ::sdc derate $s $v }
}

# --- the flow's own variables, as ORFS sets them for a structure's config
proc orfs_vars {config vars} {
    if {![info exists ::env(FLOW_HOME)]} { fail spec "FLOW_HOME is not set" }
    set cmd [list make -s -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=[file normalize $config] \
        SARF_HOME=[pwd] SARF_LEF=[file normalize lef/sarf.lef] SARF_LIB_DIR=[file normalize lib] \
        WORK_HOME=[file normalize build/spec/orfs]]
    if {[catch {exec {*}$cmd {*}[lmap v $vars {string cat print- $v}] 2>@1} out]} { fail spec "ORFS did not read $config: $out" }
    set d [dict create]
    foreach v $vars {
        if {![regexp -line "^$v: ?(.*)$" $out -> val]} { fail spec "ORFS printed no $v for $config" }
        dict set d $v [string trim $val]
    }
    return $d
}

# the make rules' STA corners and the SPEF each reads
if {[catch {exec make -s print-TEST_CORNERS 2>@1} tc] || $tc eq ""} { fail spec "make print-TEST_CORNERS: $tc" }
set rules [slurp structures/structures.mk]
set sta_spef [lsort -unique [lmap {all f} [regexp -all -inline {ORFS_BASE,\$\(1\)\)/(\S+\.spef)} $rules] {set f}]]

# derates and uncertainty in the STA scripts (outside any SDC)
set ::sdc [dict create derate {} uncertainty {}]
foreach s $spec(sta_scripts) {
    foreach line [split [slurp [input sta:$s $s]] \n] {
        if {[regexp {^\s*#} $line]} continue
        if {[regexp {set_timing_derate\s+([^\]\}]*)} $line -> a]} { derate_add $a }
        if {[regexp {set_clock_uncertainty\s+([^\]\}]*)} $line -> a]} { dict lappend ::sdc uncertainty $a }
    }
}
set sta_extra $::sdc

dict for {name want} $spec(flow) {
    set config [input config:$name structures/$name/config.mk]
    set vars [orfs_vars $config {SDC_FILE RCX_RULES}]
    if {[file normalize [dict get $vars SDC_FILE]] ne [file normalize [dict get $want sdc]]} {
        mismatch "$name SDC file" [dict get $want sdc] [dict get $vars SDC_FILE]
    }
    set got [read_sdc [input sdc:$name [dict get $want sdc]]]
    foreach k {clocks input_delay output_delay} { compare "$name $k" [dict get $want $k] [dict get $got $k] }
    if {![same [dict get $want groups] [dict get $got groups]]} { mismatch "$name clock groups" [dict get $want groups] [dict get $got groups] }
    set unc [concat [dict get $got uncertainty] [dict get $sta_extra uncertainty]]
    if {![same [dict get $want uncertainty] $unc]} { mismatch "$name clock uncertainty" [dict get $want uncertainty] $unc }
    set derate [dict merge {early 1.0 late 1.0} [dict get $got derate] [dict get $sta_extra derate]]
    compare "$name derate" [dict get $want derate] $derate
    # one SPEF, written with RCX_RULES, read at every STA corner
    if {$sta_spef ne "6_final.spef"} { mismatch "$name SPEF read by STA" 6_final.spef $sta_spef }
    set rc [dict create]
    foreach k $tc { dict set rc $k [file tail [dict get $vars RCX_RULES]] }
    compare "$name RC rules at" [dict get $want rc] $rc
}

# --- Liberty limits per pin class, every corner
source [file join $scriptdir liberty.tcl]
source [file join $scriptdir corners.tcl]
set limits {max_transition min_transition max_capacitance min_capacitance max_fanout}
set npins 0
set L $spec(liberty)
foreach k [dict keys $corners] {
    set f [input lib:$k lib/sarf_$k.lib]
    if {[catch {lib_parse [slurp $f]} tree]} { fail spec "$f: $tree" }
    set lib [lindex [lib_groups $tree library] 0]
    set body [lindex $lib 3]
    dict for {a v} [dict get $L library] {
        set got [lib_attr $body $a]
        if {![same $v $got]} { mismatch "$k library $a" $v $got }
    }
    foreach c [lib_groups $body cell] {
        foreach p [lib_groups [lindex $c 3] pin] {
            set pb [lindex $p 3]
            set dir [lib_attr $pb direction]
            incr npins
            if {$dir in {library flow_libs} || ![dict exists $L $dir]} {
                mismatch "$k [lindex $c 2]/[lindex $p 2] direction" "one of [lsearch -all -inline -not -regexp [dict keys $L] {^(library|flow_libs)$}]" $dir
                continue
            }
            set want [dict get $L $dir]
            set got [dict create]
            foreach a $limits { set v [lib_attr $pb $a]; if {$v ne ""} { dict set got $a $v } }
            compare "$k [lindex $c 2]/[lindex $p 2]" $want $got
        }
    }
}
if {$npins == 0} { fail spec "no pin in the Liberty files: no limit compared" }
# which SARF Liberty file the flow takes at which of its corners
set got [dict create]
foreach {all which lib} [regexp -all -inline -line {^\s*export\s+ADDITIONAL_(TYP|SLOW|FAST)_LIBS\s*\+?=\s*(\S+)} [slurp [input sarfmk structures/sarf.mk]]] {
    if {![regexp {sarf_(\S+)\.lib$} $lib -> k]} { set k $lib }
    dict set got $which $k
}
compare "flow Liberty for corner" [dict get $L flow_libs] $got

set n [llength $bad]
verdict spec $label [expr {$n == 0}] [expr {$n ? "$n values differ from spec.tcl: [join $bad {; }]" : "SDC, derates, uncertainty, RC rules per corner, Liberty limits and flow Liberty per corner of [dict size $spec(flow)] structures equal spec.tcl"}]
