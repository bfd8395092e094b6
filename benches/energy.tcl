# Bench 4: energy per cycle, leakage per stored value, clock-to-Q and minimum
# D-to-Q delay of every flop whose description lists the energy bench, side
# by side with the kit flop named by its cell(nearest) (the kit's netlist,
# pins by cell(nearest_roles)), at one corner; figures and ratios to the kit
# flop go to <work>/figures.txt.
#   tclsh benches/energy.tcl <corner> <fo4 file> <work dir> <flop description ...>
# Each flop has its own supply; D and CLK come from sg13g2_inv_1 drivers on
# their own supply, and the energy those drivers spend on the pins (their
# supply's charge less that of an unloaded driver pair) is counted with the
# flop's.  Q is loaded by the input of sg13g2_inv_4 (supplied apart).  RETB
# and RESET_B are tied high.
#   energy: 50 FO4 cycle, D toggling in 10 of 40 cycles (25 % activity),
#           supply charge integrated over the 40 cycles
#   leakage: each value written, the clock parked low with D at that value,
#           supply current averaged over cycles 1000-1500 (dynamic nodes
#           drift for some hundred cycles after the park; their charging
#           currents are not leakage)
#   clock-to-Q: D 10 FO4 before the edge; minimum D-to-Q: D swept from
#           10 FO4 before the edge to 2 FO4 after in steps of FO4/10, the
#           least (t Q - t D) among the captures; worse of rising and falling D
source [file join [file dirname [info script]] lib.tcl]
set tool energy
set descs [lassign $argv cornername fo4file work]
set kit [kit_root $tool]
lassign [corner $tool $cornername] section vdd temp
set fo4 [fo4_of $tool $fo4file]
set T [expr {50 * $fo4}]
set edge $fo4
set h [expr {$vdd / 2.0}]
set kitnet [kit_cells $kit]
file mkdir $work

# The flops: SARF cells from their extracted netlists, then the kit references.
set duts {}
foreach f $descs {
    array unset F; array set F [bench_description $tool $f]
    foreach r {d clk q} { if {[role $tool [array get F] $r] eq ""} { fail $tool "$f: cell(roles) has no $r" } }
    lappend duts [list $F(name) [file normalize [file join $::repo build $F(name) $F(name)_pex.spice]] $F(roles) 0]
    if {[info exists F(nearest)] && [info exists F(nearest_roles)]} { set ref($F(nearest)) $F(nearest_roles) }
}
if {![array size ref]} { fail $tool "no description gives cell(nearest) with cell(nearest_roles): nothing to compare with" }
foreach r [lsort [array names ref]] { lappend duts [list $r $kitnet $ref($r) 1] }
set includes ".include $kitnet\n"
foreach d $duts { if {![lindex $d 3]} { append includes ".include [lindex $d 1]\n" } }

proc pwl {points} {
    set s "PWL("
    foreach {t v} $points { append s " [fmt $t] [fmt $v]" }
    return "$s )"
}
# the clock source (inverted by its driver): rising pin edges at kT, k = 1..n
proc clock_src {n} {
    global T edge vdd
    set p [list 0 $vdd]
    for {set k 1} {$k <= $n} {incr k} {
        set t [expr {$k * $T}]
        lappend p [expr {$t - $edge/2}] $vdd [expr {$t + $edge/2}] 0 [expr {$t + $T/2 - $edge/2}] 0 [expr {$t + $T/2 + $edge/2}] $vdd
    }
    return $p
}
# one flop with its drivers and load: suffix s, source nodes cs (clock) ds (D)
proc dut_block {i d s cs ds} {
    global tool
    lassign $d name net roles
    set b "VDD$s vdd$s 0 $::vdd\nVDRV$s vdrv$s 0 $::vdd\n"
    append b "XDC$s clk$s $cs vdrv$s VSS sg13g2_inv_1\nXDD$s d$s $ds vdrv$s VSS sg13g2_inv_1\n"
    set m [dict create VDD vdd$s VSS VSS]
    foreach {r n} [list d d$s clk clk$s retb vdd$s resetb vdd$s q q$s qn qn$s] {
        if {[dict exists $roles $r]} { dict set m [dict get $roles $r] $n }
    }
    append b "[instance $tool XF$s $net $name $m]\nXLQ$s lq$s q$s VLOAD VSS sg13g2_inv_4\n"
    return $b
}
set head [deck_head "bench 4 at $cornername" $section $temp]
append head $includes "VVSS VSS 0 0\nVLOAD VLOAD 0 $vdd\n"
# unloaded driver pair: the drivers' own energy, subtracted
proc ref_drivers {s cs ds} { return "VDRV$s vdrv$s 0 $::vdd\nXDC$s nc1$s $cs vdrv$s VSS sg13g2_inv_1\nXDD$s nc2$s $ds vdrv$s VSS sg13g2_inv_1\n" }

