# Damaged copies of the files the spec test reads, each just past the
# spec's value (one step of its last digit) or changed in one pairing.
# Writes the copy under <work dir> and prints the spec_flow.tcl argument
# that reads it in place of the committed file.
#   tclsh scripts/spec_damage.tcl <damage> <work dir>
#   tclsh scripts/spec_damage.tcl -list            (the damages; each must fail)
#   tclsh scripts/spec_damage.tcl -inside          (the cases that must pass)
# name -> {override key, committed file, edit, edit's argument}
#   digit <regexp> <+1|-1>: the last digit of the first number on the first
#   line matching <regexp> moved one step; append <text>: a line added.
set damages {
    period-up         {sdc:every_cell structures/every_cell/constraint.sdc digit {^set clk_period} +1}
    period-down       {sdc:every_cell structures/every_cell/constraint.sdc digit {^set clk_period} -1}
    inputdelay-up     {sdc:shift_chain structures/shift_chain/constraint.sdc append {set_input_delay 1.01 -clock clk_s [get_ports si_s]}}
    derate-late-up    {sdc:every_cell structures/every_cell/constraint.sdc append {set_timing_derate -late 1.01}}
    derate-early-down {sdc:every_cell structures/every_cell/constraint.sdc append {set_timing_derate -early 0.99}}
    derate-sta        {sta:scripts/block_sta.tcl scripts/block_sta.tcl append {    set_timing_derate -late 1.01}}
    uncertainty       {sdc:every_cell structures/every_cell/constraint.sdc append {set_clock_uncertainty 0.01 [get_clocks clk]}}
    maxtran-up        {lib:slow_1p08V_125C lib/sarf_slow_1p08V_125C.lib digit {^\s+max_transition :} +1}
    maxtran-down      {lib:slow_1p08V_125C lib/sarf_slow_1p08V_125C.lib digit {^\s+max_transition :} -1}
    maxcap-up         {lib:typ_1p20V_25C lib/sarf_typ_1p20V_25C.lib digit {^\s+max_capacitance :} +1}
    rc-other-rules    {config:every_cell structures/every_cell/config.mk append {override export RCX_RULES = $(PLATFORM_DIR)/IHP_rcx_patterns.rules}}
    flowlib-swapped   {sarfmk structures/sarf.mk swap {sarf_slow_1p08V_125C.lib sarf_fast_1p32V_m40C.lib}}
}
# Just inside: the same files changed in a way that leaves every value the
# flow uses as the spec has it (the platform sets RCX_RULES after the
# design's config, so a plain setting there does not reach the flow).
set inside {
    period-same-value {sdc:every_cell structures/every_cell/constraint.sdc digit {^set clk_period} 0}
    rc-plain-setting  {config:every_cell structures/every_cell/config.mk append {export RCX_RULES = $(PLATFORM_DIR)/IHP_rcx_patterns.rules}}
    derate-one        {sdc:every_cell structures/every_cell/constraint.sdc append {set_timing_derate 1.0}}
}
lassign $argv name work
if {$name eq "-list"} { puts [dict keys $damages]; exit 0 }
if {$name eq "-inside"} { puts [dict keys $inside]; exit 0 }
set all [dict merge $damages $inside]
if {![dict exists $all $name]} { puts stderr "spec_damage: unknown damage $name"; exit 2 }
lassign [dict get $all $name] key src edit arg step
set fh [open $src]; set text [read $fh]; close $fh
switch -- $edit {
    digit {
        set lines [split $text \n]
        set i [lsearch -regexp $lines $arg]
        if {$i < 0} { puts stderr "spec_damage: $src: no line matches $arg"; exit 2 }
        set line [lindex $lines $i]
        # the first number after the match: its last digit one step up or down
        regexp -indices $arg $line m
        set from [expr {[lindex $m 1] + 1}]
        if {![regexp -indices -start $from {\d+(\.\d+)?} $line n]} { puts stderr "spec_damage: $src: no number on '$line'"; exit 2 }
        set num [string range $line {*}$n]
        set decimals [expr {[string first . $num] < 0 ? 0 : [string length $num] - [string first . $num] - 1}]
        set new [format %.${decimals}f [expr {$num + $step * pow(10, -$decimals)}]]
        lset lines $i [string replace $line {*}$n $new]
        set text [join $lines \n]
    }
    append { append text "\n$arg\n" }
    swap {
        lassign $arg a b
        set text [string map [list $a @SWAP@ $b $a] $text]
        set text [string map [list @SWAP@ $b] $text]
    }
}
file mkdir $work/$name
set out $work/$name/[file tail $src]
set fh [open $out w]; puts -nonewline $fh $text; close $fh
puts $key=$out
