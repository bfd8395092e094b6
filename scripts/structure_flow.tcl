# Places and routes one structure with OpenROAD-flow-scripts ($FLOW_HOME,
# platform ihp-sg13g2), SARF's LEF, Liberty and GDS given as additional
# libraries (structures/sarf.mk).  The flow's log goes to <work>/flow.log.
# Passes when the flow ends with a merged GDS and the router reports no DRC.
#   tclsh scripts/structure_flow.tcl <structure dir> <work dir> <sarf lef> <sarf lib dir> <gds ...>
source [file join [file dirname [info script]] common.tcl]
set gds [lassign $argv dir work lef libdir]
set name [file tail $dir]
kit_root route
if {![info exists ::env(FLOW_HOME)] || ![file readable $::env(FLOW_HOME)/Makefile]} {
    fail route "$name: FLOW_HOME is not set to OpenROAD-flow-scripts' flow folder"
}
foreach f [concat [list $dir/config.mk $lef] $gds] { if {![file readable $f]} { fail route "$name: $f: no such file" } }
foreach k {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C} {
    if {![file readable $libdir/sarf_$k.lib]} { fail route "$name: $libdir/sarf_$k.lib: no such Liberty file" }
}
set work [file normalize $work]
file delete -force $work
file mkdir $work
set t0 [clock seconds]
foreach v {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} { unset -nocomplain ::env($v) }
set rc [catch {exec make -f $::env(FLOW_HOME)/Makefile \
    DESIGN_CONFIG=[file normalize $dir/config.mk] WORK_HOME=$work \
    SARF_HOME=[pwd] SARF_LEF=[file normalize $lef] SARF_LIB_DIR=[file normalize $libdir] \
    SARF_GDS=[join [lmap g $gds {file normalize $g}] { }] > $work/flow.log 2>@1}]
set secs [expr {[clock seconds] - $t0}]
set res [glob -nocomplain $work/results/ihp-sg13g2/*/base/6_final.gds]
if {$rc || ![llength $res]} {
    set fh [open $work/flow.log]; set lines [split [string trim [read $fh]] \n]; close $fh
    set err [lsearch -inline -regexp $lines {ERROR|Error}]
    verdict route $name 0 "flow failed after $secs s: [expr {$err ne "" ? $err : [lindex $lines end]}] (see $work/flow.log)"
}
set base [file dirname [lindex $res 0]]
set rpt [string map {/results/ /reports/} $base]/5_route_drc.rpt
# the router's own report is the verdict (a violation left exits 0); the
# flow always writes it, so a missing one means the route did not finish
if {![file readable $rpt]} { fail route "$name: no router DRC report $rpt (see $work/flow.log)" }
set fh [open $rpt]; set n [regexp -all {violation type} [read $fh]]; close $fh
set fh [open $base/6_final.v]; set v [read $fh]; close $fh
set insts [regexp -all -line {^\s*(sg13g2|sarf)_\S+\s+\S+\s*\(} $v]
verdict route $name [expr {$n == 0}] "$secs s, $insts cell instances, $n router DRC violations ($base)"