# ------------------------------------------------------------ energy
set N 40
set toggles {2 3 7 12 13 18 24 29 30 35}
set dv 0; set dsrc [list 0 $vdd]
for {set k 1} {$k <= $N + 1} {incr k} {
    if {$k in $toggles} {
        set t [expr {$k * $T + 0.75 * $T}]
        set old [expr {(1 - $dv) * $vdd}]; set dv [expr {1 - $dv}]
        lappend dsrc $t $old [expr {$t + $edge}] [expr {(1 - $dv) * $vdd}]
    }
}
set deck $head
append deck "VCS cs 0 [pwl [clock_src [expr {$N + 2}]]]\nVDS ds 0 [pwl $dsrc]\n[ref_drivers _ref cs ds]"
set from [fmt [expr {1.6 * $T}]]; set to [fmt [expr {($N + 1.6) * $T}]]
append deck ".meas tran qref INTEG i(VDRV_ref) FROM=$from TO=$to\n"
set i 0
foreach d $duts {
    append deck [dut_block $i $d _$i cs ds]
    append deck ".meas tran qdd_$i INTEG i(VDD_$i) FROM=$from TO=$to\n.meas tran qdrv_$i INTEG i(VDRV_$i) FROM=$from TO=$to\n"
    # the flop must follow D: Q sampled before each edge (10 samples)
    foreach k {5 10 15 20 25 30 35 40 41 42} { append deck ".meas tran qs_${i}_$k FIND v(q_$i) AT=[fmt [expr {$k * $T - 0.05 * $T}]]\n" }
    incr i
}
append deck ".save v(q_0)\n.tran [fmt [expr {$fo4/10}]] [fmt [expr {($N + 2) * $T}]] 0 [fmt [expr {$fo4}]]\n.end\n"
set t0 [clock milliseconds]
set elog [ngspice_run $tool $kit $work energy $deck]
# expected Q before edge k: D captured at edge k-1 (D set in cycle j at jT+0.75T)
proc d_at_edge {k} { set v 0; foreach t $::toggles { if {$t < $k - 1} { set v [expr {1 - $v}] } }; return $v }

# ------------------------------------------------------------ leakage
set NL 1510
set deck $head
append deck "VCS cs 0 [pwl [clock_src 3]]\n"
set i 0
foreach d $duts {
    foreach v {1 0} {
        # D at the complement for edge 1, at the value from then on
        set nv [expr {1 - $v}]
        set src [list 0 [expr {$v * $vdd}] [expr {1.5 * $T}] [expr {$v * $vdd}] [expr {1.5 * $T + $edge}] [expr {$nv * $vdd}]]
        append deck "VDS_${i}_$v ds_${i}_$v 0 [pwl $src]\n[dut_block $i $d _${i}_$v cs ds_${i}_$v]"
        append deck ".meas tran il_${i}_$v AVG i(VDD_${i}_$v) FROM=[fmt [expr {1000 * $T}]] TO=[fmt [expr {1500 * $T}]]\n"
        append deck ".meas tran ql_${i}_$v FIND v(q_${i}_$v) AT=[fmt [expr {1500 * $T}]]\n"
    }
    incr i
}
append deck ".save v(q_0_1)\n.tran [fmt [expr {$fo4/10}]] [fmt [expr {$NL * $T}]] 0 [fmt [expr {5 * $T}]]\n.end\n"
set llog [ngspice_run $tool $kit $work leakage $deck]

