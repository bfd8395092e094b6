# Icarus gate-level test of a cell's Verilog model against its vectors.
#   tclsh scripts/vectors_verilog.tcl <description.tcl> <model.v> <work dir> [label] [pinA pinB]
# With two pins given, the model is wired with them exchanged: the gate-level
# view of a layout whose two pin labels were swapped.
# Each vector is one 10 ns step: inputs change at its start, outputs are
# compared at its end (x: not compared, z: high impedance).
source [file join [file dirname [info script]] common.tcl]
lassign $argv desc model work label swap_a swap_b
array set cell [read_description vectors_v $desc]
if {$label eq ""} { set label $cell(name) }
if {![file readable $model]} { fail vectors_v "$model: no such model" }
file mkdir $work

set tb "`timescale 1ns/1ps\nmodule tb;\n"
foreach p $cell(inputs)  { append tb "  reg $p;\n" }
foreach p $cell(outputs) { append tb "  wire $p;\n" }
append tb "  integer errors = 0;\n"
set wiring {}
foreach p [concat $cell(inputs) $cell(outputs)] {
    set net [expr {$p eq $swap_a ? $swap_b : ($p eq $swap_b ? $swap_a : $p)}]
    lappend wiring ".$p ($net)"
}
append tb "  $cell(name) dut ([join $wiring {, }]);\n"
append tb "  initial begin\n"
set step 0
foreach {ins outs} $cell(vectors) {
    incr step
    foreach {p v} $ins { append tb "    $p = 1'b$v;\n" }
    append tb "    #9.9;\n"
    foreach {p v} $outs {
        if {$v eq "x"} continue
        append tb "    if ($p !== 1'b$v) begin errors = errors + 1; \$display(\"step $step: $p = %b, expected $v\", $p); end\n"
    }
    append tb "    #0.1;\n"
}
append tb "    if (errors == 0) \$display(\"VECTORS OK $step\"); else \$display(\"VECTORS BAD %0d\", errors);\n"
append tb "    \$finish;\n  end\nendmodule\n"
set fh [open $work/tb.v w]; puts -nonewline $fh $tb; close $fh

# A model that does not compile is a FAIL (iverilog names its file:line);
# iverilog missing, killed, or stopping with no such diagnostic: no verdict.
if {[catch {exec iverilog -g2012 -o $work/tb.vvp $work/tb.v $model 2>@1} err]} {
    if {[lindex $::errorCode 0] ne "CHILDSTATUS" || ![regexp -line {^[^:\s]+:\d+: } $err]} { fail vectors_v "$label: iverilog did not run: $err" }
    verdict vectors_v $label 0 "does not compile: [lindex [split $err \n] 0]"
}
# vvp missing or killed, or no result line printed: no verdict
if {[catch {exec vvp -n $work/tb.vvp} log] && [lindex $::errorCode 0] ni {CHILDSTATUS NONE}} { fail vectors_v "$label: vvp did not run: $log" }
set fh [open $work/tb.log w]; puts $fh $log; close $fh
if {![regexp {VECTORS (OK|BAD) \d+} $log]} { fail vectors_v "$label: vvp printed no result (see $work/tb.log)" }
set ok [regexp {VECTORS OK (\d+)} $log -> n]
verdict vectors_v $label $ok [expr {$ok ? "$n steps" : [lindex [split $log \n] 0]}]
