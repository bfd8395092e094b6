# ngspice on a cell's extracted netlist with the vectors of its description,
# at one corner: each output sampled at the end of each step must be within
# 10 % of VDD of its rail (z: within 10 % of VDD/2, held there by a weak
# 100 kohm divider; every output carries it and 5 fF).
#   tclsh scripts/vectors_spice.tcl <description.tcl> <netlist.spice> <corner> <work dir> [label]
source [file join [file dirname [info script]] common.tcl]
lassign $argv desc netlist cornername work label
array set cell [read_description vectors_s $desc]
if {$label eq ""} { set label $cell(name) }
set kit [kit_root vectors_s]
lassign [corner vectors_s $cornername] section vdd temp
if {![file readable $netlist]} { fail vectors_s "$netlist: no such netlist" }
file mkdir $work

# The subcircuit's own pin order, from its netlist.
set fh [open $netlist]; set text [read $fh]; close $fh
if {![regexp -line "^\\.subckt\\s+$cell(name)\\s+(.*)$" $text -> ports]} {
    fail vectors_s "$netlist has no subcircuit $cell(name)"
}
set step 5e-9 ;# long enough for the slow corner, short enough to stay quick
set edge 50e-12
set nsteps [expr {[llength $cell(vectors)] / 2}]

# Piece-wise linear inputs: each input holds its value until a step sets another.
foreach p $cell(inputs) { set level($p) 0; set pwl($p) "0 0" }
set k 0
foreach {ins outs} $cell(vectors) {
    set t [expr {$k * $step}]
    foreach {p v} $ins {
        if {![info exists level($p)]} { fail vectors_s "vector [expr {$k+1}]: $p is not an input" }
        set new [expr {$v ? $vdd : 0}]
        if {$new != $level($p)} {
            append pwl($p) " [expr {$t + 1e-12}] $level($p) [expr {$t + $edge}] $new"
            set level($p) $new
        } elseif {$k == 0} { set pwl($p) "0 $new" }
    }
    incr k
}
set deck "* $cell(name) vectors at $cornername\n.lib cornerMOSlv.lib $section\n.include [file normalize $netlist]\n.temp $temp\n"
append deck "VVDD VDD 0 $vdd\nVVSS VSS 0 0\nVMID MID 0 [expr {$vdd / 2.0}]\n"
foreach p $cell(inputs) { append deck "V$p $p 0 PWL($pwl($p))\n" }
foreach p $cell(outputs) { append deck "C$p $p 0 5f\nR$p $p MID 100k\n" }
foreach p $ports { if {$p ni [concat $cell(inputs) $cell(outputs) VDD VSS]} { fail vectors_s "pin $p of the netlist is not in the description" } }
append deck "XDUT $ports $cell(name)\n"
# Outputs are sampled at the ends of settled steps: let the time step grow
# between edges (ngspice would otherwise cap it at the 5 ps print step).
append deck ".tran 10p [expr {$nsteps * $step}] 0 100p\n"
set k 0
foreach {ins outs} $cell(vectors) {
    incr k
    foreach {p v} $outs {
        if {$v eq "x"} continue
        append deck ".meas tran s_${k}_$p FIND v($p) AT=[expr {$k * $step - 20e-12}]\n"
    }
}
append deck ".end\n"
set fh [open $work/vectors.spice w]; puts -nonewline $fh $deck; close $fh
spiceinit $kit $work

set ::env(PDK) ihp-sg13g2
set here [pwd]; cd $work
# ngspice missing or killed, or a run that stopped short: no verdict
if {[catch {exec ngspice -b vectors.spice > vectors.log 2>@1} err] && [lindex $::errorCode 0] ne "CHILDSTATUS"} {
    cd $here; fail vectors_s "ngspice did not run: $err"
}
cd $here
if {[ngspice_aborted $work/vectors.log]} { fail vectors_s "ngspice stopped short (see $work/vectors.log)" }
set fh [open $work/vectors.log]; set log [read $fh]; close $fh

set bad {}
set k 0
foreach {ins outs} $cell(vectors) {
    incr k
    foreach {p v} $outs {
        if {$v eq "x"} continue
        if {![regexp -line -nocase "^s_${k}_$p\\s*=\\s*(\\S+)" $log -> got]} {
            fail vectors_s "$label $cornername: no sample at step $k for $p (see $work/vectors.log)"
        }
        set target [dict get {0 0.0 1 1.0 z 0.5} $v]
        if {abs($got - $target * $vdd) > 0.1 * $vdd} { lappend bad "step $k $p=[format %.3f $got] want $v" }
    }
}
verdict vectors_s "$label $cornername" [expr {[llength $bad] == 0}] \
    [expr {[llength $bad] ? [join [lrange $bad 0 3] {; }] : "$k steps"}]