# ------------------------------------------------------------ delays
# rising D (copy r) and falling D (copy f); edge 1 writes the complement,
# the D edge comes at 2T - sk, edge 2 at 2T.  The least D-to-Q is found by a
# golden-section search over sk in [-2 FO4, 10 FO4] (a D that is not
# captured counts as infinitely slow), one search per flop and direction,
# all searches advancing together, one small ngspice run per step.
# skews: dict "i c" -> list of sk; returns dict "i c" -> list of {tq-td tc-td tq-tc} or {} per sk
set npass 0
proc delay_pass {skews} {
    global head duts T edge vdd h fo4 tool kit work npass
    set saves {}
    set deck $head
    append deck "VCS cs 0 [pwl [clock_src 2]]\n"
    dict for {key sks} $skews {
        lassign $key i c
        set v [expr {$c eq "r"}]; set nv [expr {1 - $v}]
        set j 0
        foreach sk $sks {
            set s _${i}_${c}_$j
            set t [expr {2 * $T - $sk}]
            # source inverted by the driver: pin at nv, then v
            set src [list 0 [expr {$v * $vdd}] [expr {$t - $edge/2}] [expr {$v * $vdd}] [expr {$t + $edge/2}] [expr {$nv * $vdd}]]
            append deck "VDS$s ds$s 0 [pwl $src]\n[dut_block $i [lindex $duts $i] $s cs ds$s]"
            set dir [expr {$v ? "RISE" : "FALL"}]
            set td [fmt [expr {1.5 * $T}]]
            append deck ".meas tran td$s WHEN v(d$s)=[fmt $h] $dir=1 TD=$td\n"
            append deck ".meas tran tc$s WHEN v(clk$s)=[fmt $h] RISE=1 TD=$td\n"
            append deck ".meas tran tq$s WHEN v(q$s)=[fmt $h] $dir=1 TD=$td\n"
            lappend saves v(d$s) v(clk$s) v(q$s)
            incr j
        }
    }
    append deck ".save [join $saves]\n.tran [fmt [expr {$fo4/20}]] [fmt [expr {2.9 * $T}]] 0 [fmt [expr {$fo4/2}]]\n.end\n"
    incr npass
    set log [ngspice_run $tool $kit $work delay$npass $deck]
    set out {}
    dict for {key sks} $skews {
        lassign $key i c
        set l {}
        for {set j 0} {$j < [llength $sks]} {incr j} {
            set s _${i}_${c}_$j
            set td [meas $log td$s]; set tc [meas $log tc$s]; set tq [meas $log tq$s]
            # D and CLK edges are the bench's own: missing, the run says nothing;
            # only a Q that never follows is "no capture"
            if {$td eq "" || $tc eq ""} { fail $tool "no D or CLK edge measured for $s (see $work/delay$npass.log)" }
            if {$tq eq "" || $tq < $tc} { lappend l {} } else { lappend l [list [expr {$tq - $td}] [expr {$tc - $td}] [expr {$tq - $tc}]] }
        }
        dict set out $key $l
    }
    return $out
}
proc cost {r} { return [expr {$r eq "" ? 1.0 : [lindex $r 0]}] }
set g [expr {(sqrt(5) - 1) / 2}]
set keys {}
for {set i 0} {$i < [llength $duts]} {incr i} { foreach c {r f} { lappend keys [list $i $c] } }
set req {}
foreach k $keys {
    set a($k) [expr {-2 * $fo4}]; set b($k) [expr {10 * $fo4}]
    set x1($k) [expr {$b($k) - $g * ($b($k) - $a($k))}]; set x2($k) [expr {$a($k) + $g * ($b($k) - $a($k))}]
    dict set req $k [list $b($k) $x1($k) $x2($k)]
}
set res [delay_pass $req]
foreach k $keys {
    lassign [dict get $res $k] long r1 r2
    set C2Q($k) [expr {$long eq "" ? "" : [lindex $long 2]}]
    set best($k) {}
    foreach r [list $long $r1 $r2] { if {$r ne "" && ($best($k) eq "" || [lindex $r 0] < [lindex $best($k) 0])} { set best($k) $r } }
    set f1($k) [cost $r1]; set f2($k) [cost $r2]
}
for {set it 0} {$it < 14} {incr it} {
    set req {}
    foreach k $keys {
        if {$f1($k) < $f2($k)} {
            set b($k) $x2($k); set x2($k) $x1($k); set f2($k) $f1($k)
            set x1($k) [expr {$b($k) - $g * ($b($k) - $a($k))}]; set side($k) 1; dict set req $k [list $x1($k)]
        } else {
            set a($k) $x1($k); set x1($k) $x2($k); set f1($k) $f2($k)
            set x2($k) [expr {$a($k) + $g * ($b($k) - $a($k))}]; set side($k) 2; dict set req $k [list $x2($k)]
        }
    }
    set res [delay_pass $req]
    foreach k $keys {
        set r [lindex [dict get $res $k] 0]
        if {$side($k) == 1} { set f1($k) [cost $r] } else { set f2($k) [cost $r] }
        if {$r ne "" && ($best($k) eq "" || [lindex $r 0] < [lindex $best($k) 0])} { set best($k) $r }
    }
}
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]

