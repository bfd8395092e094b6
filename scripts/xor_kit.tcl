# KLayout XOR (strmxor) of Activ, GatPoly and Metal1 of one SARF cell
# against every cell of sg13g2_stdcell: any empty XOR means the cell equals
# a kit cell and fails.
#   tclsh scripts/xor_kit.tcl <file.gds> <cell> [label]
source [file join [file dirname [info script]] common.tcl]
lassign $argv gds top label
if {$label eq ""} { set label $top }
set kit [kit_root xor]
set lib [file join $kit libs.ref/sg13g2_stdcell]
if {![file readable $gds]} { fail xor "$gds: no such GDS" }
set fh [open $lib/lef/sg13g2_stdcell.lef]; set lef [read $fh]; close $fh
set kitcells [regexp -all -inline -line {^MACRO\s+(\S+)} $lef]
set kitcells [lmap {- c} $kitcells {set c}]
set map 1/0//5/0//8/0
# strmxor on the kit cells whose layer extents equal this cell's (an empty
# XOR needs equal extents); the others differ already
proc extents {gds} {
    set d [dict create]
    # klayout missing or failing: no verdict
    if {[catch {exec klayout -b -r [file join [file dirname [info script]] xor_extents.py] -rd gds=$gds 2>@1} out]} { fail xor "klayout on $gds: $out" }
    foreach line [split $out \n] {
        if {[regexp {^(\S+) (\d+/\d+:.*)$} $line -> c e]} { dict set d $c $e }
    }
    return $d
}
set ours [extents $gds]
if {![dict exists $ours $top]} { fail xor "$label: $gds has no top cell $top" }
set theirs [extents $lib/gds/sg13g2_stdcell.gds]
set same {}
foreach k $kitcells {
    if {![dict exists $theirs $k]} { fail xor "$label: the kit GDS has no cell $k" }
    if {[dict get $theirs $k] eq [dict get $ours $top]} { lappend same $k }
}
set equal {}
foreach k $same {
    # strmxor exits 0 when the chosen layers are identical and 1 when they
    # differ, but also 1 on a bad input: its message tells them apart.
    # A bad input, strmxor missing or killed, or any other status: no verdict.
    set rc [catch {exec strmxor -s --top-a=$top --top-b=$k --a-layer-map=$map -as --b-layer-map=$map -bs $gds $lib/gds/sg13g2_stdcell.gds 2>@1} out]
    if {$rc && !([lindex $::errorCode 0] eq "CHILDSTATUS" && [lindex $::errorCode 2] == 1)} { fail xor "$label: strmxor against $k did not run: $out" }
    if {[string match *ERROR* $out]} { fail xor "$label: strmxor against $k: $out" }
    if {!$rc} { lappend equal $k }
}
verdict xor $label [expr {[llength $equal] == 0}] \
    [expr {[llength $equal] ? "equal to [join $equal {, }]" : "differs from all [llength $kitcells] kit cells ([llength $same] of equal extents by strmxor)"}]
