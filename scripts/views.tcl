# Writes every Magic view of one cell: GDS, LVS netlist, parasitic (C and R)
# netlist and LEF.  Run in batch:
#   CELL=<name> SRC=<dir with name.mag> OUT=<dir> magic -dnull -noconsole -rcfile <kit rc> scripts/views.tcl
# Each view is written under a temporary name and renamed only when all are
# written, so a failed run never leaves a view that looks valid.
set scripts [file dirname [file normalize [info script]]]
proc fail {msg} { puts stderr "views: $msg"; exit 1 }

foreach var {CELL SRC OUT} {
    if {![info exists ::env($var)]} { fail "environment variable $var is not set" }
}
set cell $::env(CELL)
set mag [file normalize [file join $::env(SRC) $cell.mag]]
set out [file normalize $::env(OUT)]
if {![file readable $mag]} { fail "$mag: no such layout" }
file mkdir $out

# Magic creates an empty cell when the file does not parse, so check that
# the loaded cell has the boundary and some paint.
if {[catch {load $mag -silent} err]} { fail "$mag does not load: $err" }
if {[cellname list self] ne $cell} { fail "$mag does not hold a cell named $cell" }
if {[catch {property FIXED_BBOX} bbox] || [llength $bbox] != 4} {
    fail "$mag has no FIXED_BBOX (cell boundary)"
}
select top cell
if {[llength [what -list]] == 0} { fail "$mag holds no layout" }

set tmp [file join $out .tmp]
file mkdir $tmp
cd $tmp

gds write $cell.gds

extract all
ext2spice lvs
ext2spice -o ${cell}_lvs.spice

# Parasitics: full R (extresist) and C to every net, no threshold.
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o ${cell}_pex.spice
# the same bytes from every run (see pex_canon.tcl)
source [file join $scripts pex_canon.tcl]
if {[catch {pex_canonical ${cell}_pex.spice ${cell}_pex.spice} err]} { fail "$cell: parasitic netlist: $err" }

# Pins are the Metal1 label rectangles; the rest of each net is obstruction.
lef write $cell.lef -pinonly

# Bent (45-degree) Metal1 as obstruction: the router fractures a LEF POLYGON
# into nothing it keeps spacing to, and the kit asks 0.22 um (M1.i) rather
# than 0.18 (M1.b) beside a bent line.  Magic writes a bent line as a row of
# small triangles; the triangles that touch (one bent line) are written as
# one box, their bounding box grown by 0.04 um, so that the router's 0.18 um
# from it is 0.22 um from the bent edge (conservative: it may only keep
# wires farther away than needed).  One box per bent line, not per
# triangle: OpenROAD's pin access of one sarf_tgmux4_1 took 52 s with a box
# per triangle (80 of them, overlapping), 27 s with one per line (18); the
# kit's mux4_1 takes 5.5 s the same way.
proc lef_bent_metal1 {file} {
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    set out {}; set layer ""; set obs 0; set tris {}; set at -1
    foreach l $lines {
        if {[regexp {^\s*OBS\s*$} $l]} { set obs 1 }
        if {[regexp {^\s*END\s*$} $l]} { set obs 0 }
        regexp {^\s*LAYER\s+(\S+)\s*;} $l -> layer
        if {$obs && $layer eq "Metal1" && [regexp {^(\s*)POLYGON\s+(.*?)\s*;\s*$} $l -> ind pts]} {
            set xs {}; set ys {}
            foreach {x y} $pts { lappend xs $x; lappend ys $y }
            set box [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
            lappend tris $box
            if {$at < 0} { set at [llength $out]; set indent $ind }
            continue
        }
        lappend out $l
    }
    # the triangles of one bent line: the connected groups of touching ones
    set groups {}
    foreach t $tris {
        lassign $t a1 b1 a2 b2
        set joined [list $t]; set rest {}
        foreach grp $groups {
            set hit 0
            foreach u $grp {
                lassign $u x1 y1 x2 y2
                if {$a1 <= $x2 && $x1 <= $a2 && $b1 <= $y2 && $y1 <= $b2} { set hit 1; break }
            }
            if {$hit} { lappend joined {*}$grp } else { lappend rest $grp }
        }
        set groups [linsert $rest end $joined]
    }
    set g 0.04
    set rects [lmap grp $groups {
        set xs {}; set ys {}
        foreach u $grp { lassign $u x1 y1 x2 y2; lappend xs $x1 $x2; lappend ys $y1 $y2 }
        format "%sRECT %.3f %.3f %.3f %.3f ;" $indent [expr {[tcl::mathfunc::min {*}$xs] - $g}] [expr {[tcl::mathfunc::min {*}$ys] - $g}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $g}] [expr {[tcl::mathfunc::max {*}$ys] + $g}]
    }]
    if {$at >= 0} { set out [linsert $out $at {*}$rects] }
    set fh [open $file w]; puts -nonewline $fh [join $out \n]; close $fh
    return [llength $groups]
}
lef_bent_metal1 $cell.lef

foreach f [list $cell.gds ${cell}_lvs.spice ${cell}_pex.spice $cell.lef] {
    if {![file exists $f] || [file size $f] == 0} { fail "$cell: $f was not written" }
}
foreach f [list $cell.gds ${cell}_lvs.spice ${cell}_pex.spice $cell.lef] {
    file rename -force $f [file join $out $f]
}
cd $out
file delete -force $tmp
puts "views $cell: gds lvs pex lef written to $out"
quit -noprompt
