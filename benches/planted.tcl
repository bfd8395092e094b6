# Planted fault 1: a copy of a retention flop whose tri-state feedback
# inverter has its gate connection cut in the layout (the box of the
# description's cell(planted_cut) erased), re-extracted.
#   tclsh benches/planted.tcl build <cell> <work dir>
#       writes <work>/views/<cell>_pex.spice; the damaged copy must differ
#       from the schematic (LVS must fail it), or the cut cut nothing
#   tclsh benches/planted.tcl check <cell> <work dir> <gate cell> <corner> <fo4 file>
#       bench 1 on the damaged copy must FAIL (prints caught/MISSED)
source [file join [file dirname [info script]] lib.tcl]
set tool planted
lassign $argv mode name work gate cornername fo4file
set kit [kit_root $tool]
set desc [file join $::repo cells $name $name.tcl]
array set C [bench_description $tool $desc]
if {![info exists C(planted_cut)] || [llength $C(planted_cut)] != 5} { fail $tool "$desc: cell(planted_cut) must be {layer x1 y1 x2 y2}" }
set work [file normalize $work]
set scripts [file join $::repo scripts]
set magic [list magic -dnull -noconsole -rcfile [file join $kit libs.tech/magic/ihp-sg13g2.magicrc]]
switch -- $mode {
    build {
        file delete -force $work/mag $work/views
        file mkdir $work
        if {[catch {exec env CELL=$name SRC=[file join $::repo cells $name] OUT=$work/mag DAMAGE=cut "CUT=$C(planted_cut)" {*}$magic $scripts/damage.tcl > $work/damage.log 2>@1}] ||
            [catch {exec env CELL=$name SRC=$work/mag OUT=$work/views {*}$magic $scripts/views.tcl > $work/views.log 2>@1}]} {
            puts "MISSED $name/planted_cut: the damaged copy was not built (see $work)"; exit 1
        }
        # the cut must change the circuit
        set rc [catch {exec tclsh $scripts/expect_fail.tcl lvs $name/planted_cut tclsh $scripts/lvs.tcl $work/views/${name}_lvs.spice \
                           [file join $::repo cells $name $name.spice] $name $work/lvs.out $name/planted_cut 2>@1} out]
        puts $out
        exit $rc
    }
    check {
        set g [file join $::repo cells $gate $gate.tcl]
        set rc [catch {exec tclsh $scripts/expect_fail.tcl retention $name/planted_cut tclsh $::benchdir/retention.tcl \
            $desc $work/views/${name}_pex.spice $g [file join $::repo build $gate ${gate}_pex.spice] $cornername $fo4file \
            $work/retention-$cornername "$name/planted_cut" 2>@1} out]
        puts $out
        exit $rc
    }
    default { fail $tool "mode build or check" }
}
