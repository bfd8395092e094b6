# Writes a damaged copy of one cell's layout for a negative control.
#   CELL=<name> SRC=<dir> OUT=<dir> DAMAGE=<kind> [SWAP="A B"] [CUT="layer x1 y1 x2 y2"] \
#     magic -dnull -noconsole -rcfile <kit rc> scripts/damage.tcl
# Kinds:
#   m1space   a Metal1 patch 0.10 um below the VSS rail (M1.b asks 0.18 um)
#   nocontact the first poly contact of the cell loses its cut (poly and Metal1 stay)
#   swap      the labels of two inputs exchanged
#   cut       a box erased from one layer, splitting an inner net
#   boundary  the cell boundary made 0.1 um wider (off the site grid)
#   nohints   the full-width pSD bands dropped (clean alone, not beside kit cells)
proc fail {msg} { puts stderr "damage: $msg"; exit 1 }
foreach var {CELL SRC OUT DAMAGE} {
    if {![info exists ::env($var)]} { fail "environment variable $var is not set" }
}
set cell $::env(CELL)
set kind $::env(DAMAGE)
set fh [open [file join $::env(SRC) $cell.mag]]; set text [read $fh]; close $fh
# Layout units: lambda is 0.01 um here, divided by the file's magscale.
set unit 0.01
if {[regexp {magscale (\d+) (\d+)} $text -> num den]} { set unit [expr {0.01 * $num / $den}] }

if {$kind eq "swap"} {
    # Exchange the two names in the label lines only; port numbers stay.
    lassign $::env(SWAP) a b
    set n 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^[fr]label } $line]} {
            if {[lindex $line end] eq $a} { set line "[lrange $line 0 end-1] $b"; incr n } \
            elseif {[lindex $line end] eq $b} { set line "[lrange $line 0 end-1] $a"; incr n }
        }
        lappend lines $line
    }
    if {$n < 2} { fail "$cell: labels $a and $b not both found" }
    set text [join $lines \n]
}
if {$kind eq "boundary"} {
    if {![regexp {(FIXED_BBOX -?\d+ -?\d+ )(-?\d+)} $text -> head x2]} { fail "$cell.mag has no FIXED_BBOX" }
    set text [string map [list "$head$x2" "$head[expr {$x2 + round(0.1 / $unit)}]"] $text]
}
if {$kind eq "nohints"} {
    if {![regsub -line {^string MASKHINTS_PSD .*$\n?} $text {} text]} { fail "$cell.mag has no MASKHINTS_PSD" }
}
file mkdir $::env(OUT)
set mag [file join $::env(OUT) $cell.mag]
set fh [open $mag w]; puts -nonewline $fh $text; close $fh

load $mag -silent
if {![regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text -> bx1 by1 bx2 by2]} { fail "$cell.mag has no FIXED_BBOX" }
switch -- $kind {
    m1space {
        set x [expr {($bx1 + $bx2) / 2.0 * $unit}]
        box [expr {$x - 0.2}]um -0.62um [expr {$x + 0.2}]um -0.32um
        paint metal1
    }
    nocontact {
        if {![regexp {<< polycont >>\s*\nrect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text -> x1 y1 x2 y2]} {
            fail "$cell has no poly contact"
        }
        box [expr {$x1*$unit}]um [expr {$y1*$unit}]um [expr {$x2*$unit}]um [expr {$y2*$unit}]um
        erase polycont
        paint poly
        paint metal1
    }
    swap - boundary - nohints {}
    cut {
        lassign $::env(CUT) layer x1 y1 x2 y2
        box ${x1}um ${y1}um ${x2}um ${y2}um
        erase $layer
    }
    default { fail "unknown damage $kind" }
}
save $mag
puts "damage $cell: $kind written to $mag"
quit -noprompt
