# Bench 2: retention-loss time without RETB.  As bench 1 (the flop clocked by
# the clock gate), but the flop's RETB is held high (loop off) and the source
# clock stops once the gate has parked GCLK low.  Copies storing a 1 and a 0
# side by side; the figure is the time from the parking of the clock (the
# fall of the writing GCLK pulse) until Q crosses VDD/2, in seconds and in
# nominal cycles (50 FO4).  No crossing within <limit> seconds is reported
# as "> limit" with Q at the end.
#   tclsh benches/loss.tcl <flop description> <flop netlist> <gate description> <gate netlist>
#         <corner> <fo4 file> <work dir> [label] [limit s]
source [file join [file dirname [info script]] lib.tcl]
set tool loss
lassign $argv fdesc fnet gdesc gnet cornername fo4file work label limit
if {$limit eq ""} { set limit 1.0 }
array set F [bench_description $tool $fdesc]
array set G [bench_description $tool $gdesc]
if {$label eq ""} { set label $F(name) }
set kit [kit_root $tool]
lassign [corner $tool $cornername] section vdd temp
set fo4 [fo4_of $tool $fo4file]
set T [expr {50 * $fo4}]
set edge $fo4
foreach r {clk gate gclk retb} { if {[role $tool [array get G] $r] eq ""} { fail $tool "$gdesc: cell(roles) has no $r" } }
foreach r {d clk q} { if {[role $tool [array get F] $r] eq ""} { fail $tool "$fdesc: cell(roles) has no $r" } }
proc pwl {points} {
    set s "PWL("
    foreach {t v} $points { append s " [fmt $t] [fmt $v]" }
    return "$s )"
}
set tpark [expr {2.5 * $T}]
set tgf [expr {2.75 * $T}]
set tend [expr {$tpark + $limit}]
set clk {0 0}
foreach k {1 2 3 4} {
    set t [expr {$k * $T}]
    lappend clk [expr {$t - $edge/2}] 0 [expr {$t + $edge/2}] $vdd [expr {$t + $T/2 - $edge/2}] $vdd [expr {$t + $T/2 + $edge/2}] 0
}
set deck [deck_head "retention loss without RETB: $label at $cornername" $section $temp]
append deck ".include [kit_cells $kit]\n.include [file normalize $fnet]\n.include [file normalize $gnet]\n"
append deck "VVDD VDD 0 $vdd\nVVSS VSS 0 0\n"
append deck "VCLK clk 0 [pwl $clk]\nVGATE gate 0 [pwl [list 0 $vdd $tgf $vdd [expr {$tgf + $edge}] 0]]\n"
set saves {}
set h [expr {$vdd / 2.0}]
foreach v {1 0} {
    set nv [expr {1 - $v}]
    # complement first, the value captured at 2T, the complement back on D at 3.75T
    set d [list 0 [expr {$nv*$vdd}] [expr {1.75*$T}] [expr {$nv*$vdd}] [expr {1.75*$T+$edge}] [expr {$v*$vdd}] \
               [expr {3.75*$T}] [expr {$v*$vdd}] [expr {3.75*$T+$edge}] [expr {$nv*$vdd}]]
    append deck "VD$v d$v 0 [pwl $d]\n"
    set gm [dict create VDD VDD VSS VSS]
    foreach {r n} [list clk clk gate gate gclk gclk$v retb gretb$v] { dict set gm [role $tool [array get G] $r] $n }
    append deck "[instance $tool XG$v $gnet $G(name) $gm]\n"
    set fm [dict create VDD VDD VSS VSS]
    foreach {r n} [list d d$v clk gclk$v retb VDD resetb VDD q q$v qn qn$v] {
        set p [role $tool [array get F] $r]
        if {$p ne ""} { dict set fm $p $n }
    }
    append deck "[instance $tool XF$v $fnet $F(name) $fm]\n"
    append deck "XLQ$v lq$v q$v VDD VSS sg13g2_inv_1\n"
    lappend saves v(q$v)
    if {[role $tool [array get F] qn] ne ""} { append deck "XLQN$v lqn$v qn$v VDD VSS sg13g2_inv_1\n" }
    append deck ".meas tran qw$v FIND v(q$v) AT=[fmt $tpark]\n"
    append deck ".meas tran tx$v WHEN v(q$v)=[fmt $h] [expr {$v ? "FALL" : "RISE"}]=1 FROM=[fmt $tpark]\n"
    append deck ".meas tran qe$v FIND v(q$v) AT=[fmt $tend]\n"
}
append deck ".save [join $saves]\n"
# Pass 1 over the whole limit with a coarse maximum step; pass 2 again up to
# 1.5 x the latest crossing with a maximum step of 1/500 of the earliest
# one (a coarse step misplaces a crossing by some 10 %).
proc run_pass {tend tmax} {
    global deck tool kit work fo4
    # may_abort: pass 1 is retried below, pass 2 checked after it
    incr ::npass; return [ngspice_run $tool $kit $work loss$::npass "$deck.tran [fmt [expr {$fo4/10}]] [fmt $tend] 0 [fmt $tmax]\n.end\n" 1]
}
set t0 [clock milliseconds]; set npass 0
# a regenerative flip taken with a huge step can stop the run ("timestep
# too small"): pass 1 is then run again with a 10x smaller maximum step
set tmax1 [expr {$limit / 1000.0}]
set log [run_pass $tend $tmax1]
for {set retry 0} {$retry < 2 && [ngspice_aborted $work/loss$npass.log]} {incr retry} {
    set tmax1 [expr {$tmax1 / 10}]
    set log [run_pass $tend $tmax1]
}
if {[ngspice_aborted $work/loss$npass.log]} { fail $tool "$label $cornername: ngspice stopped (see $work/loss$npass.log)" }
set log2 $log
set tx {}
foreach v {1 0} { set x [meas $log tx$v]; if {$x ne ""} { lappend tx [expr {$x - $tpark}] } }
if {[llength $tx]} {
    set log2 [run_pass [expr {$tpark + 1.5 * [tcl::mathfunc::max {*}$tx]}] [expr {[tcl::mathfunc::min {*}$tx] / 500.0}]]
    # a pass 2 that stopped short must not fall back on pass 1's figure
    if {[ngspice_aborted $work/loss$npass.log]} { fail $tool "$label $cornername: ngspice stopped in pass 2 (see $work/loss$npass.log)" }
}
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
set figs [list cycle_s [fmt $T] limit_s [fmt $limit] wall_s $secs]
set text {}
set ok 1
foreach v {1 0} {
    set qw [meas $log qw$v]; set qe [meas $log qe$v]
    set tx [meas $log2 tx$v]
    # pass 2 missed it (a crossing past its end): pass 1's figure
    if {$tx eq ""} { set tx [meas $log tx$v] }
    if {$qw eq "" || $qe eq ""} { fail $tool "$label $cornername: no measurement (see $work/loss*.log)" }
    # the write itself must have happened, or the figure means nothing
    if {abs($qw - $v * $vdd) > 0.1 * $vdd} { set ok 0; lappend text "stored $v not written (Q [format %.3f $qw] V)"; continue }
    if {$tx ne ""} {
        set dt [expr {$tx - $tpark}]
        lappend figs loss${v}_s [fmt $dt] loss${v}_cycles [fmt [expr {$dt / $T}]]
        lappend text "stored $v lost after [format %.3g $dt] s ([format %.3g [expr {$dt / $T}]] cycles)"
    } else {
        lappend figs loss${v}_s ">[fmt $limit]" loss${v}_cycles ">[fmt [expr {$limit / $T}]]" q${v}_end [fmt $qe]
        lappend text "stored $v kept > [format %.3g $limit] s (> [format %.3g [expr {$limit / $T}]] cycles; Q [format %.3f $qe] V at the end)"
    }
}
write_figures $work/figures.txt $figs
verdict $tool "$label $cornername" $ok "[join $text {; }] ([format %.1f $secs] s)"
