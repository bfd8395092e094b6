# The LVS netlist of a routed block: OpenROAD's write_cdl of the final
# database (fillers and decaps included), followed by the kit's and SARF's
# cell netlists.
#   tclsh scripts/block_cdl.tcl <6_final.odb> <sarf.cdl> <out.cdl>
source [file join [file dirname [info script]] common.tcl]
lassign $argv odb sarf out
set kit [kit_root cdl]
set kitcdl [file join $kit libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl]
foreach f [list $odb $sarf $kitcdl] { if {![file readable $f]} { fail cdl "$f: no such file" } }
set ::env(ODB) $odb
set ::env(CDL_MASTERS) "$kitcdl $sarf"
set ::env(OUT) $out.top
if {[catch {exec openroad -exit -no_init [file join $::scriptdir structure_cdl.tcl] > $out.log 2>@1}] || ![file readable $out.top]} {
    fail cdl "openroad wrote no netlist (see $out.log)"
}
set text ""
foreach f [list $out.top $kitcdl $sarf] { set fh [open $f]; append text [read $fh] \n; close $fh }
set fh [open $out w]; puts -nonewline $fh $text; close $fh
