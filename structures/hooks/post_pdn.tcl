# POST_PDN_TCL hook (after the power grid has connected VDD/VSS of every
# instance): keep every hand-instantiated SARF cell as it is (no resizing, no
# swapping for an equivalent kit cell, no buffer removal).  Cells on the clock
# network (flops, clock gates) are left to CTS, which must rewire their clock
# pins; set_dont_touch on them breaks CTS.
set kept {}; set left {}
foreach inst [get_cells -hierarchical *] {
    set master [get_property $inst ref_name]
    if {![string match sarf_* $master]} continue
    set clocked 0
    foreach pin [get_pins -of_objects $inst] {
        if {[get_property $pin direction] eq "input" && [llength [get_property $pin clocks]]} { set clocked 1 }
    }
    if {$clocked} { lappend left [get_name $inst] } else { set_dont_touch $inst; lappend kept [get_name $inst] }
}
puts "sarf post_pdn: dont_touch on [llength $kept] SARF instances ([join $kept { }]); on the clock network, left to CTS: [join $left { }]"
