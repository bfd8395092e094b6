# ngspice on a routed block's extracted netlist (supplies ideal, see
# ideal_supply.tcl): powered up from 0 V, rst_n released at 1.5 ns, every
# ring oscillator enabled at 2.5 ns, each ring's divided output timed over
# one period once the divider runs (its first to its second rising edge:
# ring periods 8 to 24; the simulation is deterministic, one period is as
# good as many).
# Ring frequency = ratio / that period; time per hop = 1 / (2 N f), the
# closing NAND's share included (it is the same in every ring).
#   tclsh scripts/ring_sim.tcl <netlist> <subckt> <corner> <N> <ratio> <work dir> <en:out ...> [-stopped]
# Each ring is named by its enable and output ports; the first is the one
# the others are compared to (figures.txt holds every figure).
# -stopped (negative control): the enables stay at 0; no ring may oscillate.
source [file join [file dirname [info script]] common.tcl]
set stopped [expr {[lindex $argv end] eq "-stopped"}]
if {$stopped} { set argv [lrange $argv 0 end-1] }
set rings [lassign $argv netlist top cornername nhops ratio work]
set label "[string map {_flat {}} $top] $cornername[expr {$stopped ? " stopped" : ""}]"
set kit [kit_root ring]
lassign [corner ring $cornername] section vdd temp
if {![file readable $netlist]} { fail ring "$netlist: no such netlist" }
if {![llength $rings]} { fail ring "no rings given" }
set fh [open $netlist]; set text [read $fh]; close $fh
if {![regexp -line "^\\.subckt\\s+$top\\s+(.*)$" $text -> ports]} { fail ring "$netlist has no subcircuit $top" }
set ens {}; set outs {}
# every enable port of the block is held off unless it is one of these rings'
set allens [lsearch -all -inline -glob $ports en*]
foreach r $rings {
    lassign [split $r :] e o
    foreach p [list $e $o] { if {$p ni $ports} { fail ring "$top has no port $p" } }
    lappend ens $e; lappend outs $o
}
if {"rst_n" ni $ports} { fail ring "$top has no port rst_n" }
file mkdir $work
spiceinit $kit $work
set ::env(PDK) ihp-sg13g2
set half [expr {$vdd / 2.0}]
set tend 400e-9
while 1 {
    set deck "* $label\n.lib cornerMOSlv.lib $section\n.include [file normalize $netlist]\n.temp $temp\n"
    # rshunt: Magic leaves a few metal islands with capacitance only
    # powered up from 0 V (uic): no operating point to find for a block of
    # this size; the rings stay off until the supply and the reset are up
    append deck ".options klu rshunt=1e12\nVVDD VDD 0 PWL(0 0 0.5n $vdd)\nVVSS VSS 0 0\n"
    foreach p $ports {
        if {$p in {VDD VSS}} continue
        if {$p eq "rst_n"} { append deck "Vrst rst_n 0 PWL(0 0 1.5n 0 1.55n $vdd)\n"
        } elseif {$p in $ens} { append deck "V$p $p 0 [expr {$stopped ? 0 : "PWL(0 0 2.5n 0 2.55n $vdd)"}]\n"
        } elseif {$p in $allens} { append deck "V$p $p 0 0\n"
        } elseif {[string match out* $p]} { append deck "C$p $p 0 20f\n"
        } else { fail ring "$top: port $p is neither an enable (en*), an output (out*) nor rst_n" }
    }
    append deck "X1 $ports $top\n.tran 20p $tend uic\n"
    foreach o $outs {
        append deck ".meas tran t_$o TRIG v($o) VAL=$half RISE=1 TARG v($o) VAL=$half RISE=2\n"
        append deck ".meas tran end_$o FIND v($o) AT=[expr {$tend - 1e-9}]\n"
    }
    append deck ".end\n"
    set fh [open $work/ring.spice w]; puts -nonewline $fh $deck; close $fh
    set here [pwd]; cd $work
    catch {exec ngspice -b ring.spice > ring.log 2>@1}
    # aborted ("timestep too small"): once more with Gear (see chain_sim.tcl)
    if {[ngspice_aborted ring.log]} {
        gear_retry_deck ring.spice
        catch {exec ngspice -b ring.spice > ring.log 2>@1}
    }
    cd $here
    set fh [open $work/ring.log]; set log [read $fh]; close $fh
    set missing 0
    # a run that did not reach its end is no verdict (and no catch for -stopped)
    foreach o $outs {
        if {![regexp -line -nocase "^end_$o\\s*=" $log]} { fail ring "$label: ngspice did not run to [format %.0f [expr {$tend*1e9}]] ns (see $work/ring.log)" }
    }
    foreach o $outs {
        if {[regexp -line -nocase "^t_$o\\s*=\\s*(\[-+0-9.eE\]+)" $log -> t($o)] && $t($o) > 0} continue
        incr missing
    }
    if {!$missing || $stopped || $tend >= 1.6e-6} break
    set tend [expr {$tend * 2}]
}
set res {}; set fig ""
foreach e $ens o $outs {
    if {![info exists t($o)] || $t($o) <= 0} { lappend res "$o: no oscillation within [format %.0f [expr {$tend*1e9}]] ns"; continue }
    set f($o) [expr {$ratio / $t($o)}]
    set thop($o) [expr {1.0 / (2.0 * $nhops * $f($o))}]
    append fig "$o f_ring_hz $f($o) t_hop_s $thop($o) t_out_s $t($o)\n"
    lappend res [format "%s %.1f MHz %.1f ps/hop" $o [expr {$f($o)/1e6}] [expr {$thop($o)*1e12}]]
}
set ok [expr {[array size f] == [llength $outs]}]
if {$ok && [llength $outs] > 1} {
    set ref [lindex $outs end]
    foreach o [lrange $outs 0 end-1] { lappend res [format "t_hop %s/%s %.2f" $o $ref [expr {$thop($o)/$thop($ref)}]] }
}
set fh [open $work/figures.txt w]; puts -nonewline $fh "corner $cornername hops $nhops ratio $ratio\n$fig"; close $fh
verdict ring $label $ok "[join $res {; }] ($work)"
