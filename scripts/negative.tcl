# One negative control: damage a copy of a cell, rebuild its views, and run
# the checks that must catch the damage.  Prints one line per check:
#   caught <cell>/<damage> by <check>      or      MISSED <cell>/<damage> by <check>
#   tclsh scripts/negative.tcl <cell> <damage> <work dir> [pinA pinB]
# (two pins override the description's swap_pair, for planted faults)
#   tclsh scripts/negative.tcl <cell> m1space|nohints <work dir> -layout <out.gds>
# only builds the layout the kit's DRC must reject (the damaged cell, or its
# abutment array) into <out.gds>: make checks them all in one DRC run
# (scripts/drc_regions.tcl): about 80 CPU-s for all, against about 550
# for one run per damage.
# Damages: m1space (drc), nocontact (lvs), swap (lvs, vectors), cut (lvs,
# vectors), lefpin (lef), boundary (template), nohints (drc of the abutment
# array: pSD bands that pass alone but not beside kit cells).  Exit status 1 when any check missed its damage.
source [file join [file dirname [info script]] common.tcl]
lassign $argv name damage work swap_a swap_b
set layout_only [expr {$swap_a eq "-layout" ? $swap_b : ""}]
set kit [kit_root negative]
array set cell [read_description negative cells/$name/$name.tcl]
set work [file normalize $work]
file delete -force $work
file mkdir $work
set magic [list magic -dnull -noconsole -rcfile [file join $kit libs.tech/magic/ihp-sg13g2.magicrc]]
set here [file dirname [file normalize [info script]]]

# A catch is a FAIL verdict with exit 1 (expect_fail.tcl says which).
proc expect_fail {check args} {
    global name damage here
    set rc [catch {exec tclsh $here/expect_fail.tcl $check $name/$damage {*}$args 2>@1} out]
    puts $out
    return [expr {!$rc}]
}

proc build_damaged {env} {
    global magic name work here
    set src cells/$name
    if {[catch {exec env CELL=$name SRC=$src OUT=$work/mag {*}$env {*}$magic $here/damage.tcl > $work/damage.log 2>@1}] ||
        [catch {exec env CELL=$name SRC=$work/mag OUT=$work/views {*}$magic $here/views.tcl > $work/views.log 2>@1}]} {
        puts "MISSED $name/$::damage: the damaged copy was not built (see $work)"
        exit 1
    }
}

set ok 1
set v $work/views/$name
switch -- $damage {
    m1space {
        build_damaged DAMAGE=m1space
        if {$layout_only ne ""} { file copy -force $v.gds $layout_only; exit 0 }
        set ok [expect_fail drc tclsh $here/drc.tcl $v.gds $name $work/drc $name/m1space]
    }
    nocontact {
        build_damaged DAMAGE=nocontact
        set ok [expect_fail lvs tclsh $here/lvs.tcl ${v}_lvs.spice cells/$name/$name.spice $name $work/lvs.out $name/nocontact]
    }
    swap - cut {
        if {$damage eq "swap"} {
            if {$swap_a ne ""} { set cell(swap_pair) [list $swap_a $swap_b] }
            # (make runs this control only on cells whose description has a pair)
            if {[llength $cell(swap_pair)] != 2} { fail negative "$name: cell(swap_pair) must name two inputs" }
            build_damaged [list DAMAGE=swap "SWAP=$cell(swap_pair)"]
        } else {
            if {[llength $cell(inner_cut)] != 5} { fail negative "$name: cell(inner_cut) must be {layer x1 y1 x2 y2}" }
            build_damaged [list DAMAGE=cut "CUT=$cell(inner_cut)"]
        }
        set ok [expect_fail lvs tclsh $here/lvs.tcl ${v}_lvs.spice cells/$name/$name.spice $name $work/lvs.out $name/$damage]
        if {$damage eq "swap"} {
            set ok [expr {[expect_fail vectors_v tclsh $here/vectors_verilog.tcl cells/$name/$name.tcl cells/$name/$name.v \
                $work/verilog $name/swap {*}$cell(swap_pair)] && $ok}]
        }
        set ok [expr {[expect_fail vectors_s tclsh $here/vectors_spice.tcl cells/$name/$name.tcl ${v}_pex.spice typ_1p20V_25C $work/spice $name/$damage] && $ok}]
    }
    boundary {
        build_damaged DAMAGE=boundary
        set ok [expect_fail template klayout -b -r $here/check_template.py -rd gds=$v.gds -rd lef=$v.lef \
                    -rd cell=$name -rd template=doc/template.md]
    }
    nohints {
        build_damaged DAMAGE=nohints
        exec klayout -b -r $here/abut_array.py -rd gds=$v.gds -rd out=$work/abut.gds
        if {$layout_only ne ""} { file copy -force $work/abut.gds $layout_only; exit 0 }
        set ok [expect_fail abutment tclsh $here/drc.tcl $work/abut.gds sarf_abut $work/drc $name/nohints-array]
    }
    lefpin {
        # Move the first signal pin's rectangles 2 um to the right.
        set fh [open build/$name/$name.lef]; set lef [read $fh]; close $fh
        set pin [lindex $cell(inputs) 0]
        if {![regexp -indices "PIN $pin\\s.*?END $pin" $lef span]} { fail negative "$name: no PIN $pin in its LEF" }
        set text [string range $lef {*}$span]
        set moved [regsub -all {RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)} $text {RECT [format %.3f [expr {\1+2}]] \2 [format %.3f [expr {\3+2}]] \4}]
        set lef [string replace $lef {*}$span [subst $moved]]
        set fh [open $work/$name.lef w]; puts -nonewline $fh $lef; close $fh
        set ok [expect_fail lef klayout -b -r $here/check_lef.py -rd gds=build/$name/$name.gds \
                    -rd lef=$work/$name.lef -rd cell=$name -rd label=$name/lefpin]
    }
    default { fail negative "unknown damage $damage" }
}
exit [expr {!$ok}]
