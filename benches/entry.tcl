# Bench 6: entering and leaving retention with GATE edges at the worst
# allowed moment.  Two steps, so that the bench and its negative control
# share one measurement of the gate's limits:
#
# limits: the clock gate's own limits, found by bisection: the least setup
#   of a falling and of a rising GATE before the CLK edge, and the least hold
#   after it, such that the edge is cleanly gated (GCLK below 10 % of VDD
#   over the whole high phase) or cleanly passed (GCLK above 90 %, its delay
#   within 10 % of, and its width at least 90 % of, those of an edge with
#   GATE long settled).  The gate is loaded as in the check below: the flop
#   on GCLK and RETB, plus sg13g2_inv_1 on GCLK.  This matters: RETB is the
#   gate's latch node itself, so the flop's RETB pin slows the latch; with
#   RETB unloaded the fall setup came out ~8 ps (one margin) short at typ,
#   and at that moment the latch went metastable on the loaded gate and let
#   a late, full GCLK pulse through (the old "GCLK pulse 1.24 V while
#   gated" failure).  The flop's state moves the limits by about one
#   bisection step (1.2 ps at typ, D tied low vs high), well inside the
#   margin; the check verifies both stored values anyway.
#   Resolution: each of the 4 limits is bracketed in [-5, 10] FO4 (an end
#   pass checks both ends) and halved 10 times: 15/1024 = 0.015 FO4, i.e.
#   under 1/6 of the margin (0.1 FO4).  The bracket b always passes and a
#   always fails, so b is within 0.015 FO4 above the true limit: the check
#   at b + 0.1 FO4 is inside by 0.1 FO4 or more, the negative control at
#   b - 0.1 FO4 is outside by 0.085 FO4 or more.  Edge 2 (at 2T) is the one
#   judged: one full cycle before it settles the latch, the flop and the
#   reference copy, and the run ends after edge 2's high phase (GCLK can
#   only rise while CLK is high).
# check: the allowed moment is that limit plus a margin of 0.1 FO4 (or,
#   with a negative margin, that much outside it: the negative control).
#   The flop, clocked by the gate as in bench 1, with copies storing a 1
#   and a 0:
#   setup side: GATE falls <setup> before edge 3 (gated), 20 cycles of
#     parked clock, GATE rises <setup> before edge 23, which captures the
#     complement put on D after edge 3
#   hold side: GATE falls <hold> after edge 3 (edge 3 passes), GATE rises
#     <hold> after edge 23 (gated); edge 24 captures the complement
#   PASS when Q (and QN) stays within 10 % of its rail from the write to the
#   capturing edge, the complement is captured, and GCLK is clean.
#
#   tclsh benches/entry.tcl limits <flop description> <flop netlist> <gate description>
#         <gate netlist> <corner> <fo4 file> <limits file>
#   tclsh benches/entry.tcl check <flop description> <flop netlist> <gate description>
#         <gate netlist> <corner> <fo4 file> <limits file> <work dir> [label] [margin in FO4, default 0.1]
# The limits step always writes its file (exit 0) unless it crashes; a gate
# that fails even 10 FO4 from the edge is written as "fail <why>", which the
# check turns into a FAIL verdict, and which makes the negative control
# stop (exit 2: not a catch).
source [file join [file dirname [info script]] lib.tcl]
set tool entry
lassign $argv mode fdesc fnet gdesc gnet cornername fo4file limfile work label mfac
if {$mode ni {limits check} || $limfile eq "" || ($mode eq "check" && $work eq "")} {
    fail $tool "usage: entry.tcl limits|check <flop desc> <flop netlist> <gate desc> <gate netlist> <corner> <fo4 file> <limits file> ?<work dir> ?label? ?margin??"
}
if {$mfac eq ""} { set mfac 0.1 }
if {$mode eq "limits"} { set work [file rootname $limfile] }
array set F [bench_description $tool $fdesc]
array set G [bench_description $tool $gdesc]
if {$label eq ""} { set label $F(name) }
set kit [kit_root $tool]
lassign [corner $tool $cornername] section vdd temp
set fo4 [fo4_of $tool $fo4file]
set T [expr {50 * $fo4}]
set edge $fo4
set h [expr {$vdd / 2.0}]
set lo [expr {0.1 * $vdd}]; set hi [expr {0.9 * $vdd}]
foreach r {clk gate gclk retb} { if {[role $tool [array get G] $r] eq ""} { fail $tool "$gdesc: cell(roles) has no $r" } }
foreach r {d clk q} { if {[role $tool [array get F] $r] eq ""} { fail $tool "$fdesc: cell(roles) has no $r" } }
proc pwl {points} {
    set s "PWL("
    foreach {t v} $points { append s " [fmt $t] [fmt $v]" }
    return "$s )"
}
proc clock_pwl {tend} {
    global T edge vdd
    set p {0 0}
    for {set k 1} {$k * $T < $tend} {incr k} {
        set t [expr {$k * $T}]
        lappend p [expr {$t - $edge/2}] 0 [expr {$t + $edge/2}] $vdd [expr {$t + $T/2 - $edge/2}] $vdd [expr {$t + $T/2 + $edge/2}] 0
    }
    return $p
}
# GATE from level a to b with its 50 % point at t
proc step_pwl {a b t} { global vdd edge; return [list 0 [expr {$a*$vdd}] [expr {$t - $edge/2}] [expr {$a*$vdd}] [expr {$t + $edge/2}] [expr {$b*$vdd}]] }
proc gate_inst {s gatenode} {
    global tool gnet G
    set m [dict create VDD VDD VSS VSS]
    foreach {r n} [list clk clk gate $gatenode gclk gclk$s retb retb$s] { dict set m [role $tool [array get G] $r] $n }
    return "[instance $tool XG$s $gnet $G(name) $m]\nXLG$s lg$s gclk$s VDD VSS sg13g2_inv_1\n"
}
# the flop on the gate's outputs (it loads GCLK and RETB, and the gate's
# timing depends on both: RETB is the gate's latch node)
proc flop_inst {s d} {
    global tool fnet F
    set fm [dict create VDD VDD VSS VSS]
    foreach {r n} [list d $d clk gclk$s retb retb$s resetb VDD q q$s qn qn$s] {
        set p [role $tool [array get F] $r]
        if {$p ne ""} { dict set fm $p $n }
    }
    return "[instance $tool XF$s $fnet $F(name) $fm]\nXLQ$s lq$s q$s VDD VSS sg13g2_inv_1\n"
}
set head [deck_head "bench 6 at $cornername" $section $temp]
append head ".include [kit_cells $kit]\n.include [file normalize $fnet]\n.include [file normalize $gnet]\nVVDD VDD 0 $vdd\nVVSS VSS 0 0\n"

