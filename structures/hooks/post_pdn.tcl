# POST_PDN_TCL hook (after the power grid has connected VDD/VSS of every
# instance): keep every hand-instantiated SARF cell as it is (no resizing, no
# swapping for an equivalent kit cell, no buffer removal).  Cells on the clock
# network (flops, clock gates) are left to CTS, which must rewire their clock
# pins; set_dont_touch on them breaks CTS.
# SARF_KEEP_RINGS (config.mk): instance name patterns kept together with their
# nets, so that no buffer enters a ring (kit and SARF cells alike).
set kept {}; set left {}
foreach inst [get_cells -hierarchical *] {
    set master [get_property $inst ref_name]
    if {![string match sarf_* $master]} continue
    set clocked 0
    foreach pin [get_pins -of_objects $inst] {
        if {[get_property $pin direction] eq "input" && [get_property $pin is_clock]} { set clocked 1 }
    }
    if {$clocked} { lappend left [get_name $inst] } else { set_dont_touch $inst; lappend kept [get_name $inst] }
}
puts "sarf post_pdn: dont_touch on [llength $kept] SARF instances; on the clock network, left to CTS: [join $left { }]"
if {[info exists ::env(SARF_KEEP_RINGS)] && $::env(SARF_KEEP_RINGS) ne ""} {
    set n 0; set nets {}
    foreach pattern $::env(SARF_KEEP_RINGS) {
        foreach inst [get_cells -hierarchical $pattern] {
            set_dont_touch $inst; incr n
            foreach net [get_nets -of_objects [get_pins -of_objects $inst]] {
                set name [get_full_name $net]
                if {$name ni {VDD VSS} && $name ni $nets} { lappend nets $name; set_dont_touch $net }
            }
        }
    }
    puts "sarf post_pdn: rings kept: $n instances, [llength $nets] nets"
}
