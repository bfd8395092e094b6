# OpenSTA on a routed block at one corner: the kit's Liberty file and SARF's
# (lib/sarf_<corner>.lib) for that corner, the routed netlist, its SDC and
# the OpenRCX parasitics.  Passes when every instance links, every output pin
# of every SARF instance lies on a timed path (its Liberty arcs are there),
# nothing is unconstrained, and setup and hold slack are both >= 0.
#   tclsh scripts/block_sta.tcl <netlist.v> <sdc> <spef> <top> <corner> <sarf lib dir> <work dir> [label] [period scale]
# period scale (negative control): every create_clock period multiplied by it.
source [file join [file dirname [info script]] common.tcl]
lassign $argv netlist sdc spef top cornername libdir work label scale
if {$label eq ""} { set label $top }
set label "$label $cornername"
set kit [kit_root sta]
corner sta $cornername
set kitlib [file join $kit libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_$cornername.lib]
set sarflib [file join $libdir sarf_$cornername.lib]
foreach f [list $netlist $sdc $spef $kitlib $sarflib] { if {![file readable $f]} { fail sta "$label: $f: no such file" } }
file mkdir $work
if {$scale ne ""} {
    set fh [open $sdc]; set text [read $fh]; close $fh
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^(create_clock.*-period\s+)([\d.]+)(.*)$} $line -> a p b]} { set line "$a[expr {$p * $scale}]$b" }
        lappend out $line
    }
    set sdc [file join $work scaled.sdc]
    set fh [open $sdc w]; puts $fh [join $out \n]; close $fh
}
set script [file join $work sta.tcl]
set fh [open $script w]
puts $fh [string map [list @KIT@ $kitlib @SARF@ $sarflib @V@ [file normalize $netlist] @TOP@ $top @SDC@ [file normalize $sdc] @SPEF@ [file normalize $spef]] {
read_liberty @KIT@
read_liberty @SARF@
read_verilog @V@
link_design @TOP@
read_sdc @SDC@
read_spef @SPEF@
set_propagated_clock [all_clocks]
foreach inst [get_cells *] {
    if {[get_property $inst is_hierarchical]} { puts "RESULT unlinked [get_name $inst]" }
}
set n 0; set untimed {}
foreach inst [get_cells *] {
    if {![string match sarf_* [get_property $inst ref_name]]} continue
    foreach pin [get_pins -of_objects $inst] {
        if {[get_property $pin direction] ni {output tristate}} continue
        incr n
        set s [get_property $pin slack_max]
        if {$s eq "" || [string match -nocase *inf* $s] || abs($s) > 1e20} { lappend untimed [get_full_name $pin] }
    }
}
puts "RESULT sarf_outputs $n"
puts "RESULT untimed [llength $untimed] [join $untimed { }]"
with_output_to_variable chk { check_setup -verbose -unconstrained_endpoints }
puts $chk
set unc 0
regexp {(\d+) unconstrained endpoints?} $chk -> unc
puts "RESULT unconstrained $unc"
puts "RESULT setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "RESULT hold [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -digits 3
}]
close $fh
catch {exec sta -no_init -exit $script > $work/sta.log 2>@1}
set fh [open $work/sta.log]; set log [read $fh]; close $fh
foreach k {sarf_outputs unconstrained setup hold} {
    if {![regexp -line "^RESULT $k (\\S+)" $log -> r($k)]} { fail sta "$label: no $k from sta (see $work/sta.log)" }
}
regexp -line {^RESULT untimed (\d+)\s*(.*)$} $log -> nu untimed
set bad {}
if {[regexp -line {^Error: (.*)$} $log -> e]} { lappend bad "error: $e" }
if {[regexp -all -line {^RESULT unlinked} $log]} { lappend bad "unlinked instances" }
if {$r(sarf_outputs) == 0} { lappend bad "no SARF instance" }
if {$nu > 0} { lappend bad "$nu SARF outputs untimed ($untimed)" }
if {$r(unconstrained) > 0} { lappend bad "$r(unconstrained) unconstrained endpoints" }
if {$r(setup) < 0} { lappend bad "setup slack negative" }
if {$r(hold) < 0} { lappend bad "hold slack negative" }
verdict sta $label [expr {![llength $bad]}] \
    "[expr {[llength $bad] ? "[join $bad {; }]; " : ""}]setup slack $r(setup) ns, hold slack $r(hold) ns, $r(sarf_outputs) SARF outputs timed"