set t0 [clock milliseconds]
if {$mode eq "limits"} {
# ------------------------------------------------ the gate's limits
# kinds: fs (fall, setup), rs (rise, setup), fh (fall, hold), rh (rise, hold);
# edge J (at J T) is the one judged; "ref" copies: GATE settled long before
set J 2
set npass 0
proc gate_pass {sk} {
    global head T J edge vdd h fo4 tool kit work npass lo hi
    set deck $head
    set tend [expr {($J + 0.5) * $T + 5 * $fo4}]
    append deck "VCLK clk 0 [pwl [clock_pwl $tend]]\n"
    append deck "VGR gr 0 [pwl [step_pwl 0 1 [expr {($J - 1.25) * $T}]]]\n[gate_inst _ref gr][flop_inst _ref VSS]"
    # the reference GATE rises while CLK is low before edge J-1: its edges J-1 and J pass
    append deck ".meas tran dref WHEN v(gclk_ref)=[fmt $h] RISE=2\n.meas tran wref WHEN v(gclk_ref)=[fmt $h] FALL=2\n"
    set saves v(gclk_ref)
    foreach k {fs rs fh rh} {
        set s [dict get $sk $k]
        set t [expr {[string index $k 1] eq "s" ? $J * $T - $s : $J * $T + $s}]
        set fall [expr {[string index $k 0] eq "f"}]
        append deck "VG$k g$k 0 [pwl [step_pwl $fall [expr {1 - $fall}] $t]]\n[gate_inst _$k g$k][flop_inst _$k VSS]"
        append deck ".meas tran mx_$k MAX v(gclk_$k) FROM=[fmt [expr {$J * $T - $edge}]] TO=[fmt [expr {($J + 0.5) * $T + 2 * $edge}]]\n"
        append deck ".meas tran ur_$k WHEN v(gclk_$k)=[fmt $h] RISE=1 TD=[fmt [expr {($J - 0.4) * $T}]]\n"
        append deck ".meas tran uf_$k WHEN v(gclk_$k)=[fmt $h] FALL=1 TD=[fmt [expr {$J * $T}]]\n"
        lappend saves v(gclk_$k)
    }
    append deck ".save [join $saves]\n.tran [fmt [expr {$fo4/20}]] [fmt $tend] 0 [fmt [expr {$fo4/2}]]\n.end\n"
    incr npass
    set log [ngspice_run $tool $kit $work gate$npass $deck]
    set d0 [meas $log dref]; set w0 [meas $log wref]
    if {$d0 eq "" || $w0 eq ""} { fail $::tool "no reference GCLK pulse measured (see $work/gate$npass.log)" }
    set dref [expr {$d0 - $J * $T}]; set wref [expr {$w0 - $d0}]
    set out {}
    foreach k {fs rs fh rh} {
        set mx [meas $log mx_$k]
        if {$mx eq ""} { fail $::tool "no GCLK measured (see $work/gate$npass.log)" }
        # does edge J pass (full pulse) for rs and fh, stay gated for fs and rh
        if {$k in {fs rh}} {
            dict set out $k [expr {$mx < $lo}]
        } else {
            set ur [meas $log ur_$k]; set uf [meas $log uf_$k]
            set ok [expr {$mx > $hi && $ur ne "" && $uf ne ""}]
            if {$ok} { set ok [expr {($ur - $J * $T) <= 1.1 * $dref && ($uf - $ur) >= 0.9 * $wref}] }
            dict set out $k $ok
        }
    }
    return $out
}
proc write_limits {text} {
    global limfile
    file mkdir [file dirname $limfile]
    set fh [open $limfile.tmp w]; puts $fh $text; close $fh
    file rename -force $limfile.tmp $limfile
}
# bisection: pass at the high end, fail at the low end (resolution: see the header)
foreach k {fs rs fh rh} { set a($k) [expr {-5 * $fo4}]; set b($k) [expr {10 * $fo4}] }
set ends [gate_pass [dict create fs $b(fs) rs $b(rs) fh $b(fh) rh $b(rh)]]
foreach k {fs rs fh rh} {
    if {![dict get $ends $k]} {
        write_limits "fail {the gate fails its $k case even 10 FO4 from the edge (see $work)}"
        puts "entry limits $label $cornername: the gate fails its $k case even 10 FO4 from the edge"
        exit 0
    }
}
set ends [gate_pass [dict create fs $a(fs) rs $a(rs) fh $a(fh) rh $a(rh)]]
foreach k {fs rs fh rh} { if {[dict get $ends $k]} { set b($k) $a($k) } }
for {set it 0} {$it < 10} {incr it} {
    set sk {}
    foreach k {fs rs fh rh} { dict set sk $k [expr {($a($k) + $b($k)) / 2}] }
    set r [gate_pass $sk]
    foreach k {fs rs fh rh} { if {[dict get $r $k]} { set b($k) [dict get $sk $k] } else { set a($k) [dict get $sk $k] } }
}
set text "fo4 [fmt $fo4]\nwall_s [expr {([clock milliseconds] - $t0) / 1000.0}]\npasses $npass"
foreach k {fs rs fh rh} { append text "\nlimit_$k [fmt $b($k)]\nfailing_$k [fmt $a($k)]" }
write_limits $text
puts "entry limits $label $cornername: [string map {\n { }} $text]"
exit 0
}

