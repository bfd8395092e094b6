# Magic: parasitic netlist of a routed block from its merged GDS, flattened
# (so that coupling between cells and routing is seen), with C on every net
# and R where extresist finds it significant, as scripts/views.tcl does for a
# cell.  Run in batch:
#   GDS=<merged.gds> TOP=<top cell> OUT=<netlist.spice> magic -dnull -noconsole -rcfile <kit rc> scripts/block_pex.tcl
proc fail {msg} { puts stderr "block_pex: $msg"; exit 1 }
foreach var {GDS TOP OUT} { if {![info exists ::env($var)]} { fail "environment variable $var is not set" } }
set top $::env(TOP)
set out [file normalize $::env(OUT)]
set gds [file normalize $::env(GDS)]
if {![file readable $gds]} { fail "$gds: no such GDS" }
set work [file dirname $out]/pex
file delete -force $work
file mkdir $work
cd $work
gds read $gds
if {[lsearch [cellname list allcells] $top] < 0} { fail "$gds has no cell $top" }
load $top
select top cell
flatten ${top}_flat
load ${top}_flat
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o $out
if {![file exists $out] || [file size $out] == 0} { fail "$out was not written" }
puts "block_pex: $out"
quit -noprompt