# ------------------------------------------------------------ figures
set figs [list fo4_s [fmt $fo4] cycle_s [fmt $T] wall_s $secs]
set qref [meas $elog qref]
# a measurement missing: the run says nothing (no verdict)
if {$qref eq ""} { fail $tool "$cornername: no driver reference charge (see $work/energy.log)" }
set bad {}
set i 0
foreach d $duts {
    set name [lindex $d 0]
    set qdd [meas $elog qdd_$i]; set qdrv [meas $elog qdrv_$i]
    if {$qdd eq "" || $qdrv eq ""} { fail $tool "$cornername: $name: no charge measured (see $work/energy.log)" }
    set e [expr {-($qdd + $qdrv - $qref) * $vdd / $N}]
    set wrong 0
    foreach k {5 10 15 20 25 30 35 40 41 42} {
        set q [meas $elog qs_${i}_$k]
        if {$q eq ""} { fail $tool "$cornername: $name: no Q sample qs_${i}_$k (see $work/energy.log)" }
        if {abs($q - [d_at_edge $k] * $vdd) > 0.1 * $vdd} { incr wrong }
    }
    if {$wrong} { lappend bad "$name: Q did not follow D in $wrong of 10 samples" }
    set leak {}
    foreach v {1 0} {
        set il [meas $llog il_${i}_$v]; set ql [meas $llog ql_${i}_$v]
        if {$il eq "" || $ql eq ""} { fail $tool "$cornername: $name: no leakage measured for $v (see $work/leakage.log)" }
        if {abs($ql - $v * $vdd) > 0.1 * $vdd} { lappend bad "$name: stored $v not kept for the leakage (Q [format %.3f $ql] V)" }
        lappend leak [expr {-$il * $vdd}]
    }
    # delays: clock-to-Q at the long setup; least D-to-Q found by the search
    set c2q {}; set d2q {}
    foreach c {r f} {
        set k [list $i $c]
        if {$C2Q($k) eq ""} { lappend bad "$name: no capture at 10 FO4 setup ($c)" } else { lappend c2q $C2Q($k) }
        if {$best($k) ne ""} { lappend d2q $best($k) }
    }
    if {[llength $c2q] != 2 || [llength $d2q] != 2} { lappend bad "$name: delays not measured"; incr i; continue }
    set c2qw [tcl::mathfunc::max {*}$c2q]
    set d2qw [lindex [lsort -real -index 0 $d2q] end]
    lappend figs $name.energy_J [fmt $e] $name.leak1_W [fmt [lindex $leak 0]] $name.leak0_W [fmt [lindex $leak 1]] \
        $name.c2q_s [fmt $c2qw] $name.d2q_s [fmt [lindex $d2qw 0]] $name.d2q_setup_s [fmt [lindex $d2qw 1]] $name.kit [lindex $d 3]
    set E($name) [list $e [lindex $leak 0] [lindex $leak 1] $c2qw [lindex $d2qw 0]]
    incr i
}
write_figures $work/figures.txt $figs
if {[llength $bad]} { verdict $tool $cornername 0 [join $bad {; }] }
set text {}
foreach d $duts {
    set name [lindex $d 0]
    if {[lindex $d 3]} continue
    set r [lindex $duts end 0]
    foreach d2 $duts { if {[lindex $d2 3]} { set r [lindex $d2 0]; break } }
    lassign $E($name) e l1 l0 c d2
    lassign $E($r) er l1r l0r cr d2r
    lappend text "$name [format %.2f [expr {$e*1e15}]] fJ ([format %.2f [expr {$e/$er}]]x $r), C2Q [format %.0f [expr {$c*1e12}]] ps ([format %.2f [expr {$c/$cr}]]x), D2Q [format %.0f [expr {$d2*1e12}]] ps ([format %.2f [expr {$d2/$d2r}]]x)"
}
verdict $tool $cornername 1 "[join $text {; }] ([format %.0f $secs] s)"