# ------------------------------------------------ read the limits
if {![file readable $limfile]} { fail $tool "$limfile: no limits (run entry.tcl limits first)" }
set fh [open $limfile]; set lt [read $fh]; close $fh
if {[lindex $lt 0] eq "fail"} {
    if {$mfac < 0} { fail $tool "no gate limits to step outside of: [lindex $lt 1]" }
    verdict $tool "$label $cornername" 0 [lindex $lt 1]
}
array set L $lt
foreach k {fs rs fh rh} { if {![info exists L(limit_$k)]} { fail $tool "$limfile: no limit_$k" } }
if {abs($L(fo4) - $fo4) > 1e-3 * $fo4} { fail $tool "$limfile was measured with another FO4" }
set margin [expr {$mfac * $fo4}]
foreach k {fs rs fh rh} { set lim($k) $L(limit_$k); set at($k) [expr {$lim($k) + $margin}] }

# ------------------------------------------------ the flop at those moments
set H 20
set tend [expr {($H + 4.9) * $T}]
set deck $head
append deck "VCLK clk 0 [pwl [clock_pwl $tend]]\n"
set saves {}
set hasqn [expr {[role $tool [array get F] qn] ne ""}]
foreach side {s h} {
    # GATE: falls around edge 3, rises around edge 3+H
    if {$side eq "s"} {
        set tf [expr {3 * $T - $at(fs)}]; set tr [expr {(3 + $H) * $T - $at(rs)}]; set ecap [expr {(3 + $H) * $T}]
        set gated [list 3 [expr {2 + $H}]]
    } else {
        set tf [expr {3 * $T + $at(fh)}]; set tr [expr {(3 + $H) * $T + $at(rh)}]; set ecap [expr {(4 + $H) * $T}]
        set gated [list 4 [expr {3 + $H}]]
    }
    append deck "VG$side g$side 0 [pwl [list 0 $vdd [expr {$tf - $edge/2}] $vdd [expr {$tf + $edge/2}] 0 [expr {$tr - $edge/2}] 0 [expr {$tr + $edge/2}] $vdd]]\n"
    foreach v {1 0} {
        set nv [expr {1 - $v}]
        set s _${side}$v
        set d [list 0 [expr {$nv*$vdd}] [expr {1.75*$T}] [expr {$nv*$vdd}] [expr {1.75*$T+$edge}] [expr {$v*$vdd}] \
                   [expr {3.75*$T}] [expr {$v*$vdd}] [expr {3.75*$T+$edge}] [expr {$nv*$vdd}]]
        append deck "VD$s d$s 0 [pwl $d]\n[gate_inst $s g$side]"
        append deck [flop_inst $s d$s]
        if {$hasqn} { append deck "XLQN$s lqn$s qn$s VDD VSS sg13g2_inv_1\n" }
        set from [fmt [expr {2.5 * $T}]]; set to [fmt [expr {$ecap - $edge}]]
        append deck ".meas tran qmin$s MIN v(q$s) FROM=$from TO=$to\n.meas tran qmax$s MAX v(q$s) FROM=$from TO=$to\n"
        append deck ".meas tran qnew$s FIND v(q$s) AT=[fmt [expr {$ecap + 0.9 * $T}]]\n"
        if {$hasqn} {
            append deck ".meas tran qnmin$s MIN v(qn$s) FROM=$from TO=$to\n.meas tran qnmax$s MAX v(qn$s) FROM=$from TO=$to\n"
            append deck ".meas tran qnnew$s FIND v(qn$s) AT=[fmt [expr {$ecap + 0.9 * $T}]]\n"
        }
        lassign $gated g1 g2
        append deck ".meas tran gmax$s MAX v(gclk$s) FROM=[fmt [expr {$g1 * $T - $edge}]] TO=[fmt [expr {$g2 * $T + 0.5 * $T + $edge}]]\n"
        append deck ".meas tran gcap$s MAX v(gclk$s) FROM=[fmt [expr {$ecap - $edge}]] TO=[fmt [expr {$ecap + 0.5 * $T}]]\n"
        lappend saves v(q$s) v(gclk$s) v(retb$s)
        if {$hasqn} { lappend saves v(qn$s) }
    }
}
append deck ".save [join $saves]\n.tran [fmt [expr {$fo4/20}]] [fmt [expr {$ecap + $T}]] 0 [fmt [expr {$fo4/2}]]\n.end\n"
set log [ngspice_run $tool $kit $work entry $deck]
set bad {}
foreach side {s h} {
    foreach v {1 0} {
        set s _${side}$v
        set what "[dict get {s setup h hold} $side] side, stored $v"
        # a measurement missing: the run says nothing (no verdict)
        foreach k {qmin qmax qnew gmax gcap} { set m($k) [meas $log $k$s]; if {$m($k) eq ""} { fail $tool "$label $cornername: no measurement $k$s (see $work/entry.log)" } }
        if {$m(gmax) > $lo} { lappend bad "$what: GCLK pulse [format %.2f $m(gmax)] V while gated" }
        if {$m(gcap) < $hi} { lappend bad "$what: GCLK only [format %.2f $m(gcap)] V on the capturing edge" }
        if {$v && $m(qmin) < $hi} { lappend bad "$what: Q fell to [format %.3f $m(qmin)] V" }
        if {!$v && $m(qmax) > $lo} { lappend bad "$what: Q rose to [format %.3f $m(qmax)] V" }
        if {abs($m(qnew) - (1 - $v) * $vdd) > 0.1 * $vdd} { lappend bad "$what: complement not captured (Q [format %.3f $m(qnew)] V)" }
        if {$hasqn} {
            foreach k {qnmin qnmax qnnew} { set m($k) [meas $log $k$s]; if {$m($k) eq ""} { fail $tool "$label $cornername: no measurement $k$s (see $work/entry.log)" } }
            if {$v && ($m(qnmax) > $lo || $m(qnnew) < $hi)} { lappend bad "$what: QN wrong" }
            if {!$v && ($m(qnmin) < $hi || $m(qnnew) > $lo)} { lappend bad "$what: QN wrong" }
        }
    }
}
set figs [list pass [expr {![llength $bad]}] margin_s [fmt $margin] wall_s [expr {([clock milliseconds] - $t0) / 1000.0}] limits_wall_s $L(wall_s)]
foreach k {fs rs fh rh} { lappend figs limit_$k [fmt $lim($k)] at_$k [fmt $at($k)] }
write_figures $work/figures.txt $figs
proc ps {x} { format %.0f [expr {$x * 1e12}] }
verdict $tool "$label $cornername" [expr {![llength $bad]}] \
    [expr {[llength $bad] ? [join $bad {; }] : "GATE fall/rise [ps $at(fs)]/[ps $at(rs)] ps before the edge and [ps $at(fh)]/[ps $at(rh)] ps after it (limits [expr {$mfac < 0 ? "-" : "+"}] [expr {abs($mfac)}] FO4): nothing corrupted"}]
