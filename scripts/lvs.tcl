# Netgen LVS of a layout netlist against the hand-written schematic.
# Netgen exits 0 whatever the result, so the verdict is read from its report.
#   tclsh scripts/lvs.tcl <layout.spice> <schematic.spice> <cell> <report.out> [label]
source [file join [file dirname [info script]] common.tcl]
lassign $argv layout schematic cell report label
if {$label eq ""} { set label $cell }
set kit [kit_root lvs]
foreach f [list $layout $schematic] { if {![file readable $f]} { fail lvs "$f: no such netlist" } }
file delete -force $report
set setup [file join $kit libs.tech/netgen/ihp-sg13g2_setup.tcl]
catch {exec netgen -batch lvs "$layout $cell" "$schematic $cell" $setup $report > $report.log 2>@1}
if {![file readable $report]} { fail lvs "$label: netgen wrote no report (see $report.log)" }
set fh [open $report]; set text [read $fh]; close $fh
# a report that stops before its result (netgen crashed or gave up): no verdict
if {![regexp {Final result:} $text]} { fail lvs "$label: no \"Final result:\" in $report (see $report.log)" }
set match [regexp {Final result: Circuits match uniquely\.} $text]
set props [regexp -nocase {property errors} $text]
set mismatch [regexp {Netlists do not match|Circuits do not match|pins? .* mismatch|Final result:.*mismatch} $text]
set ok [expr {$match && !$props && !$mismatch}]
verdict lvs $label $ok [expr {$ok ? "circuits match uniquely" : "see $report"}]
