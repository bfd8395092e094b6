# A block's extracted netlist with its supply nets made ideal: Magic writes
# the VDD/VSS grid (rings, stripes, rails) as a resistor mesh of tens of
# thousands of pieces, which ngspice cannot bring to an operating point.  The
# mesh resistors are dropped and every piece named VDD.* / VSS.* joined to
# VDD / VSS; signal wires keep their R and every net its C.  Devices with
# every terminal on VDD/VSS (decap cells) only load the ideal sources and are
# dropped too.
#   tclsh scripts/ideal_supply.tcl <in.spice> <out.spice>
source [file join [file dirname [info script]] common.tcl]
lassign $argv in out
if {![file readable $in]} { fail ideal_supply "$in: no such netlist" }
set fh [open $in]; set text [read $fh]; close $fh
# continuation lines joined, so that the .subckt line holds every port
set lines [split [regsub -all {\n\+} $text { }] \n]
set o {}; set dropped 0; set decaps 0; set added {}
foreach l $lines {
    if {[regexp {^R\S*\s+(VDD|VSS)(\.\S+)?\s+(VDD|VSS)(\.\S+)?\s} $l -> a - b -] && $a eq $b} { incr dropped; continue }
    regsub -all {(^|\s)(VDD|VSS)\.\S+} $l {\1\2} l
    if {[regexp {^X\S*\s+(VDD|VSS)\s+(VDD|VSS)\s+(VDD|VSS)\s+(VDD|VSS)\s+sg13_} $l]} { incr decaps; continue }
    # the nets named VDD and VSS are the block's supplies: ports, if Magic
    # did not make them ports itself
    if {[regexp {^\.subckt\s} $l]} {
        foreach p {VDD VSS} { if {$p ni [lrange $l 2 end]} { append l " $p"; lappend added $p } }
    }
    lappend o $l
}
foreach p {VDD VSS} { if {![regexp "\\s$p\\s" [join $o \n]]} { fail ideal_supply "$in has no net $p" } }
set fh [open $out w]; puts $fh [join $o \n]; close $fh
puts "ideal_supply: $dropped supply resistors and $decaps supply-only devices dropped[expr {[llength $added] ? "; [join $added { }] made ports" : ""}]"
