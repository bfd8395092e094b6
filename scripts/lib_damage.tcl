# A damaged copy of a Liberty file for the negative control of the OpenSTA
# check: the first related_pin names a pin the cell does not have.
#   tclsh scripts/lib_damage.tcl <lib> <out>
lassign $argv in out
set fh [open $in]; set text [read $fh]; close $fh
if {![regsub {related_pin : "[^"]*";} $text {related_pin : "NO_SUCH_PIN";} text]} { puts stderr "lib_damage: $in has no related_pin"; exit 2 }
file mkdir [file dirname $out]
set fh [open $out w]; puts -nonewline $fh $text; close $fh
